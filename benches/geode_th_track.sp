geode_th_track -- tracking bandwidth of the track-and-hold alone
* ==============================================================================
* geode_th_track.sp -- small-signal response from fe to held, tracking
* ==============================================================================

.include $ROOT/circuits/geode_th.sp

* ------------------------------------------------------------------------------
* Supply, source and load
* ------------------------------------------------------------------------------

VDD vdd 0 {vdd}

* fe from a 50 ohm source, strobe low for tracking
VFE     fe_source 0 dc 1.8 ac 1
RFE     fe_source fe 50
VSTROBE strobe_source 0 0
RSTROBE strobe_source strobe 50

XTH fe held strobe vdd 0 geode_th

* comparator input
CLOAD held 0 35f

.control
set noaskquit
save v(held)

* every vector is made before any analysis, so it lives in the constant plot
let levels = vector(4)
let levels[0] = 0.3
let levels[1] = 1.0
let levels[2] = 1.8
let levels[3] = 2.55
let bandwidth = vector(4)
let level  = 0
let target = 0
let k = 0

* ------------------------------------------------------------------------------
* Response at both ends of both held ranges
* ------------------------------------------------------------------------------

while k < 4
  let level = levels[k]
  alter VFE dc = $&level
  ac dec 40 1e6 1e11
  let target = mag(v(held)[0])/sqrt(2)
  meas ac f3db when vm(held)=$&target fall=1
  let bandwidth[k] = f3db/1e6
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let track_bw_mhz = vecmin(bandwidth)
echo "track_bw_mhz = $&track_bw_mhz"
let k = 0
foreach name b_lo b_hi a_lo a_hi
  let value = bandwidth[k]
  echo "bw_{$name}_mhz = $&value"
  let k = k + 1
end
.endc
.end
