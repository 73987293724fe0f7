model_memory -- comparator trip after a real high or low decision
* ==============================================================================
* model_memory.sp -- one trial comparison after a real earlier comparison
* ==============================================================================

* The first trigger's comparison is made with ref moved by lead, so that it
* decides firmly to one side. ref returns to ref_level through the DAC's
* resistor and capacitance, as after a code step, before the trial at the
* second trigger. model/model_bench.py brackets ref_level for each sign of
* lead.

.include $ROOT/benches/comp_harness.sp

.param held_level   = 2.176
.param level_first  = {held_level}
.param level_second = {held_level}
.param move         = 1
.param ref_level    = 2.176
.param lead         = 0

* ref moved by a current into the DAC's resistor, so that its source stays
* the harness's and ref settles back with the DAC's own time constant; the
* resistor's nominal 6.7 kOhm sets the current and the log gives ref itself
.param lead_end     = {2n + t_compare + 6n}
ILEAD 0 ref pwl(0 {lead/6.7k} {lead_end} {lead/6.7k} {lead_end + 0.1n} 0)

* The trip is bracketed to 10 uV, so the latch's regeneration is solved
* closely.
.options reltol=1e-5
.ic v(xcomp.decision)=0

.param clk_first  = {2n + t_compare + 0.05n}
.param clk_second = {clk_first + period}
.tran 20p {clk_second + 6.2n}

* earlier decision and ref at its comparison; trial held, ref and decision
.meas tran ref_first  find v(ref)  at={clk_first}
.meas tran dout_first find v(dout) at={clk_first + 6.05n}
.meas tran held_trial find v(held) at={clk_second}
.meas tran ref_trial  find v(ref)  at={clk_second}
.meas tran dout_trial find v(dout) at={clk_second + 6.05n}

.end
