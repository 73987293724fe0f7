* ==============================================================================
* comp_harness.sp -- bias, track-and-hold and loads around the comparator
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_th.sp
.include $ROOT/circuits/geode_comp.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VCCD vccd 0 {vccd}

XBIAS ibias ib_buf ib_comp ib_dac vdd 0 geode_bias
VBUF  vdd ib_buf 1.2
VDAC  vdd ib_dac 1.2

* ------------------------------------------------------------------------------
* Input, track-and-hold and DAC load on ref
* ------------------------------------------------------------------------------

VIN  fe_source 0 pwl(0 {level_first} {move} {level_first} {move+0.1n} {level_second})
RIN  fe_source fe 50
XTH  fe held strobe vdd 0 geode_th

* DAC output as seen from ref, its load resistor and an estimate of 400 fF
* for the sink cascode's drain, the cells' switches and the wiring
VREF   ref_source 0 {ref_level}
XRLOAD ref_source ref 0 sky130_fd_pr__res_high_po w=0.35 l=7.32
XCREF  ref 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ------------------------------------------------------------------------------
* Strobe and clk, triggers at 2 ns and one period later, clk at t_compare
* ------------------------------------------------------------------------------

.param period = {t_trigger}
.csparam period_s = {period}

VSTROBE strobe_source 0 pulse(0 {vdd} 2n 0.1n 0.1n {t_compare + 7.9n} {period})
RSTROBE strobe_source strobe 50
VCLK    clk_source 0 pulse(0 {vdd} {2n + t_compare} 0.1n 0.1n 4.9n {period})
RCLK    clk_source clk 50

* ------------------------------------------------------------------------------
* Comparator, loaded by a logic input on vccd
* ------------------------------------------------------------------------------

XCOMP held ref clk dout ib_comp vdd vccd 0 geode_comp

XLOADP load dout vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOADN load dout 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
