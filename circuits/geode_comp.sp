* ==============================================================================
* geode_comp.sp -- preamplifier, StrongARM latch and NOR latch
* ==============================================================================

.subckt geode_comp held ref clk dout ib_comp vdd vccd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* diode for the 10 uA sunk at ib_comp
XMDIODE ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
+ ad=3 as=3 pd=11.2 ps=11.2
* low Vov keeps the tail in saturation at a common mode of 2.6 V and 4.5 V

* Gate line decoupled to vdd through a short resistor. A held step moves the
* common source, which kicks this line through the tail's Cgd and ref through
* the ref device. About 340 fF lets the tail current recover through the hold
* at ref's pace, so that their pulls on pre_tail, and through it on held, cancel.
XRGATE ib_comp bias_gate vss sky130_fd_pr__res_high_po w=0.35 l=4
XCGATE bias_gate vdd sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* tail, 10:1 from the diode
XMTAIL pre_tail bias_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
+ ad=30 as=30 pd=62 ps=62

* input pair in its own well tied to the tail
XMHELD pair_held held pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.8
+ ad=9.6 as=9.6 pd=21.2 ps=21.2
* area sets offset near 3.4 mV sigma, width sets about 35 fF at held
XMREF  pair_ref  ref  pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.8
+ ad=9.6 as=9.6 pd=21.2 ps=21.2

* Cascodes with grounded gates hold the pair drains near 1.1 V, so the
* latch kick and the output swing stay off held and ref. Each sits in its
* own well tied to its source to keep the pair in saturation at held = 0.3 V.
XMCASCH pre_held vss pair_held pair_held sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
+ ad=6 as=6 pd=13 ps=13
XMCASCR pre_ref  vss pair_ref  pair_ref  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
+ ad=6 as=6 pd=13 ps=13

* loads, gain near 4 with outputs resting near 0.5 V
XRHELD pre_held vss vss sky130_fd_pr__res_high_po w=1 l=28
XRREF  pre_ref  vss vss sky130_fd_pr__res_high_po w=1 l=28

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* clock inverter
XMCLKP clk_bar clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMCLKN clk_bar clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2

XMSWITCH latch_tail clk_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2

* The tail is pulled to vss while clk is low. Left floating in reset, it
* settled wherever leakage or the operating point put it, and the trip moved
* by up to 1 mV from one comparison to the next.
XMTAILRESET latch_tail clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* input pair
XMINHELD node_held pre_held latch_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMINREF  node_ref  pre_ref  latch_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2

* cross-coupled pairs
XMCROSSPH out_held out_ref  node_held vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XMCROSSPR out_ref  out_held node_ref  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XMCROSSNH out_held out_ref  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMCROSSNR out_ref  out_held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* reset to vss while clk is low
XMRESETOH out_held  clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMRESETOR out_ref   clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMRESETNH node_held clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMRESETNR node_ref  clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* ------------------------------------------------------------------------------
* Output buffers, two equal inverters a side
* ------------------------------------------------------------------------------

* Each latch output drives one inverter whose output rests high on both
* sides at every reset, so its load does not depend on the decision that
* the NOR latch holds. The second inverter keeps the NOR inputs low at reset.

* first inverter, small so that the outputs' load stays below the NOR's
XMBUFH1P buf_held_bar out_held vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XMBUFH1N buf_held_bar out_held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMBUFR1P buf_ref_bar  out_ref  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XMBUFR1N buf_ref_bar  out_ref  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* second inverter, twice as wide, drives the NOR gate's inputs
XMBUFH2P buf_held buf_held_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMBUFH2N buf_held buf_held_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XMBUFR2P buf_ref  buf_ref_bar  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMBUFR2N buf_ref  buf_ref_bar  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2

* ------------------------------------------------------------------------------
* NOR set-reset latch
* ------------------------------------------------------------------------------

* both inputs low at reset, so the latch holds the decision after clk falls

* decision = nor(buf_ref, decision_bar)
XMNORP1 nor_mid    buf_ref      vdd     vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMNORP2 decision   decision_bar nor_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMNORN1 decision   buf_ref      vss     vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMNORN2 decision   decision_bar vss     vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* decision_bar = nor(buf_held, decision)
XMNORBARP1 nor_bar_mid  buf_held vdd         vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMNORBARP2 decision_bar decision nor_bar_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMNORBARN1 decision_bar buf_held vss         vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMNORBARN2 decision_bar decision vss         vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* ------------------------------------------------------------------------------
* Level-down inverter
* ------------------------------------------------------------------------------

* thick gate oxide takes the vdd swing at its input
XMOUTP dout decision_bar vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMOUTN dout decision_bar vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2

.ends geode_comp
