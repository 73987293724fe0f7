* ==============================================================================
* geode_channel.sp -- one sampling channel, probe to dout
* ==============================================================================

.subckt geode_channel probe vofs ibias strobe clk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4
+ dout vdd vccd vss

XBIAS  ibias ib_buf ib_comp ib_dac vdd vss geode_bias
XBUF   probe fe ib_buf vdd vss geode_buffer
XTH    fe held strobe vdd vss geode_th
XCOMP  held ref clk dout ib_comp vdd vccd vss geode_comp
XDAC   t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      b0 b1 b2 b3 b4
+      ref vofs ib_dac vdd vccd vss geode_dac

* estimated wire loads between blocks
CWFE    fe    vss 8f
CWHELD  held  vss 4f
CWREF   ref   vss 15f
CWDOUT  dout  vss 3f

.ends geode_channel
