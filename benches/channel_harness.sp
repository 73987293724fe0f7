* ==============================================================================
* channel_harness.sp -- supplies, bench current and controller around the channel
* ==============================================================================

* KLU is 26 % faster on these transients, and no noise analysis runs here
.options klu

* supplies
VVDD   vdd  0 {vdd}
VVCCD  vccd 0 {vccd}

* window centre
VVOFS  vofs_src 0 {vofs}
RVOFS  vofs_src vofs 50

* controller and timing generator
ASEARCH [ddout] [dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+        derror dfinished dlevel2 dlevel1 dlevel0 dstrobe dclk db4 db3 db2 db1 db0] search

* Bridges take their levels from vccd, with 100 ps edges, because the 1.0 V
* and 2.0 V defaults read a 1.62 V dout as unknown.
.model logic_out dac_bridge(out_low=0 out_high={vccd} t_rise=100p t_fall=100p)
.model logic_in  adc_bridge(in_low={vccd/3} in_high={2*vccd/3} rise_delay=10p fall_delay=10p)
.model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

ACODE  [dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+       db4 db3 db2 db1 db0]
+      [lt30 lt29 lt28 lt27 lt26 lt25 lt24 lt23 lt22 lt21 lt20 lt19 lt18 lt17 lt16 lt15 lt14 lt13 lt12 lt11 lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0
+       lb4 lb3 lb2 lb1 lb0] logic_out
ALEVEL [derror dfinished dlevel2 dlevel1 dlevel0] [error finished point_bit2 point_bit1 point_bit0] logic_out
ACLOCK [dstrobe dclk] [strobe_src clk_src] clock_out
ADOUT  [dout] [ddout] logic_in

* clocks through 50 ohm, code lines through a logic driver's 500 ohm
RSTROBE strobe_src strobe 50
RCLK    clk_src    clk    50
RDT0   lt0   t0   500
RDT1   lt1   t1   500
RDT2   lt2   t2   500
RDT3   lt3   t3   500
RDT4   lt4   t4   500
RDT5   lt5   t5   500
RDT6   lt6   t6   500
RDT7   lt7   t7   500
RDT8   lt8   t8   500
RDT9   lt9   t9   500
RDT10  lt10  t10  500
RDT11  lt11  t11  500
RDT12  lt12  t12  500
RDT13  lt13  t13  500
RDT14  lt14  t14  500
RDT15  lt15  t15  500
RDT16  lt16  t16  500
RDT17  lt17  t17  500
RDT18  lt18  t18  500
RDT19  lt19  t19  500
RDT20  lt20  t20  500
RDT21  lt21  t21  500
RDT22  lt22  t22  500
RDT23  lt23  t23  500
RDT24  lt24  t24  500
RDT25  lt25  t25  500
RDT26  lt26  t26  500
RDT27  lt27  t27  500
RDT28  lt28  t28  500
RDT29  lt29  t29  500
RDT30  lt30  t30  500
RDB0   lb0   b0   500
RDB1   lb1   b1   500
RDB2   lb2   b2   500
RDB3   lb3   b3   500
RDB4   lb4   b4   500
CDOUT  dout 0 5f

XCHAN  probe vofs ibias strobe clk
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+      b0 b1 b2 b3 b4
+      dout vdd vccd 0 geode_channel
