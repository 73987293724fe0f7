* ==============================================================================
* geode_dac.sp -- segmented current-steering DAC into a poly load
* ==============================================================================

* ------------------------------------------------------------------------------
* Level shifter, vccd to vdd
* ------------------------------------------------------------------------------

* on falls to vss when the bit is set and steers the cell into ref, off is its
* complement and steers it into the dump.
.subckt geode_dac_shifter bit on off vdd vccd vss

* input inverter on vccd, gives the second pull-down its complement
XMINP bit_bar bit vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMINN bit_bar bit vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.25 as=0.25 pd=2.0 ps=2.0

* pull-downs, driven from 1.62 V at ss_cold, so they outrun the long pull-ups
XMPDON  on  bit     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMPDOFF off bit_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* cross-coupled pull-ups, weak
XMPUON  on  off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ ad=0.25 as=0.25 pd=2.0 ps=2.0
XMPUOFF off on  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ ad=0.25 as=0.25 pd=2.0 ps=2.0

* estimated wire loads
CWBIT  bit_bar vss 1f
CWON   on      vss 2f
CWOFF  off     vss 2f

.ends geode_dac_shifter

* ------------------------------------------------------------------------------
* Cascode and steering pair of one cell
* ------------------------------------------------------------------------------

.subckt geode_dac_steer tail on off ref dump bias_cascode vdd vss width=4 length=2

* Cascode, W/L of a quarter for each unit, never narrower than 4 um, so its
* Vsg and the source's Vsd are the same in every cell. Its well is tied to
* its source, because with the well on vdd and its drain near 1.2 V at
* ff_hot the drain junction leaked current that followed ref.
XMCASCODE steer bias_cascode tail tail sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length}
+ ad={0.3*width} as={0.3*width} pd={0.6*width+1.2} ps={0.6*width+1.2}

* Steering pair, minimum size to keep the charge it injects into ref small,
* in the cascode's well. On a vdd well the switch into ref gained 10 % of the
* cell current from its drain junction at ff_hot in range B, and a well on
* the steered node is forward biased by ref in a cell steered to the dump.
XMTOREF  ref  on  steer tail sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.25 as=0.25 pd=2.0 ps=2.0
XMTODUMP dump off steer tail sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.25 as=0.25 pd=2.0 ps=2.0

* estimated wire loads
CWTAIL  tail  vss 1f
CWSTEER steer vss 1f

.ends geode_dac_steer

* ------------------------------------------------------------------------------
* Current cells
* ------------------------------------------------------------------------------

* A unary source is one 32/16 um device. Narrower devices carry up to 1.5
* times more current for their width, and a series stack up to 12 % less than
* its length gives, so the binary widths below were set in a DC sweep at tt.

* 32 units, its 512 um2 of source sets the match of the unary steps
.subckt geode_dac_unary on off ref dump bias_source bias_cascode vdd vss
XMSOURCE tail bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=16
+ ad=9.6 as=9.6 pd=36.6 ps=36.6
XSTEER tail on off ref dump bias_cascode vdd vss geode_dac_steer width=16 length=2
.ends geode_dac_unary

* 16 units, one device near half the unary width
.subckt geode_dac_binary16 on off ref dump bias_source bias_cascode vdd vss
XMSOURCE tail bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15.94 l=16
+ ad=4.8 as=4.8 pd=20.6 ps=20.6
XSTEER tail on off ref dump bias_cascode vdd vss geode_dac_steer width=8 length=2
.ends geode_dac_binary16

* 8 units, one device near a quarter of the unary width
.subckt geode_dac_binary8 on off ref dump bias_source bias_cascode vdd vss
XMSOURCE tail bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.90 l=16
+ ad=2.4 as=2.4 pd=12.6 ps=12.6
XSTEER tail on off ref dump bias_cascode vdd vss geode_dac_steer width=4 length=2
.ends geode_dac_binary8

* 4 units, one long device
.subckt geode_dac_binary4 on off ref dump bias_source bias_cascode vdd vss
XMSOURCE tail bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.77 l=16
+ ad=1.2 as=1.2 pd=8.6 ps=8.6
XSTEER tail on off ref dump bias_cascode vdd vss geode_dac_steer width=4 length=4
.ends geode_dac_binary4

* 2 units, two long devices in series
.subckt geode_dac_binary2 on off ref dump bias_source bias_cascode vdd vss w=4.07
XMSOURCE0 stack1 bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l=16
+ ad=1.2 as=1.2 pd=8.6 ps=8.6
XMSOURCE1 tail bias_source stack1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l=16
+ ad=1.2 as=1.2 pd=8.6 ps=8.6
XSTEER tail on off ref dump bias_cascode vdd vss geode_dac_steer width=4 length=8
.ends geode_dac_binary2

