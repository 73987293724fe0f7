* ==============================================================================
* geode_buffer.sp -- PMOS then NMOS follower, shifting the probe up
* ==============================================================================

.subckt geode_buffer probe fe ib_buf vdd vss

* ------------------------------------------------------------------------------
* Bias from ib_buf
* ------------------------------------------------------------------------------

* mirrors use one 5 um PMOS finger and one 10 um NMOS finger at L = 1 as the unit

* diode for the 10 uA sunk at ib_buf
XMPD   ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
+ ad=3 as=3 pd=11.2 ps=11.2

* PMOS gate line, about 46 kOhm and 4 pF, corner near 0.9 MHz
XRP    ib_buf pgate vss sky130_fd_pr__res_high_po w=0.35 l=50
XCP    pgate vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* 10 uA copy into the NMOS diode
XMPM   nref pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
+ ad=3 as=3 pd=11.2 ps=11.2
XMND   nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
+ ad=6 as=6 pd=21.2 ps=21.2

* The sink gate line moves fe 1.35 mV per mV. A rising step at the bottom of
* range B lifts the sink's drain by 30 mV near the edge of saturation, and the
* gate charge that this moves stays on the line for microseconds, so the line
* carries about 20 pF.
XRN    nref ngate vss sky130_fd_pr__res_high_po w=0.35 l=50
XCN    ngate vss sky130_fd_pr__cap_mim_m3_1 w=140 l=70

* NMOS cascode gate, sink just saturated at the bottom of range B
XMPN   ncas_ref pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
+ ad=3 as=3 pd=11.2 ps=11.2
XMNB   ncas_ref ncas_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XRNC   ncas_ref ncas vss sky130_fd_pr__res_high_po w=0.35 l=50
XCNC   ncas vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* PMOS cascode gate, shares the 4.5 V headroom at probe = 2.1 V
XMNP   pcas_ref ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
+ ad=6 as=6 pd=21.2 ps=21.2
XMPB   pcas_ref pcas_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XRC    pcas_ref pcas vss sky130_fd_pr__res_high_po w=0.35 l=50
XCC    pcas vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* PMOS follower
* ------------------------------------------------------------------------------

* source, 50 units for 500 uA
XMPCS  pmid pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=250 l=1 nf=50
+ ad=75 as=78 pd=280 ps=293.3

* The cascode keeps pfollow's swing off the source's Cgd, so the step leaves
* no charge on pgate.
XMPCC  pfollow pcas pmid vdd sky130_fd_pr__pfet_g5v0d10v5 w=72 l=1 nf=6
+ ad=21.6 as=28.8 pd=76.3 ps=101.8

* Follower in its own n-well tied to its source. At 72 um its gm of 1.2 mS
* with the extracted load on pfollow put a pole near 700 MHz at ss and 85 C,
* so it is wider and carries 500 uA.
XMPF   vss probe pfollow pfollow sky130_fd_pr__pfet_g5v0d10v5 w=108 l=1 nf=12
+ ad=32.4 as=37.8 pd=114 ps=132

* ------------------------------------------------------------------------------
* NMOS follower
* ------------------------------------------------------------------------------

* The follower's drain sits 1.2 V below vdd. With its drain on vdd, impact
* ionization at 5 V across it pulled current into its p-well on fe and bent
* range B by 1.4 codes at ff_hot. The drop is poly of the bench current's kind,
* so it holds at every corner.
XRDROP ndrain vdd vss sky130_fd_pr__res_high_po w=2.85 l=25.6
XCDROP ndrain vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* follower in an isolated p-well tied to its source, near weak inversion for gm
XMNF   ndrain pfollow fe fe sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 nf=16
+ ad=48 as=54 pd=169.6 ps=190.8

* Sink, 37 units for 370 uA, low Vov for fe down to 0.4 V. Its current sets
* the follower's pole at fe, which under the channel's loads on fe and held
* holds bw_a at the top of range A at ss, 4.5 V and 85 C.
XMNS   nmid ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=370 l=1 nf=37
+ ad=114 as=114 pd=402.8 ps=402.8

* Cascode, short and wide. A sink with no cascode put its 100 fF of Cgd
* between fe and its filtered gate line, and a 300 mV step left 3.4 mV at fe
* 40 ns later, so the cascode stays although it nears the edge of saturation
* at the bottom of range B.
XMNK   fe ncas nmid vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8
+ ad=24 as=30 pd=84.8 ps=106

.ends geode_buffer
