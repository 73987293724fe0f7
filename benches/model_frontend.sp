model_frontend -- front-end parameters of the channel model, range A
* ==============================================================================
* model_frontend.sp -- buffer, track-and-hold and noise for the model
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_buffer.sp
.include $ROOT/circuits/geode_th.sp
.include $ROOT/circuits/geode_comp.sp

.param level     = 1.75
.param ref_level = 2.2
.param hold      = 0
.param edge      = 5n

* ------------------------------------------------------------------------------
* Supplies, bias and front end
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VCCD vccd 0 {vccd}

XBIAS ibias ib_buf ib_comp ib_dac vdd 0 geode_bias
VDAC  vdd ib_dac 1.2

VPROBE probe_source 0 dc {level} ac 1
RPROBE probe_source probe 50

XBUFFER probe fe ib_buf vdd 0 geode_buffer
XTH     fe held strobe vdd 0 geode_th
XCOMP   held ref clk dout ib_comp vdd vccd 0 geode_comp
VREF    ref 0 {ref_level}

* test current into held, used only with the switch open
IHELD 0 held dc 0 ac 0

* strobe as in the channel; hold = 1 keeps the switch open from the start
VSTROBE strobe_source 0 pwl(0 {hold*vdd} {edge} {hold*vdd} {edge+0.1n} {vdd})
RSTROBE strobe_source strobe 50
VCLK    clk_source 0 0
RCLK    clk_source clk 50

.nodeset v(xcomp.decision)=0
.options reltol=1e-5 vntol=1e-7

.control
set noaskquit
save v(held) v(fe)

* every vector is made before any analysis, so it lives in the constant plot
let probe_level = vector(5)
let probe_level[0] = 1.4
let probe_level[1] = 1.575
let probe_level[2] = 1.75
let probe_level[3] = 1.925
let probe_level[4] = 2.1
let level      = 0
let ref_now    = 0
let k          = 0
let read_at    = 5e-9 + compare_time - 0.5e-9
let stop_at    = read_at + 0.2e-9

* ------------------------------------------------------------------------------
* Static transfer of the buffer, tracking
* ------------------------------------------------------------------------------

dc VPROBE 1.3 2.2 0.01
wrdata model_fe_dc.txt v(fe)

* ------------------------------------------------------------------------------
* Held level at the comparison, pedestal included
* ------------------------------------------------------------------------------

while k < 5
  let level = probe_level[k]
  let ref_now = level + 0.45
  alterparam level     = $&level
  alterparam ref_level = $&ref_now
  reset
  tran 20p $&stop_at 0 50p
  meas tran held_read find v(held) at=$&read_at
  echo "held_level = $&held_read"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Pole from probe to held, and the transfer from fe to held, tracking
* ------------------------------------------------------------------------------

alterparam level = 1.75
alterparam ref_level = 2.2
reset
ac dec 40 1e6 2e10
let fe_to_held = abs(v(held)/v(fe))
wrdata model_fe_to_held.txt fe_to_held
let gain = abs(v(held))
let corner_gain = gain[0]*0.7071
meas ac pole_at when gain = $&corner_gain fall=1
echo "pole_hz = $&pole_at"

* ------------------------------------------------------------------------------
* Switch open: hold capacitance and the buffer's noise at fe
* ------------------------------------------------------------------------------

* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the
* buffer's noise is taken at fe with the switch open. The model carries it to
* held through the tracking transfer from fe to held measured above.

alterparam hold = 1
reset
alter VPROBE ac = 0
alter IHELD ac = 1
ac lin 1 10e6 10e6
let hold_capacitance = 1/(2*3.14159265*10e6*abs(v(held)))
echo "hold_capacitance = $&hold_capacitance"
alter IHELD ac = 0
alter VPROBE ac = 1

noise v(fe) VPROBE dec 10 100 2e10
let buffer_noise = onoise_total
echo "buffer_noise = $&buffer_noise"
setplot previous
wrdata model_fe_noise.txt onoise_spectrum
.endc
.end