* 1 unit, four long devices in series
.subckt geode_dac_binary1 on off ref dump bias_source bias_cascode vdd vss w=4.29
XMSOURCE0 stack1 bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l=16
+ ad=1.2 as=1.2 pd=8.6 ps=8.6
XMSOURCE1 stack2 bias_source stack1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l=16
+ ad=1.2 as=1.2 pd=8.6 ps=8.6
XMSOURCE2 stack3 bias_source stack2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l=16
+ ad=1.2 as=1.2 pd=8.6 ps=8.6
XMSOURCE3 tail bias_source stack3 vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l=16
+ ad=1.2 as=1.2 pd=8.6 ps=8.6
XSTEER tail on off ref dump bias_cascode vdd vss geode_dac_steer width=4 length=16
.ends geode_dac_binary1

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------

.subckt geode_dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 ref vofs ib_dac vdd vccd vss

* ------------------------------------------------------------------------------
* Reference stack, 10 uA sunk at ib_dac
* ------------------------------------------------------------------------------

* Stacked diodes of three unary sources, 96 units. The diode cascode's well
* is on its source as in every cell, because on vdd its body effect held
* bias_cascode at 1.41 V at ss_cold and the cells' cascodes left saturation
* above ref of about 2.5 V.
XMDSOURCE source_diode source_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=16 m=3
+ ad=9.6 as=9.6 pd=36.6 ps=36.6
XMDCASCODE ib_dac ib_dac source_diode source_diode sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2
+ ad=14.4 as=14.4 pd=97 ps=97

* source gate line filtered against bias noise, decoupled to vdd
XRSOURCE source_diode bias_source vss sky130_fd_pr__res_high_po w=0.35 l=40
XCSOURCE bias_source vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* The cascode gate line takes the steered nodes' swing through 31 cascodes'
* Cgd on a full-scale step, and a 40 kOhm filter held that kick for tens of
* ns. It has a short resistor, since cascode gate noise hardly reaches ref.
XRCASCODE ib_dac bias_cascode vss sky130_fd_pr__res_high_po w=0.35 l=2
XCCASCODE bias_cascode vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Half-scale sink
* ------------------------------------------------------------------------------

* 256 units into an NMOS diode, mirrored 1:2, so the sink is 512 units. The
* gate line has no series filter, because a filtered line held each kick for
* over 100 ns and left 0.4 LSB at 40 ns.
XMFEEDSOURCE feed_tail bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=16 m=8
+ ad=9.6 as=9.6 pd=36.6 ps=36.6
XMFEEDCASCODE sink_gate bias_cascode feed_tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=128 l=2
+ ad=38.4 as=38.4 pd=257 ps=257

* diode side cascoded as the sink is, so both see the same Vds at every corner
XMDIODECASCODE sink_gate cascode_gate diode_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 m=4
+ ad=15 as=15 pd=101 ps=101
XMSINKDIODE diode_drain sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 m=4
+ ad=15 as=15 pd=101 ps=101

* Sink in weak inversion under a cascode that holds its drain near 0.15 V.
* Without the cascode its gds rose sevenfold as ref fell to 0.3 V and bowed
* range B by 4.5 LSB.
XMSINK sink_drain sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 m=8
+ ad=15 as=15 pd=101 ps=101
XMSINKCASCODE ref cascode_gate sink_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 m=8
+ ad=15 as=15 pd=101 ps=101

* cascode gate, one Vgs at the cascodes' current density above 0.15 V, which
* is 64 units across poly, so it holds over corners as the span does
XMCASFEEDSOURCE cascode_feed bias_source vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=16 m=2
+ ad=9.6 as=9.6 pd=36.6 ps=36.6
XMCASFEEDCASCODE cascode_gate bias_cascode cascode_feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2
+ ad=9.6 as=9.6 pd=65 ps=65
XMCASDIODE cascode_gate cascode_gate cascode_foot vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1
+ ad=15 as=15 pd=101 ps=101
XRCASFOOT cascode_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=21.6

* The wide cascode's Cgd kicks its gate by 31 mV on a full-scale step of ref,
* and a 200 fF line left ref 17 LSB off 49 ns later at ss_cold. The line is
* held by 3.6 pF.
XCCASGATE cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* ------------------------------------------------------------------------------
* Load, ref to vofs
* ------------------------------------------------------------------------------

* Same poly as the bench current's resistor, so units times load holds the
* 0.9 V span over corners.
XRLOAD ref vofs vss sky130_fd_pr__res_high_po w=0.35 l=7.32

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------

