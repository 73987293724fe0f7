dac_linearity -- DAC level at every code in both ranges
* ==============================================================================
* dac_linearity.sp -- DAC level at every code in both ranges
* ==============================================================================

.param vofs_a = 2.214
.param vofs_b = 0.745
.csparam centre_b = {vofs_b}

.include $ROOT/circuits/geode_bias.sp

VVDD  vdd  0 {vdd}
VVCCD vccd 0 {vccd}

* bench current, 1.2 V across a kit res_high_po, mirrored in
VBG    bandgap 0 1.2
XRREF  bandgap rsense 0 sky130_fd_pr__res_high_po w=0.35 l=119
VSENSE rsense 0 0
FIBIAS vdd ibias VSENSE 1
XBIAS  ibias ib_buf ib_comp ib_dac vdd 0 geode_bias

* the other two bias outputs held where their blocks hold them
VBUFPIN  ib_buf  0 {vdd-1.2}
VCOMPPIN ib_comp 0 {vdd-1.2}

* window centre through 50 ohm
VVOFS vofs_src 0 {vofs_a}
RVOFS vofs_src vofs 50

* ------------------------------------------------------------------------------
* Code lines, counting up one code a slot
* ------------------------------------------------------------------------------

* Codes change 1 ns after each slot boundary, so the level at a boundary is
* the settled level of the code before it.
.param slot = 40n

VT0  lt0  0 PULSE(0 {vccd} {32*slot+1n} 1n 1n 1 2)
VT1  lt1  0 PULSE(0 {vccd} {64*slot+1n} 1n 1n 1 2)
VT2  lt2  0 PULSE(0 {vccd} {96*slot+1n} 1n 1n 1 2)
VT3  lt3  0 PULSE(0 {vccd} {128*slot+1n} 1n 1n 1 2)
VT4  lt4  0 PULSE(0 {vccd} {160*slot+1n} 1n 1n 1 2)
VT5  lt5  0 PULSE(0 {vccd} {192*slot+1n} 1n 1n 1 2)
VT6  lt6  0 PULSE(0 {vccd} {224*slot+1n} 1n 1n 1 2)
VT7  lt7  0 PULSE(0 {vccd} {256*slot+1n} 1n 1n 1 2)
VT8  lt8  0 PULSE(0 {vccd} {288*slot+1n} 1n 1n 1 2)
VT9  lt9  0 PULSE(0 {vccd} {320*slot+1n} 1n 1n 1 2)
VT10 lt10 0 PULSE(0 {vccd} {352*slot+1n} 1n 1n 1 2)
VT11 lt11 0 PULSE(0 {vccd} {384*slot+1n} 1n 1n 1 2)
VT12 lt12 0 PULSE(0 {vccd} {416*slot+1n} 1n 1n 1 2)
VT13 lt13 0 PULSE(0 {vccd} {448*slot+1n} 1n 1n 1 2)
VT14 lt14 0 PULSE(0 {vccd} {480*slot+1n} 1n 1n 1 2)
VT15 lt15 0 PULSE(0 {vccd} {512*slot+1n} 1n 1n 1 2)
VT16 lt16 0 PULSE(0 {vccd} {544*slot+1n} 1n 1n 1 2)
VT17 lt17 0 PULSE(0 {vccd} {576*slot+1n} 1n 1n 1 2)
VT18 lt18 0 PULSE(0 {vccd} {608*slot+1n} 1n 1n 1 2)
VT19 lt19 0 PULSE(0 {vccd} {640*slot+1n} 1n 1n 1 2)
VT20 lt20 0 PULSE(0 {vccd} {672*slot+1n} 1n 1n 1 2)
VT21 lt21 0 PULSE(0 {vccd} {704*slot+1n} 1n 1n 1 2)
VT22 lt22 0 PULSE(0 {vccd} {736*slot+1n} 1n 1n 1 2)
VT23 lt23 0 PULSE(0 {vccd} {768*slot+1n} 1n 1n 1 2)
VT24 lt24 0 PULSE(0 {vccd} {800*slot+1n} 1n 1n 1 2)
VT25 lt25 0 PULSE(0 {vccd} {832*slot+1n} 1n 1n 1 2)
VT26 lt26 0 PULSE(0 {vccd} {864*slot+1n} 1n 1n 1 2)
VT27 lt27 0 PULSE(0 {vccd} {896*slot+1n} 1n 1n 1 2)
VT28 lt28 0 PULSE(0 {vccd} {928*slot+1n} 1n 1n 1 2)
VT29 lt29 0 PULSE(0 {vccd} {960*slot+1n} 1n 1n 1 2)
VT30 lt30 0 PULSE(0 {vccd} {992*slot+1n} 1n 1n 1 2)

