* ==============================================================================
* geode_bias.sp -- reference mirrors from the bench current
* ==============================================================================
* ibias sinks into the reference diode. Each output sinks a copy of it from
* the block it feeds, which makes its own mirrors from that current.

.subckt geode_bias ibias ib_buf ib_comp ib_dac vdd vss

* reference diode
XMREF  ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
* long L for matching and output resistance, 10 uA at Vgs near 1.0 V

* gate line filter, corner near 5 MHz, keeps supply and kick noise off the mirrors
XRFLT  ibias ngate vss sky130_fd_pr__res_high_po w=0.35 l=40
XCFLT  ngate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output mirrors, 1:1
XMBUF  ib_buf  ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMCMP  ib_comp ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
XMDAC  ib_dac  ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
+ ad=2.4 as=2.4 pd=9.2 ps=9.2

* estimated wire loads
CWREF  ibias  vss 5f
CWGATE ngate  vss 10f
CWBUF  ib_buf vss 20f
CWCMP  ib_comp vss 20f
CWDAC  ib_dac vss 20f

.ends geode_bias
