model_dac -- DAC level at every code in range A for the channel model
* ==============================================================================
* model_dac.sp -- DAC level at every code, range A
* ==============================================================================

.include $ROOT/benches/dac_harness.sp
.include $ROOT/benches/dac_codes.sp

.control
save v(ref)
tran $&slot_s $&stop_s 0 20n
linearize v(ref)
let level = v(ref)[1,1024]
set data_plot = $curplot
setplot new
let level = {$data_plot}.level
wrdata model_dac.txt level
.endc

.end
