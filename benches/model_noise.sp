model_noise -- preamplifier and DAC noise for the channel model
* ==============================================================================
* model_noise.sp -- preamplifier and DAC noise for the model, range A
* ==============================================================================

.include $ROOT/benches/dac_harness.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_dac.sp
.include $ROOT/circuits/geode_comp.sp

* ------------------------------------------------------------------------------
* DAC at midscale, code lines held
* ------------------------------------------------------------------------------

VT0  lt0  0 {vccd}
VT1  lt1  0 {vccd}
VT2  lt2  0 {vccd}
VT3  lt3  0 {vccd}
VT4  lt4  0 {vccd}
VT5  lt5  0 {vccd}
VT6  lt6  0 {vccd}
VT7  lt7  0 {vccd}
VT8  lt8  0 {vccd}
VT9  lt9  0 {vccd}
VT10 lt10 0 {vccd}
VT11 lt11 0 {vccd}
VT12 lt12 0 {vccd}
VT13 lt13 0 {vccd}
VT14 lt14 0 {vccd}
VT15 lt15 0 {vccd}
VT16 lt16 0 0
VT17 lt17 0 0
VT18 lt18 0 0
VT19 lt19 0 0
VT20 lt20 0 0
VT21 lt21 0 0
VT22 lt22 0 0
VT23 lt23 0 0
VT24 lt24 0 0
VT25 lt25 0 0
VT26 lt26 0 0
VT27 lt27 0 0
VT28 lt28 0 0
VT29 lt29 0 0
VT30 lt30 0 0
VB0  lb0  0 0
VB1  lb1  0 0
VB2  lb2  0 0
VB3  lb3  0 0
VB4  lb4  0 0

* ------------------------------------------------------------------------------
* Comparator in reset, both inputs at the window centre
* ------------------------------------------------------------------------------

XCOMP    held cref clk dout ib_comp_own vdd vccd 0 geode_comp
XBIASCMP ibias_copy ib_buf_copy ib_comp_own ib_dac_copy vdd 0 geode_bias
VBUFCOPY vdd ib_buf_copy 1.2
VDACCOPY vdd ib_dac_copy 1.2
FCOPY    vdd ibias_copy VSENSE 1
VHELD    held 0 dc {vofs_a} ac 1
VCREF    cref 0 {vofs_a}
VCLK     clk  0 0

.nodeset v(xcomp.decision)=0

.control
set noaskquit
let preamp_gain_dc = 0
let comp_noise     = 0
let dac_noise      = 0

* preamplifier gain at 1 MHz, then its output noise, referred to held
ac lin 1 1e6 1e6
let preamp_gain_dc = abs(v(xcomp.pre_held) - v(xcomp.pre_ref))
echo "preamp_gain = $&preamp_gain_dc"
noise v(xcomp.pre_held, xcomp.pre_ref) VHELD dec 10 100 2e10
let comp_noise = onoise_total/preamp_gain_dc
echo "comp_noise = $&comp_noise"

* DAC output noise at ref
alter VVOFS ac = 1
noise v(ref) VVOFS dec 10 100 2e10
let dac_noise = onoise_total
echo "dac_noise = $&dac_noise"
.endc
.end
