channel_sine -- whole channel, 4 MHz sine in range A
* ==============================================================================
* channel_sine.sp -- equivalent-time capture of a 4 MHz bench sine
* ==============================================================================

.include $ROOT/benches/bench_common.sp

.param vofs     = {vofs_a}
.param centre   = 1.75
.param amplitude = 0.3
.param frequency = 4e6

.include $ROOT/circuits/geode_channel.sp
.include $ROOT/benches/channel_harness.sp

.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/channel_sine.vvp"]

* bench sine through 50 ohm
VPROBE probe_src 0 SIN({centre} {amplitude} {frequency})
RPROBE probe_src probe 50

.csparam supply = {vdd}

.control
save v(finished) v(error) i(VVDD)
stop when v(finished) > 0.8

* sixteen points of at most 64 decisions of 250 ns
tran 2n 260u 0 2n

if v(error)[length(v(error)) - 1] > 0.8
  echo "Error: unknown dout at sclk"
  quit 1
end
if v(finished)[length(v(finished)) - 1] < 0.8
  echo "Error: record did not finish"
  quit 2
end

* average supply power over the capture, after the controller's reset
meas tran supply_current avg i(VVDD) from=20n
let power_mw = -supply_current * supply * 1e3
echo "power_mw = $&power_mw"
rusage
.endc

.end
