=====================================
geode-probe design review findings
=====================================

1. Findings
===========

The findings below come from the design review of the channel's plan, from
a second set of cases raised against the plan and the specification (R rows),
from the review of the plan's revision after the first cut (V rows), from
the first cut's own figures at every corner (F rows) and from the review of
the drawn core and of the range B revision (D rows, numbered as in that
review). The table keeps every finding with its severity, the fix taken and
the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A PMOS-input StrongARM rests with both outputs low, and a NAND latch
       forces its outputs high on (0,0), so dout took the reset value at clk
       fall and every search walked to code 0.
     - serious
     - NOR SR latch, which holds on (0,0).
     - ``comp_decision`` prints ``dout_held_fails`` for both signs at every
       corner. ``channel_dc_a`` prints ``code_lo`` and ``code_hi`` apart.
   * - S2
     - The T/H dummy was driven in phase with the switch, adding its charge
       (pedestal of -140 to -220 mV). Even in anti-phase a half-size dummy
       cancels only an even charge split.
     - serious
     - Dummy driven in anti-phase from the buffered strobe with aligned edges.
       vofs set from the held centre measured at tt.
     - ``frontend_step`` prints the pedestal at both ends of each range at
       every corner. ``channel_dc_a`` and ``channel_dc_b`` print ``code_lo``,
       ``code_hi`` and both clip flags at every corner.
   * - S3
     - A same-sign 1 mV sequence gives no dout edge, and the pedestal and
       offset move the true overdrive by several mV.
     - serious
     - Trip point found by bisection at each common mode, then trip + 1 mV
       after a -100 mV decision and trip - 1 mV after a +100 mV one.
     - ``comp_decision`` ``t_dec_ns`` from both edges at 0.3, 1.2 and 2.5 V.
       A missing edge prints no figure, so the run fails.
   * - S4
     - The search timeout counted comparisons, N_comp could be even, a
       carried-over direction cost up to 61 comparisons, and a first rung of 4
       left the first DC level far off.
     - serious
     - Timeout of 64 decisions, odd N_comp with majority, direction cleared at
       each point, first point of a record on rung 64.
     - ``logic`` bench (``tb/geode_logic_tb.sv``): a point that does not move,
       with its exact decision count, and the move 0 to 1022 at N_comp 1, 3, 9
       and 63 without timeout. The ``model`` bench prints the timeouts of its
       sine record (stretch row ``model_timeouts``).
   * - S5
     - The span followed res_high_po and the followers' shift drifted about
       +-60 mV at L = 0.5 um, against a 55 mV margin at ff_hot.
     - serious
     - ibias made as 1.2 V across a kit res_high_po, so the span is 0.9 V at
       every corner. Both followers at L of 1 um or more.
     - ``channel_dc_a`` and ``channel_dc_b`` clip flags at ss_cold and ff_hot.
       ``frontend_ac`` prints the shift at every DC point at -40 and 85 C.
       ``dac_window`` prints the span, the midscale offset and both window
       edges of each range at every corner.
   * - S6
     - The followers' mirror gate lines take a kick through Cgd on a 300 mV
       step and leave about 4.4 mV at the 2 ns hold.
     - serious
     - Gate lines decoupled to their rails, and both follower currents
       cascoded (see the design notes).
     - ``frontend_step`` ``err_mv``, up and down in both ranges, at every
       corner at -40 and 85 C.
   * - S7
     - The model's noise left out the buffer and the DAC, and a ``.noise``
       through the closed switch reads low or nan.
     - serious
     - Every term carried, buffer noise with the switch open carried to held
       by the tracking transfer, DAC noise at ref at midscale. The sink's gate
       line is not filtered (see the design notes), so the DAC term is the
       largest, about 0.4 mV.
     - ``model`` bench prints each term at every corner, and fails on a
       negative or non-finite noise.
   * - M1
     - Bridge thresholds at their defaults read a 1.62 V dout as unknown, and
       a 1.0 V high cannot flip a thick-oxide level shifter.
     - major
     - Bridge levels from ``{vccd}`` with 100 ps edges. An unknown dout at
       sclk ends the run with an error.
     - ``channel_dc_a`` at ss_cold, where the co-simulation wrapper stops the
       record and the deck exits non-zero on an unknown dout.
   * - M2
     - Fifteen whole-channel runs of 15 minutes would fill a 30-minute CI.
     - major
     - Records sized from the measured CPU seconds a trigger. The sine
       record has eight points a period, which move up to 260 codes apart, so
       its later points start on rung 64 rather than 16.
     - ``channel_sine`` and the DC benches print ``cpu_s_per_trigger``.
   * - m1
     - An offset taken at a range end mixes in the span's corner error.
     - minor
     - Offset reported at the midscale level.
     - ``offset_mv`` of the DC benches, and a measurement test with a known
       offset and a 12% span error.
   * - m2
     - A circuit fault in a drawn block moves no figure once it is extracted.
     - minor
     - Circuit faults go in the DAC or the bias.
     - Four ``[[fault]]`` entries: the DAC's 16-unit source at the 8-unit
       width (``dnl_a``), the bias block's DAC mirror at half length
       (``sndr``), the T/H dummy's gate wire over the switch (LVS of
       ``geode_th``), a point restarting from code 512 (``logic_bench``).
   * - m3
     - A comparator offset of 3 mV does not fit a 30 fF input.
     - minor
     - 10 mV at 3 sigma in the window budget.
     - ``comp_offset`` prints the offset over 20 mismatch samples at tt
       (stretch row ``comp_offset``).
   * - m4
     - The T/H switch's Ron is highest at 85 C.
     - minor
     - Switch sized at ss, 4.5 V and both temperatures.
     - ``frontend_ac`` at -40 and 85 C at every corner.
   * - R1
     - A 300 mV drop just before the strobe leaves the preamplifier short of
       settling when clk rises 2 ns later, which shifts the trip point and no
       row sees it.
     - serious
     - The bench case below. The circuit does not meet it yet.
     - Project row ``preamp_recovery``: ``comp_decision`` steps the tracked
       input 300 mV up and down before the strobe and prints
       ``trip_shift_mv`` (at most 0.2 mV) at every corner.
   * - R2
     - The step bench took its final value at 40 ns, which hides a slow
       bias-line tail in both samples.
     - major
     - The final value comes from a separate run with the probe at its end
       level since the operating point, with the same strobe.
     - ``frontend_step`` ``err_mv``.
   * - R3
     - Calibration accepted an end point whose search timed out, so with a
       start rung of 4 the high end stopped at code 380.
     - serious
     - Every calibration point starts on rung 64 whatever the register holds,
       and calibration refuses an end with its timeout or clip flag.
     - ``tb/geode_logic_tb.sv`` calibration points with the rung register at
       4. Measurement tests refusing a clipped and a timed-out end.
   * - R4
     - A search that only overshoots to 1023 could set the clip flag and have
       a valid calibration refused.
     - major
     - The clip flag is set only when the decision at code 0 or 1023 still
       points outward, and the point ends there.
     - ``tb/geode_logic_tb.sv`` level at code 973 from 512 on rung 64, with
       clip clear, and levels above and below the window with clip set.
   * - V1
     - A cascoded NMOS follower sink cannot keep 100 mV to spare at fe of 0.28 to 0.4 V, and raising the shift lifts range A past the switch's and the preamplifier's headroom.
     - serious
     - A single wide sink was built and measured. It stays saturated but couples a 300 mV step into its filtered gate line (3.7 mV step error), so the cascode was kept and the follower's drain lowered instead (see the design notes).
     - ``frontend_linearity`` and ``frontend_ac`` at every corner and both temperatures, ``channel_dc_b``. ``frontend_linearity`` still misses in range B, listed in ``signoff/pending``.
   * - V2
     - The sink's gate-line filter cannot both hold the DAC noise term and settle with ref.
     - major
     - The wide sink cascode's gate line holds 3.6 pF, the cells' cascode gate line has a short resistor, and only the source and sink gate lines are filtered.
     - ``dac_settle`` at every corner, still missed (1.7 to 2.9 LSB against 0.25), listed in ``signoff/pending``.
   * - V3
     - A narrow sink cascode starves at the window's bottom (ref near 0.2 V).
     - serious
     - The sink cascode stays wide (8 x 50/1) with a stiff gate line.
     - ``dac_linearity`` range B, ``dac_settle``, ``channel_dc_b``.
   * - V4
     - Readers that refuse negative values refuse range B, whose low calibration level is -0.10 V.
     - major
     - A negative value is refused only where a count, a code or a time must stand.
     - Measurement tests with a negative level and offset that pass and a negative decision count that is refused.
   * - V5
     - A trip curve at tt alone cannot feed the model at other corners, and three levels show no bow.
     - minor
     - ``comp_offset`` takes the trip at the ends and 1/4, 1/2 and 3/4 of each range at every corner, with 20 mismatch samples at tt.
     - Project rows ``comp_bow`` (every corner) and ``comp_bow_mismatch`` (20 samples), and the stretch row ``comp_offset``.
   * - V6
     - The transistor sine record is capped by CPU time near 16 points.
     - minor
     - The record holds 16 points, sized from its CPU seconds a trigger.
     - ``channel_sine`` prints ``cpu_s_per_trigger``.
   * - F1
     - dc_b reached 11 codes at ff_hot. The pedestal bowed range B by up to 9 codes and the buffer's DC transfer by 2.6, both from the sink cascode leaving saturation.
     - serious
     - Follower drain 1.2 V below vdd (impact ionization), wider PMOS follower. The pedestal's bow at the bottom of range B is not fixed.
     - ``frontend_linearity`` and ``dc_b``, both listed in ``signoff/pending``.
   * - F2
     - dc_a reached 4.5 codes at ss_cold from ref's history after large code steps.
     - serious
     - Wider decoupling of the sink cascode's gate, short resistor on the cells' cascode line, trigger period of 80 ns.
     - ``dac_settle`` and ``channel_dc_a``.
   * - F3
     - The trip shift after a held step is nine times larger with the DAC's output capacitance on ref.
     - serious
     - ``comp_decision`` drives ref through the DAC's load resistor and a 400 fF MIM. The comparison waits t_compare = 25 ns, which every bench and the co-simulation wrapper take from one line.
     - ``preamp_recovery`` at every corner and both temperatures, still missed with the drawn comparator, listed in ``signoff/pending``.
   * - F4
     - The DAC's diode cascode had its well on vdd while each cell cascode's well is on its source, so bias_cascode sat 0.4 V low at ss_cold.
     - major
     - The diode cascode's well is on its source.
     - ``dac_window`` window edges at every corner, ``dac_linearity``.
   * - F5
     - The pedestal spread over range B and corners is 43 mV against 20 mV in the window budget.
     - major
     - Not fixed. vofs is re-set from the held range ends at tt.
     - ``frontend_linearity`` prints the pedestal range, ``channel_dc_a`` and ``channel_dc_b`` clip flags.
   * - F6
     - Thin margins before drawing: bw_b 527 MHz, step error 0.90 mV, DNL 0.97 LSB, power 5.31 mW.
     - major
     - Drawn blocks are simulated extracted in every row that holds them. The step error fell to 0.31 mV with the follower drain drop.
     - ``frontend_ac``, ``frontend_step``, ``dac_linearity`` and ``channel_sine`` in every CI run. bw_b is missed extracted and listed.
   * - F7
     - The buffer's comment gave its gate-line corner as 800 Hz. 46 kOhm with 4 pF is near 0.9 MHz.
     - minor
     - Comment corrected.
     - Read in ``circuits/geode_buffer.sp``.
   * - D8
     - The CI budget had no slack. 240 CPU minutes is both 8 x 30 and 2 x 120, while the build, the drawing and the characterisation run in series, and a full run took 67 to 74 minutes on 8 cores.
     - minor
     - CI is budgeted at 30 minutes on 8 cores and 180 CPU minutes. DC records visit their levels in order of code, the comparator benches find their trips in fewer transients, the model and its agreement with the transistors are two benches, and each fault is aimed at the shortest bench that shows it. The DAC's linearity bench stays a transient, because a DC sweep of its codes did not converge without gmin stepping, and the budget is still missed.
     - The closing line of ``.ci/run``, which prints its wall time and its children's CPU minutes. The miss stands in ``signoff/pending``.
   * - D9
     - ``frontend_ac`` left out the channel's wire loads and drove ref from a source, so bw_a read 505 MHz where the channel gives 497 MHz.
     - major
     - The bench instances ``geode_channel`` with the DAC at the balancing code. The sink carries 370 uA.
     - bw_a at every corner and both temperatures.
   * - D10
     - ``frontend_step`` read held 1.9 ns into the hold, missing a 2.1 mV drift before the comparison.
     - serious
     - Held read at the comparison in the channel. The tail's gate line has 340 fF.
     - ``frontend_step``, eight steps, every corner.
   * - D11
     - A step rising from the bottom of range B kicked the sink's gate line by 1 mV, so held read 1.07 mV short.
     - serious
     - The sink's gate line carries 20 pF.
     - ``frontend_step``, every corner.
   * - D12
     - The NOR latch's load on the StrongARM outputs followed its decision, so the next trip moved about 1 mV.
     - serious
     - Two equal inverters a side before the NOR latch. The model carries the memory.
     - ``model`` bench, trip_memory and sndr.
