* ==============================================================================
* geode_th.sp -- NMOS track-and-hold with half-size dummy
* ==============================================================================

.subckt geode_th fe held strobe vdd vss

* ------------------------------------------------------------------------------
* Strobe drivers
* ------------------------------------------------------------------------------

* input inverter shared by both paths
XINV1N strobe_bar strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XINV1P strobe_bar strobe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5
+ ad=1.5 as=1.5 pd=6.2 ps=6.2

* switch path, two more inversions
XINV2N strobe_buf strobe_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
+ ad=1.8 as=1.8 pd=7.2 ps=7.2
XINV2P strobe_buf strobe_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5
+ ad=4.5 as=4.5 pd=16.2 ps=16.2
XINV3N switch_gate strobe_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
+ ad=7.2 as=7.2 pd=25.2 ps=25.2
XINV3P switch_gate strobe_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5
+ ad=18 as=18 pd=61.2 ps=61.2

* The pass gate stands in for the second inverter, and its small width puts
* the dummy edge about 40 ps after the switch edge at tt. An earlier dummy
* draws its charge from fe through the switch, which is still on at the
* bottom of range B.
XPASSN strobe_bar vdd pass_out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5
+ ad=0.33 as=0.33 pd=2.3 ps=2.3
XPASSP strobe_bar vss pass_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
+ ad=0.825 as=0.825 pd=3.95 ps=3.95

* dummy driver at half the switch driver for half the load
XINV4N dummy_gate pass_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=3.6 as=3.6 pd=13.2 ps=13.2
XINV4P dummy_gate pass_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
+ ad=9 as=9 pd=31.2 ps=31.2

* ------------------------------------------------------------------------------
* Switch, dummy and hold capacitor
* ------------------------------------------------------------------------------

* Ron near 300 ohm at held = 2.55 V, 4.5 V, ss, 85 C, for the 700 MHz budget
XSWITCH held switch_gate fe vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2
+ ad=7.2 as=14.4 pd=25.2 ps=50.4

* half size, drain and source both on held
XDUMMY held dummy_gate held vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
+ ad=7.2 as=7.2 pd=25.2 ps=25.2

* about 104 fF, bottom plate on vss
XHOLD held vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

.ends geode_th