XSHT0  t0  on_t0  off_t0  vdd vccd vss geode_dac_shifter
XSHT1  t1  on_t1  off_t1  vdd vccd vss geode_dac_shifter
XSHT2  t2  on_t2  off_t2  vdd vccd vss geode_dac_shifter
XSHT3  t3  on_t3  off_t3  vdd vccd vss geode_dac_shifter
XSHT4  t4  on_t4  off_t4  vdd vccd vss geode_dac_shifter
XSHT5  t5  on_t5  off_t5  vdd vccd vss geode_dac_shifter
XSHT6  t6  on_t6  off_t6  vdd vccd vss geode_dac_shifter
XSHT7  t7  on_t7  off_t7  vdd vccd vss geode_dac_shifter
XSHT8  t8  on_t8  off_t8  vdd vccd vss geode_dac_shifter
XSHT9  t9  on_t9  off_t9  vdd vccd vss geode_dac_shifter
XSHT10 t10 on_t10 off_t10 vdd vccd vss geode_dac_shifter
XSHT11 t11 on_t11 off_t11 vdd vccd vss geode_dac_shifter
XSHT12 t12 on_t12 off_t12 vdd vccd vss geode_dac_shifter
XSHT13 t13 on_t13 off_t13 vdd vccd vss geode_dac_shifter
XSHT14 t14 on_t14 off_t14 vdd vccd vss geode_dac_shifter
XSHT15 t15 on_t15 off_t15 vdd vccd vss geode_dac_shifter
XSHT16 t16 on_t16 off_t16 vdd vccd vss geode_dac_shifter
XSHT17 t17 on_t17 off_t17 vdd vccd vss geode_dac_shifter
XSHT18 t18 on_t18 off_t18 vdd vccd vss geode_dac_shifter
XSHT19 t19 on_t19 off_t19 vdd vccd vss geode_dac_shifter
XSHT20 t20 on_t20 off_t20 vdd vccd vss geode_dac_shifter
XSHT21 t21 on_t21 off_t21 vdd vccd vss geode_dac_shifter
XSHT22 t22 on_t22 off_t22 vdd vccd vss geode_dac_shifter
XSHT23 t23 on_t23 off_t23 vdd vccd vss geode_dac_shifter
XSHT24 t24 on_t24 off_t24 vdd vccd vss geode_dac_shifter
XSHT25 t25 on_t25 off_t25 vdd vccd vss geode_dac_shifter
XSHT26 t26 on_t26 off_t26 vdd vccd vss geode_dac_shifter
XSHT27 t27 on_t27 off_t27 vdd vccd vss geode_dac_shifter
XSHT28 t28 on_t28 off_t28 vdd vccd vss geode_dac_shifter
XSHT29 t29 on_t29 off_t29 vdd vccd vss geode_dac_shifter
XSHT30 t30 on_t30 off_t30 vdd vccd vss geode_dac_shifter
XSHB0  b0  on_b0  off_b0  vdd vccd vss geode_dac_shifter
XSHB1  b1  on_b1  off_b1  vdd vccd vss geode_dac_shifter
XSHB2  b2  on_b2  off_b2  vdd vccd vss geode_dac_shifter
XSHB3  b3  on_b3  off_b3  vdd vccd vss geode_dac_shifter
XSHB4  b4  on_b4  off_b4  vdd vccd vss geode_dac_shifter

* ------------------------------------------------------------------------------
* Unary cells, 32 units each
* ------------------------------------------------------------------------------

XCT0  on_t0  off_t0  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT1  on_t1  off_t1  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT2  on_t2  off_t2  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT3  on_t3  off_t3  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT4  on_t4  off_t4  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT5  on_t5  off_t5  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT6  on_t6  off_t6  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT7  on_t7  off_t7  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT8  on_t8  off_t8  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT9  on_t9  off_t9  ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT10 on_t10 off_t10 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT11 on_t11 off_t11 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT12 on_t12 off_t12 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT13 on_t13 off_t13 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT14 on_t14 off_t14 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT15 on_t15 off_t15 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT16 on_t16 off_t16 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT17 on_t17 off_t17 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT18 on_t18 off_t18 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT19 on_t19 off_t19 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT20 on_t20 off_t20 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT21 on_t21 off_t21 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT22 on_t22 off_t22 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT23 on_t23 off_t23 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT24 on_t24 off_t24 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT25 on_t25 off_t25 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT26 on_t26 off_t26 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT27 on_t27 off_t27 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT28 on_t28 off_t28 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT29 on_t29 off_t29 ref dump bias_source bias_cascode vdd vss geode_dac_unary
XCT30 on_t30 off_t30 ref dump bias_source bias_cascode vdd vss geode_dac_unary

* ------------------------------------------------------------------------------
* Binary cells
* ------------------------------------------------------------------------------

XCB0  on_b0  off_b0  ref dump bias_source bias_cascode vdd vss geode_dac_binary1
XCB1  on_b1  off_b1  ref dump bias_source bias_cascode vdd vss geode_dac_binary2
XCB2  on_b2  off_b2  ref dump bias_source bias_cascode vdd vss geode_dac_binary4
XCB3  on_b3  off_b3  ref dump bias_source bias_cascode vdd vss geode_dac_binary8
XCB4  on_b4  off_b4  ref dump bias_source bias_cascode vdd vss geode_dac_binary16

* ------------------------------------------------------------------------------
* Dump
* ------------------------------------------------------------------------------

* unused current returns to vss through a diode
XMDUMP dump dump vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
+ ad=1.2 as=1.2 pd=8.6 ps=8.6

* estimated wire loads
CWREF    ref          vss 30f
CWDUMP   dump         vss 30f
CWSOURCE bias_source  vss 20f
CWCAS    bias_cascode vss 20f
CWIB     ib_dac       vss 10f
CWSGATE  sink_gate    vss 5f

.ends geode_dac
