frontend_ac -- bandwidth, shift and gain from probe to held in the channel
* ==============================================================================
* frontend_ac.sp -- small-signal response from probe to held
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_buffer.sp
.include $ROOT/circuits/geode_th.sp
.include $ROOT/circuits/geode_comp.sp
.include $ROOT/circuits/geode_channel.sp
.include $ROOT/benches/code_lines.sp

.param level  = 1.75
.param centre = {vofs_a}
.csparam centre_a = {vofs_a}
.csparam centre_b = {vofs_b}

* ------------------------------------------------------------------------------
* Supplies, window centre and probe
* ------------------------------------------------------------------------------

VVDD  vdd  0 {vdd}
VVCCD vccd 0 {vccd}

VVOFS vofs_src 0 {centre}
RVOFS vofs_src vofs 50

VPROBE probe_source 0 dc {level} ac 1
RPROBE probe_source probe 50

* ------------------------------------------------------------------------------
* Channel tracking, comparator in reset, DAC at a static code
* ------------------------------------------------------------------------------

VSTROBE strobe_src 0 0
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

.control
set noaskquit
save v(xchan.held) v(probe) v(xchan.ref)

* every vector is made before any analysis, so it lives in the constant plot
let levels = vector(6)
let levels[0] = 1.4
let levels[1] = 1.75
let levels[2] = 2.1
let levels[3] = -0.1
let levels[4] = 0.25
let levels[5] = 0.6
let centres = vector(2)
let centres[0] = $&centre_a
let centres[1] = $&centre_b
let bandwidth = vector(6)
let shift     = vector(6)
let gain      = vector(6)
let codes     = vector(6)
let held      = vector(6)
let level     = 0
let centre    = 0
let code_lo   = 0
let code_hi   = 0
let code_now  = 0
let target    = 0
let range = 0
let k = 0

* ------------------------------------------------------------------------------
* DAC ends and held levels of each range, then the response at each level
* ------------------------------------------------------------------------------

* The balancing code is read off the line between the DAC's end levels, so
* ref sits within the DAC's INL of held, as it does at a comparison. held
* does not depend on the code, since ref drives only a gate.
while range < 2
  let centre = centres[range]
  alterparam centre = $&centre
  alterparam code = 1023
  reset
  op
  let code_hi = v(xchan.ref)
  alterparam code = 0
  reset
  let k = 3*range
  while k < 3*range + 3
    let level = levels[k]
    alter VPROBE dc = $&level
    op
    let code_lo   = v(xchan.ref)
    let shift[k]  = 1000*(v(xchan.held) - v(probe))
    let held[k]   = v(xchan.held)
    let k = k + 1
  end

  let k = 3*range
  while k < 3*range + 3
    let level = levels[k]
    let code_now = floor(1023*(held[k] - code_lo)/(code_hi - code_lo) + 0.5)
    let codes[k] = code_now
    alterparam level = $&level
    alterparam code = $&code_now
    reset
    ac dec 40 1e5 1e10
    let gain[k] = mag(v(xchan.held)[0])/mag(v(probe)[0])
    let target = mag(v(xchan.held)[0])/sqrt(2)
    meas ac f3db when vm(xchan.held)=$&target fall=1
    let bandwidth[k] = f3db/1e6
    let k = k + 1
  end
  let range = range + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let bw_a_mhz = vecmin(bandwidth[0,2])
let bw_b_mhz = vecmin(bandwidth[3,5])
echo "bw_a_mhz = $&bw_a_mhz"
echo "bw_b_mhz = $&bw_b_mhz"
let k = 0
foreach name a1 a2 a3 b1 b2 b3
  let value = shift[k]
  echo "shift_{$name}_mv = $&value"
  let value = gain[k]
  echo "gain_$name = $&value"
  let value = bandwidth[k]
  echo "bw_{$name}_mhz = $&value"
  let value = codes[k]
  echo "code_$name = $&value"
  let k = k + 1
end
.endc
.end
