model_channel -- whole channel at the range ends and midscale of range A
* ==============================================================================
* model_channel.sp -- transistor codes that the model is held against
* ==============================================================================

.include $ROOT/benches/bench_common.sp

* levels in order of code, with the ends as calibration points (mask 5)
.param vofs   = {vofs_a}
.param probe0 = 1.400
.param probe1 = 1.750
.param probe2 = 2.100

.include $ROOT/circuits/geode_channel.sp
.include $ROOT/benches/channel_harness.sp

.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/channel_agree.vvp"]

* probe level picked by the point number, through 50 ohm
BPROBE probe_src 0 V = (v(point_bit1) > {vccd/2}) ? {probe2}
+   : (v(point_bit0) > {vccd/2}) ? {probe1} : {probe0}
RPROBE probe_src probe 50

.control
save v(finished) v(error)
stop when v(finished) > 0.8

* three points of at most 64 decisions of 80 ns
tran 1n 16u 0 1n

if v(error)[length(v(error)) - 1] > 0.8
  echo "Error: unknown dout at sclk"
  quit 1
end
if v(finished)[length(v(finished)) - 1] < 0.8
  echo "Error: record did not finish"
  quit 2
end
rusage
.endc

.end
