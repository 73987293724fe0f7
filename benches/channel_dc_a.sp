channel_dc_a -- whole channel, five DC levels in range A
* ==============================================================================
* channel_dc_a.sp -- five DC levels across range A
* ==============================================================================

.include $ROOT/benches/bench_common.sp

.param vofs     = {vofs_a}
.param probe0   = 1.400
.param probe1   = 1.575
.param probe2   = 1.750
.param probe3   = 1.925
.param probe4   = 2.100

.include $ROOT/circuits/geode_channel.sp
.include $ROOT/benches/channel_harness.sp

.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/channel_dc.vvp"]

* probe level picked by the point number, through 50 ohm
BPROBE probe_src 0 V = (v(point_bit2) > {vccd/2}) ? {probe4}
+   : (v(point_bit1) > {vccd/2}) ? ((v(point_bit0) > {vccd/2}) ? {probe3} : {probe2})
+   : (v(point_bit0) > {vccd/2}) ? {probe1} : {probe0}
RPROBE probe_src probe 50

* levels and centre for the record
.csparam probe0 = {probe0}
.csparam probe1 = {probe1}
.csparam probe2 = {probe2}
.csparam probe3 = {probe3}
.csparam probe4 = {probe4}
.csparam centre = {vofs}

.control
save v(finished) v(error)
stop when v(finished) > 0.8

* five points of at most 64 decisions of 70 ns
tran 1n 23u 0 1n

if v(error)[length(v(error)) - 1] > 0.8
  echo "Error: unknown dout at sclk"
  quit 1
end
if v(finished)[length(v(finished)) - 1] < 0.8
  echo "Error: record did not finish"
  quit 2
end

setplot new
compose levels values $&probe0 $&probe1 $&probe2 $&probe3 $&probe4 $&centre
wrdata levels.txt levels
rusage
.endc

.end
