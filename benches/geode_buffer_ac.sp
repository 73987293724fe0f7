geode_buffer_ac -- buffer bandwidth into the track-and-hold's input load
* ==============================================================================
* geode_buffer_ac.sp -- small-signal response from probe to fe
* ==============================================================================

.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_buffer.sp

* ------------------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}

* ibias: 1.2 V across a kit res_high_po, mirrored in by a CCCS
VBANDGAP bandgap 0 1.2
XRSENSE  bandgap sense 0 sky130_fd_pr__res_high_po w=0.35 l=119
VSENSE   sense 0 0
FBIAS    vdd ibias VSENSE 1

XBIAS ibias ib_buf ib_comp ib_dac vdd 0 geode_bias
VCOMP vdd ib_comp 1.2
VDAC  vdd ib_dac 1.2

* ------------------------------------------------------------------------------
* Buffer, driven through 50 ohm, the track-and-hold's input as its load
* ------------------------------------------------------------------------------

VPROBE probe_source 0 dc 1.4 ac 1
RPROBE probe_source probe 50

XBUFFER probe fe ib_buf vdd 0 geode_buffer
CHOLD   fe 0 150f

.control
set noaskquit
save v(fe) v(probe)

* range ends, -0.1 and 0.6 V in range B, 1.4 and 2.1 V in range A
let levels    = vector(4)
let levels[0] = -0.1
let levels[1] = 0.6
let levels[2] = 1.4
let levels[3] = 2.1
let bandwidth = vector(4)
let shift     = vector(4)
let level     = 0
let target    = 0
let k = 0

while k < 4
  let level = levels[k]
  alter VPROBE dc = $&level
  op
  let shift[k] = 1000*(v(fe) - v(probe))
  ac dec 40 1e6 1e11
  let target = mag(v(fe)[0])/sqrt(2)
  meas ac f3db when vm(fe)=$&target fall=1
  let bandwidth[k] = f3db/1e6
  let k = k + 1
end

let bw_mhz = vecmin(bandwidth)
echo "bw_mhz = $&bw_mhz"
let k = 0
foreach name b_low b_high a_low a_high
  let value = bandwidth[k]
  echo "bw_{$name}_mhz = $&value"
  let value = shift[k]
  echo "shift_{$name}_mv = $&value"
  let k = k + 1
end
.endc
.end
