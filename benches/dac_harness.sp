* ==============================================================================
* dac_harness.sp -- supplies, bench current and load around the DAC
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.csparam centre_b = {vofs_b}

VVDD  vdd  0 {vdd}
VVCCD vccd 0 {vccd}

XBIAS  ibias ib_buf ib_comp ib_dac vdd 0 geode_bias

* the other two bias outputs held where their blocks hold them
VBUFPIN  ib_buf  0 {vdd-1.2}
VCOMPPIN ib_comp 0 {vdd-1.2}

* window centre through 50 ohm
VVOFS vofs_src 0 {vofs_a}
RVOFS vofs_src vofs 50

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
