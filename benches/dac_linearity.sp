dac_linearity -- DAC level at every code in both ranges
* ==============================================================================
* dac_linearity.sp -- DAC level at every code in both ranges
* ==============================================================================

.include $ROOT/benches/dac_harness.sp
.include $ROOT/benches/dac_codes.sp

.control
save v(ref) v(vofs)

* range A
tran $&slot_s $&stop_s 0 20n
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
tran $&slot_s $&stop_s 0 20n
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