VB0  lb0  0 PULSE(0 {vccd} {1*slot+1n} 1n 1n {1*slot-1n} {2*slot})
VB1  lb1  0 PULSE(0 {vccd} {2*slot+1n} 1n 1n {2*slot-1n} {4*slot})
VB2  lb2  0 PULSE(0 {vccd} {4*slot+1n} 1n 1n {4*slot-1n} {8*slot})
VB3  lb3  0 PULSE(0 {vccd} {8*slot+1n} 1n 1n {8*slot-1n} {16*slot})
VB4  lb4  0 PULSE(0 {vccd} {16*slot+1n} 1n 1n {16*slot-1n} {32*slot})

* logic driver of 500 ohm on each line
RDT0  lt0  t0  500
RDT1  lt1  t1  500
RDT2  lt2  t2  500
RDT3  lt3  t3  500
RDT4  lt4  t4  500
RDT5  lt5  t5  500
RDT6  lt6  t6  500
RDT7  lt7  t7  500
RDT8  lt8  t8  500
RDT9  lt9  t9  500
RDT10 lt10 t10 500
RDT11 lt11 t11 500
RDT12 lt12 t12 500
RDT13 lt13 t13 500
RDT14 lt14 t14 500
RDT15 lt15 t15 500
RDT16 lt16 t16 500
RDT17 lt17 t17 500
RDT18 lt18 t18 500
RDT19 lt19 t19 500
RDT20 lt20 t20 500
RDT21 lt21 t21 500
RDT22 lt22 t22 500
RDT23 lt23 t23 500
RDT24 lt24 t24 500
RDT25 lt25 t25 500
RDT26 lt26 t26 500
RDT27 lt27 t27 500
RDT28 lt28 t28 500
RDT29 lt29 t29 500
RDT30 lt30 t30 500
RDB0  lb0  b0  500
RDB1  lb1  b1  500
RDB2  lb2  b2  500
RDB3  lb3  b3  500
RDB4  lb4  b4  500

* ------------------------------------------------------------------------------
* DAC, loaded by the comparator's ref input
* ------------------------------------------------------------------------------

XDAC t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+    t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+    b0 b1 b2 b3 b4 ref vofs ib_dac vdd vccd 0 geode_dac
CREF ref 0 60f

.control
save v(ref) v(vofs)

* range A
tran 40n 41u 0 20n
linearize v(ref) v(vofs)
let level = v(ref)[1,1024]
let span_a_v = (level[1023] - level[0]) * 1024 / 1023
let mid_a_mv = (level[512] - v(vofs)[513]) * 1000
print span_a_v mid_a_mv
set data_plot = $curplot
setplot new
let level = {$data_plot}.level
wrdata dac_a.txt level

* range B
alter VVOFS dc = $&centre_b
tran 40n 41u 0 20n
linearize v(ref) v(vofs)
let level = v(ref)[1,1024]
let span_b_v = (level[1023] - level[0]) * 1024 / 1023
let mid_b_mv = (level[512] - v(vofs)[513]) * 1000
print span_b_v mid_b_mv
set data_plot = $curplot
setplot new
let level = {$data_plot}.level
wrdata dac_b.txt level
rusage
.endc

.end
