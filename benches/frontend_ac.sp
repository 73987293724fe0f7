frontend_ac -- bandwidth, shift and gain of buffer and track-and-hold
* ==============================================================================
* frontend_ac.sp -- small-signal response from probe to held
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_buffer.sp
.include $ROOT/circuits/geode_th.sp
.include $ROOT/circuits/geode_comp.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VCCD vccd 0 {vccd}

XBIAS ibias ib_buf ib_comp ib_dac vdd 0 geode_bias
VDAC  vdd ib_dac 1.2

* ------------------------------------------------------------------------------
* Front end, tracking, with the comparator in reset as the load on held
* ------------------------------------------------------------------------------

VPROBE probe_source 0 dc 1.75 ac 1
RPROBE probe_source probe 50

XBUFFER probe fe ib_buf vdd 0 geode_buffer
XTH     fe held strobe vdd 0 geode_th
XCOMP   held ref clk dout ib_comp vdd vccd 0 geode_comp

VSTROBE strobe_source 0 0
RSTROBE strobe_source strobe 50
VCLK    clk_source 0 0
RCLK    clk_source clk 50
VREF    ref 0 2.2

* the NOR latch is bistable with both inputs low, so its operating point is pinned
.nodeset v(xcomp.decision)=0

.control
set noaskquit
save v(held) v(probe)

* every vector is made before any analysis, so it lives in the constant plot
let levels = vector(6)
let levels[0] = 1.4
let levels[1] = 1.75
let levels[2] = 2.1
let levels[3] = -0.1
let levels[4] = 0.25
let levels[5] = 0.6
let bandwidth = vector(6)
let shift     = vector(6)
let gain      = vector(6)
let level     = 0
let reference = 0
let target    = 0
let k = 0

* ------------------------------------------------------------------------------
* Operating point, then the response, at each level
* ------------------------------------------------------------------------------

while k < 6
  let level = levels[k]
  let reference = level + 0.45
  alter VPROBE dc = $&level
  alter VREF dc = $&reference
  op
  let shift[k] = 1000*(v(held) - v(probe))
  ac dec 40 1e5 1e10
  let gain[k] = mag(v(held)[0])/mag(v(probe)[0])
  let target = mag(v(held)[0])/sqrt(2)
  meas ac f3db when vm(held)=$&target fall=1
  let bandwidth[k] = f3db/1e6
  let k = k + 1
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
  let k = k + 1
end
.endc
.end
