frontend_step -- 300 mV steps held 2 ns and 40 ns after the edge
* ==============================================================================
* frontend_step.sp -- step settling and pedestal of the front end
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_buffer.sp
.include $ROOT/circuits/geode_th.sp
.include $ROOT/circuits/geode_comp.sp

* ------------------------------------------------------------------------------
* Stimulus parameters, moved by the control loop
* ------------------------------------------------------------------------------

* probe sits at level_first, then moves to level_second at edge
.param level_first  = 1.8
.param level_second = 2.1
.param ref_level    = 2.5
.param edge         = 3n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VCCD vccd 0 {vccd}

XBIAS ibias ib_buf ib_comp ib_dac vdd 0 geode_bias
VDAC  vdd ib_dac 1.2

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

VPROBE probe_source 0 pwl(0 {level_first} {edge} {level_first} {edge+0.1n} {level_second})
RPROBE probe_source probe 50

XBUFFER probe fe ib_buf vdd 0 geode_buffer
XTH     fe held strobe vdd 0 geode_th
XCOMP   held ref clk dout ib_comp vdd vccd 0 geode_comp
VREF    ref 0 {ref_level}

* ------------------------------------------------------------------------------
* Strobe and clk, triggers at 2 ns and 40 ns after the edge
* ------------------------------------------------------------------------------

VSTROBE strobe_source 0 pwl(0 0
+ {edge+2n} 0 {edge+2.1n} {vdd} {edge+12n} {vdd} {edge+12.1n} 0
+ {edge+40n} 0 {edge+40.1n} {vdd})
RSTROBE strobe_source strobe 50
VCLK    clk_source 0 pwl(0 0
+ {edge+4n} 0 {edge+4.1n} {vdd} {edge+9n} {vdd} {edge+9.1n} 0
+ {edge+42n} 0 {edge+42.1n} {vdd})
RCLK    clk_source clk 50

* the NOR latch is bistable with both inputs low, so its operating point is pinned
.nodeset v(xcomp.decision)=0

.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
set noaskquit
save v(held) v(fe)

* every vector is made before any analysis, so it lives in the constant plot
let first  = vector(4)
let second = vector(4)
let first[0]  = 1.8
let second[0] = 2.1
let first[1]  = 1.7
let second[1] = 1.4
let first[2]  = 0.3
let second[2] = 0.6
let first[3]  = 0.2
let second[3] = -0.1
let error_early = vector(4)
let error_late  = vector(4)
let pedestal    = vector(4)
let level = 0
let start = 0
let reference = 0
let step_early = 0
let step_late  = 0
let k = 0
let run = 0

* held is read 1.9 ns into each hold, before clk rises
let edge_time = 3e-9
let read_early = edge_time + 3.9e-9
let read_late  = edge_time + 41.9e-9
let before_strobe = edge_time + 2e-9

* ------------------------------------------------------------------------------
* Step run, then a run that sat at the end level since the operating point
* ------------------------------------------------------------------------------

while k < 4
  let level = second[k]
  let reference = level + 0.43
  alterparam ref_level    = $&reference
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
    tran 10p 46n 0 10p
    meas tran held_early find v(held) at=$&read_early
    meas tran held_late  find v(held) at=$&read_late
    meas tran fe_before  find v(fe)   at=$&before_strobe
    if run = 0
      let step_early = held_early
      let step_late  = held_late
    else
      let error_early[k] = 1000*(step_early - held_early)
      let error_late[k]  = 1000*(step_late - held_late)
      let pedestal[k]    = 1000*(held_early - fe_before)
    end
    let run = run + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let err_mv   = vecmax(abs(error_early))
let err40_mv = vecmax(abs(error_late))
let err_a_up_mv   = error_early[0]
let err_a_down_mv = error_early[1]
let err_b_up_mv   = error_early[2]
let err_b_down_mv = error_early[3]
let ped_a_hi_mv = pedestal[0]
let ped_a_lo_mv = pedestal[1]
let ped_b_hi_mv = pedestal[2]
let ped_b_lo_mv = pedestal[3]
echo "err_a_up_mv = $&err_a_up_mv"
echo "err_a_down_mv = $&err_a_down_mv"
echo "err_b_up_mv = $&err_b_up_mv"
echo "err_b_down_mv = $&err_b_down_mv"
echo "err40_mv = $&err40_mv"
echo "err_mv = $&err_mv"
echo "ped_a_lo_mv = $&ped_a_lo_mv"
echo "ped_a_hi_mv = $&ped_a_hi_mv"
echo "ped_b_lo_mv = $&ped_b_lo_mv"
echo "ped_b_hi_mv = $&ped_b_hi_mv"
.endc
.end
