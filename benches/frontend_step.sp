frontend_step -- 300 mV steps, held at the comparison against its settled value
* ==============================================================================
* frontend_step.sp -- step settling and pedestal in the channel
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_buffer.sp
.include $ROOT/circuits/geode_th.sp
.include $ROOT/circuits/geode_comp.sp
.include $ROOT/circuits/geode_channel.sp
.include $ROOT/benches/code_lines.sp

* ------------------------------------------------------------------------------
* Stimulus parameters, moved by the control loop
* ------------------------------------------------------------------------------

* probe sits at level_first, then moves to level_second at edge
.param level_first  = 1.4
.param level_second = 1.7
.param centre       = {vofs_a}
.param edge         = 3n
.csparam centre_a   = {vofs_a}
.csparam centre_b   = {vofs_b}

* ------------------------------------------------------------------------------
* Supplies, window centre and probe
* ------------------------------------------------------------------------------

VVDD  vdd  0 {vdd}
VVCCD vccd 0 {vccd}

VVOFS vofs_src 0 {centre}
RVOFS vofs_src vofs 50

VPROBE probe_base 0 dc {level_first}
VSTEP  probe_source probe_base pwl(0 0 {edge} 0 {edge+0.1n} {level_second-level_first})
RPROBE probe_source probe 50

* ------------------------------------------------------------------------------
* Channel, strobe 2 ns after the edge, comparator in reset
* ------------------------------------------------------------------------------

VSTROBE strobe_src 0 pwl(0 0 {edge+2n} 0 {edge+2.1n} {vdd})
RSTROBE strobe_src strobe 50
VCLK    clk_src 0 0
RCLK    clk_src clk 50
CDOUT   dout 0 5f

XCHAN  probe vofs ibias strobe clk
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      b0 b1 b2 b3 b4
+      dout vdd vccd 0 geode_channel

* the NOR latch is bistable with both inputs low, so its operating point is pinned
.nodeset v(xchan.xcomp.decision)=0

* A 10 ps step moves err_mv by 4 uV at tt, a tenth of the row needs 0.1 mV
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
set noaskquit
save v(xchan.held) v(xchan.fe) v(xchan.ref)

* every vector is made before any analysis, so it lives in the constant plot
let first  = vector(8)
let second = vector(8)
let first[0]  = 1.4
let second[0] = 1.7
let first[1]  = 1.7
let second[1] = 1.4
let first[2]  = 1.8
let second[2] = 2.1
let first[3]  = 2.1
let second[3] = 1.8
let first[4]  = -0.1
let second[4] = 0.2
let first[5]  = 0.2
let second[5] = -0.1
let first[6]  = 0.3
let second[6] = 0.6
let first[7]  = 0.6
let second[7] = 0.3
let centres = vector(2)
let centres[0] = $&centre_a
let centres[1] = $&centre_b
let error     = vector(8)
let pedestal  = vector(8)
let codes     = vector(8)
let held_end  = vector(8)
let centre    = 0
let code_lo   = 0
let code_hi   = 0
let code_now  = 0
let start     = 0
let level     = 0
let step_held = 0
let range     = 0
let run       = 0
let k         = 0

* held is read just before the comparison, fe just before the strobe
let edge_time  = 3e-9
let read_held  = edge_time + 2e-9 + $&compare_time - 0.5e-9
let read_fe    = edge_time + 2e-9
let stop_time  = read_held + 0.5e-9

* ------------------------------------------------------------------------------
* DAC ends and settled held at each end level, tracking
* ------------------------------------------------------------------------------

* The balancing code is read off the line between the DAC's end levels, so
* ref sits within the pedestal and the DAC's INL of held, as it does at a
* comparison.
while range < 2
  let centre = centres[range]
  alterparam centre = $&centre
  alterparam code = 1023
  reset
  op
  let code_hi = v(xchan.ref)
  alterparam code = 0
  reset
  let k = 4*range
  while k < 4*range + 4
    let level = second[k]
    alter VPROBE dc = $&level
    op
    let code_lo = v(xchan.ref)
    let held_end[k] = v(xchan.held)
    let k = k + 1
  end
  let k = 4*range
  while k < 4*range + 4
    let codes[k] = floor(1023*(held_end[k] - code_lo)/(code_hi - code_lo) + 0.5)
    let k = k + 1
  end
  let range = range + 1
end

* ------------------------------------------------------------------------------
* Step run, then a run that sat at the end level since the operating point
* ------------------------------------------------------------------------------

let k = 0
while k < 8
  let centre = centres[floor(k/4)]
  let level = second[k]
  let code_now = codes[k]
  alterparam centre = $&centre
  alterparam code = $&code_now
  alterparam level_second = $&level
  let run = 0
  while run < 2
    if run = 0
      let start = first[k]
    else
      let start = second[k]
    end
    alterparam level_first = $&start
    reset
    tran 50p $&stop_time 0 50p
    meas tran held_read find v(xchan.held) at=$&read_held
    meas tran fe_before find v(xchan.fe)   at=$&read_fe
    if run = 0
      let step_held   = held_read
      let pedestal[k] = 1000*(held_read - fe_before)
    else
      let error[k] = 1000*(step_held - held_read)
    end
    let run = run + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let err_mv = vecmax(abs(error))
echo "err_mv = $&err_mv"
let k = 0
foreach name a_lo_up a_lo_down a_hi_up a_hi_down b_lo_up b_lo_down b_hi_up b_hi_down
  let value = error[k]
  echo "err_{$name}_mv = $&value"
  let value = pedestal[k]
  echo "ped_{$name}_mv = $&value"
  let value = codes[k]
  echo "code_$name = $&value"
  let k = k + 1
end
.endc
.end
