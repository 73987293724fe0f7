=========================
geode-probe design notes
=========================

1. Design failures
==================

Each failure met while building the first cut is kept here with its cause and
the fix taken. Figures come from ``signoff sim`` runs of the named bench on the
schematic.

1.1 Buffer and track-and-hold
-----------------------------

**Bias-line tail on plain mirrors.** With plain mirrors and 4 pF on each gate
line, ``frontend_step`` left 3.6 to 4.8 mV at 2 ns. The kicked charge stays on
a line whose RC is near 200 ns, and fe moves about 1.35 mV for each mV on the
sink's gate line. Both follower currents were cascoded and the sink's gate
line was given about 10 pF.

**Sink cascode in triode at the bottom of range B.** With fe at 0.29 to
0.35 V the sink cascode left saturation, fe dragged the sink's drain node (a
1.2 mV tail) and bandwidth fell to 450 MHz. The net shift was raised to about
0.47 V at tt, and the cascode was made short and wide (80/0.5) with its bias
diode at L = 0.8 um.

**Mirror ratio that moved with the corner.** A single 4.4 um diode finger
mirrored into 18.75 um fingers at L = 0.5 um gave 313 uA at tt and 517 uA at
ss and 85 C. Every mirror is now built from identical unit fingers (5 um PMOS,
10 um NMOS, L = 1 um).

**Follower poles below 1 GHz.** At 200 and 300 uA the followers' poles were
0.6 to 0.8 GHz, because the NMOS follower's Cgs is bootstrapped only below its
own pole and loads the PMOS follower. The currents were raised to 420 uA
(PMOS) and 340 uA (NMOS), which puts the buffer at 3.8 mW at tt, above its
2.5 mW allocation but inside the channel's 6 mW.

**Dummy edge ahead of the switch.** The anti-phase dummy edge came 75 ps early
and gave pedestals of -45 to -125 mV. A narrow pass gate delays the dummy's
drive by about 40 ps, which leaves -30 to +14 mV over level and corner.

**PMOS cascode in triode at the top of range A.** At probe 2.1 V, ss, 85 C and
4.5 V, bw_a was 474 MHz. The cascode's bias diode L was cut from 2 to 1.5 um
and the PMOS follower widened to 72 um to lower its Vsg.

1.2 Comparator
--------------

**StrongARM kickback on held.** The clk edge lifted the preamplifier's outputs
by about 0.5 V, which moved held 47 mV through the pair's gate-drain
capacitance. Grounded-gate PMOS cascodes in their own wells at the pair's
drains cut this to about 6 mV.

**A held step kicks ref through the pair.** A 300 mV step on held moves the
pair's common source and kicks ref, whose source is the 9 kOhm load, by about
100 mV. Cascodes and a smaller pair (32 um instead of 40 um) reduced the trip
shift, and the rest stands as the unmet ``preamp_recovery`` row.

**Metastable operating point of the NOR latch.** Without a nodeset the DC
solution put both NOR gates at mid-level with about 430 uA flowing. The bench
starts the latch from a defined state.

**Control vectors lost between analyses.** Each transient opens a new plot,
so vectors made after the first one were lost, and a node named like a vector
hid it. Every vector of ``comp_decision`` is made before the first analysis,
under names that are not node names.

1.3 DAC
-------

**Narrow unit sources.** With every source at L = 8 um and a width of 0.5 um
for each unit, the 1-unit cell gave 1.48 units and the 2-unit cell 2.75
units, because a narrow PMOS carries more current for its width. A first fix
built every cell from 4/8 um fingers of 8 units, with the 4, 2 and 1-unit
cells as stacks of two, four and eight fingers in series, but a stack gave
only 0.955, 0.90 and 0.876 of its weight.

**Source count and CPU time.** Four parallel fingers in each unary cell put
527 MOSFET instances in the channel, and a trigger of the sine record took
7.6 CPU seconds. Each unary source is now one 16/8 um device, which leaves
434 instances and 5.1 CPU seconds a trigger. The 16 and 8-unit
cells are single 8 um and 4 um devices at L = 8 um, the 4-unit cell one
device at L = 16 um, and the 2 and 1-unit cells stacks of two and four of
them. Their widths (7.94, 3.78, 3.82, 4.12 and 4.35 um) were set in DC sweeps
at tt without mismatch, the last of which gave 16.0, 8.04, 4.02, 2.01 and
1.01 units before a final trim of 0.2 to 0.5 %. The cascodes keep a quarter
of W/L for each unit at 4 um or wider, so the source Vsd is the same in
every cell.

**Slow tail from the sink's gate filter.** With the sink mirrored 1:8 from a
7 uA diode through a 40 kOhm filter, every ref step kicked the sink gate
through the sink's Cgd, and the line took over 100 ns to recover. Counting
one code every 40 ns, ref sat 0.35 to 0.4 mV (0.4 LSB) below its DC level.
The diode now takes 256 units, the mirror is 1:2 and the gate line has no
series resistor, which brings the transient levels to within 0.04 mV of the
DC sweep.

**Sink in triode at the bottom of range B.** The plain half-scale sink, at
W/L of 50 and ref = 0.3 V, had a gds seven times its value at midscale, so
its current rose by about 1 uA over range B and bowed the transfer by
4.5 LSB in the nominal run of ``dac_linearity``. The sink and its diode now
run in weak inversion under NMOS cascodes whose gate sits one Vgs above
0.15 V, made from 64 units across a poly resistor, and the diode side is
cascoded alike so that the mirror keeps its ratio at every corner.

**Junction current in the steering switches.** With every well of a cell on
vdd, the switch into ref drew about 0.38 uA (10 % of a unary cell) from its
drain junction at ff_hot in range B, where its drain sits 4.2 V below the
well, and the span of range B rose to 0.99 V. The cascode and both switches
now sit in a well on the cascode's source. A well on the steered node was
tried first, but in a cell steered to the dump ref forward-biases the
drain junction of the switch into ref and moved midscale by 8 mV at tt.

**Impact ionization in the sink feed.** The PMOS cascode that feeds the sink
diode drops about 2.2 V at ss_cold, and a standalone run of the device at
-40 C gave 1.27 uA of drain current beyond its source current at that drop
(5 %). The sink is then too large and midscale sits 19 mV low at ss_cold in
``dac_window``. This is not fixed yet. It costs part of the 45 mV left in
the window budget.

**Cell wire loads on a floating node.** The cell subcircuit had no vss pin,
so its wire capacitors hung on a local node and the operating point was
singular. The cell now takes vss.

**DC sweep of the codes.** A DC sweep over all codes needed gmin stepping at
nearly every code that flips a level shifter, about 0.5 s a code. The
linearity bench counts through the codes in a transient instead, one code
every 40 ns, and reads each level at the end of its slot. One mismatch
sample of both ranges takes about 10 CPU minutes.

1.4 Controller and co-simulation
--------------------------------

**Time steps and the Icarus shim.** Whole-channel decks first ran with a
100 ps time step, which capped every step at 100 ps and cost about 1.3 ms of
CPU for each nanosecond simulated. A 10 ns cap made the analog solver reject
steps after the Verilog side had moved on, and the shim printed "time
reversal" errors, which void a run. The decks now cap the step at 1 ns (2 ns
in the sine capture, whose trigger is 250 ns long).

**Co-simulation stalled on the thermometer lines.** With all 43 lines of the
controller on one output vector, ngspice stopped advancing as soon as a line
above the eleventh changed. The Icarus shim of ``d_cosim`` keeps a port's
value in one 32-bit word and shifts a mask by the port's width, so a port
wider than 32 bits never clears its changed bits. The wrapper now has one
input vector and two output vectors: the 31 thermometer lines, and the binary
lines with the strobe, clock and record state. Ports stay in declaration
order, since Icarus, unlike Verilator's ``vlnggen``, does not reorder them.

**Later points on rung 16 in the DC record.** With the rung register at 16,
the move from the top calibration point to the quarter level took 43
decisions. The DC benches run the register at 64.

**Sine record size.** With the transistor DAC in the channel, a trigger
costs about 4.6 CPU seconds in the DC records and 5.1 in the sine record at
tt, whose triggers are 250 ns long (``signoff sim`` runs of
``channel_dc_a``, ``channel_dc_b`` and ``channel_sine``). The sine record
was cut to eight points a period, 80 decisions and 6.8 CPU minutes. Its
points move up to 260 codes apart, so later points start on rung 64, and
rung 16 is kept for records whose points move little.

2. Corners and extraction
=========================

The failures below were met while closing the rows at every corner and with
the buffer, track-and-hold and comparator drawn. Figures come from
``signoff sim`` runs of the named bench on 2026-12-20, at the corner named.

2.1 Buffer
----------

**Impact ionization in the NMOS follower.** With its drain on vdd, the
follower has 5 V across it at the bottom of range B at ff_hot, and the
impact-ionization current that it pulls into its p-well on fe bent fe
against pfollow by -1.4 codes at 1/2 of range B (a DC sweep of the buffer
alone). A drain at a fixed 3.5 V brought this to -0.4 codes. The drain now
sits 1.2 V below vdd, across a res_high_po of the bench current's kind with
1 pF to vdd, so the drop holds at every corner.

**Sink without a cascode.** One wide sink (340/1) with no cascode stays
saturated at the bottom of range B, but its 100 fF of Cgd then lies between
fe and its filtered gate line. A 300 mV step left 3.4 mV at fe 40 ns later
and ``frontend_step`` gave 3.7 mV at ss_cold against the 1 mV row. The sink
keeps its cascode, although the cascode nears the edge of saturation at the
bottom of range B (Vds 0.16 V against a Vdsat of 0.17 V at ss and 85 C).
A wider sink and cascode (680/1 and 240/0.5) kept both saturated but lost
15 % of bandwidth and made ``frontend_linearity`` worse (15.3 codes at
ff_hot).

**Bandwidth after drawing.** With the buffer extracted, ``frontend_ac`` fell
from 551 to 453 MHz at ss_cold and 85 C. A deck with the extracted loads
showed the PMOS follower's own pole near 700 MHz, from its gm of 1.2 mS (at
0.54 V of overdrive) against about 100 fF on pfollow. The follower was
widened to 108 um and its current raised to 500 uA, which gave bw_a of
505 MHz extracted at ss_cold and 85 C. At the bottom of range B the NMOS
follower's pole, loaded by the hold capacitor through the switch's lowest
Ron, still holds bw_b near 443 MHz. A wider follower (200 um) or a lower
overdrive of the PMOS follower (90 um) each moved bw_b by less than 20 MHz in
the same deck, and removing the drain's decoupling capacitor lowered it.

**Bandwidth under the channel's loads.** ``frontend_ac`` first loaded held
with the comparator alone and drove ref from a source 0.45 V above the
probe. With the channel as instanced (8 fF on fe, 4 fF on held, 15 fF on
ref, the DAC at the code that balances held) bw_a fell from 505.4 to
496.9 MHz at the top of range A at ss_cold and 85 C. At that point the
probe-to-pfollow pole was 761 MHz, pfollow to fe 690 MHz and fe to held
2.57 GHz, and the NMOS follower ran at 312 uA with a gm/Id near 8.6. The
sink was raised from 34 to 37 units (370 uA), which gives 507.2 MHz in the
same deck (``signoff sim`` on 2026-12-21), moves the shift down by about
10 mV and raises the power at tt from 5.71 to 5.86 mW (``channel_sine``).
vofs was re-set to the new midpoints of the held range ends at tt, 2.176 V
for range A and 0.727 V for range B (``frontend_linearity`` at 27 C).
In the same runs the listed misses moved as follows: bw_b from 438.5 to
441.2 MHz, ``frontend_linearity`` from 13.3 to 14.0 codes and dc_b from 13.5
to 14 codes (both at ff_hot), and the buffer alone into 150 fF from 574 to
572.2 MHz. step_settle, on the step bench of that time, went from 0.47 to
0.68 mV. Deleting
either well's extracted capacitance (42 fF of the PMOS follower's n-well on
pfollow, 43 fF of the p-well over deep n-well on fe) gave 529 and 517 MHz
in a copy of the extracted netlist, but neither well can shrink without a
new floorplan of the followers. ``frontend_ac`` sets the balancing code
from a straight line through the DAC's levels at codes 0 and 1023, which
leaves ref within 2 mV of held. Its 40 points a decade agree with 200 a
decade within 0.02 MHz, and reltol 1e-5 gave the same figures as the
default. The deck takes about 75 CPU seconds a run in place of 10, because
each operating point of the whole channel needs gmin stepping.

**Sink gate line kicked at the bottom of range B.** A 300 mV step rising from
the bottom of range B takes the sink cascode out of triode and lifts nmid by
30 mV. The sink sits only 40 mV above its Vdsat there, so its gate charge
follows its drain (about 330 fF in effect), and with 10 pF on ngate the line
rose by 1.0 mV (tt, 85 C) and recovered through its 46 kOhm filter over
microseconds. fe follows ngate at about 1.35 mV per mV, so it stayed 1.0 to
1.95 mV below its final value from 3 to 10 ns after the edge, and
``frontend_step`` gave 1.07 mV at ss_cold and 85 C for this step. In a
single-step copy of the deck at tt and 85 C, fe was 1.35 mV short at the
strobe on the schematic buffer, 0.06 mV with ngate held by 1 nF and 1.05 mV
with the cascode's gate line held instead. A sink of 185/0.5 cut the kick on
ngate to 0.33 mV but left fe 1.0 mV short, through the cascode's gate line
and the sink's higher gds, and lowered the gain at the bottom of range B
from 0.966 to 0.957. A sink of 740/1 with a 160/0.5 or 240/1 cascode and a
retuned cascode diode moved nmid by 6 to 18 mV instead of 30 mV, but the
larger cascode kicked its own gate line by 4.6 to 13.5 mV and fe was 1.66 to
1.78 mV short. The sink's gate
line now carries about 20 pF, in an array of 6 by 3 units, which gives
0.61 mV or less for this step at every corner (``signoff sim`` of
``frontend_step`` on 2026-12-21). The same run gives 0.81 mV for range A's
rising step at the top at ff_hot and -40 C (0.67 mV before), since a smaller
kick from the sink's line now offsets less of the comparator's drift during
the hold. Doubling the cascode's gate capacitor as well gained only 0.04 mV,
so it stays at 4 pF. The buffer alone into 150 fF (``geode_buffer_ac``) now
reads 567.8 MHz at ff_hot against 572.2 MHz, because
its reference gain at 1 MHz sits above the line's corner and the line's
smaller droop raises it by 0.4 %. bw_a and bw_b in the channel moved by less
than 0.3 MHz. In the .ci/run of commit ed3c4b4, against that of 443b9f6,
``frontend_linearity`` gave 14.1 codes (14.0), dc_b 14 codes at ff_hot (14)
and 7.5 at tt (7), the sine capture 52.0 dB (49.4) with a largest fit
distance of 1.19 codes (1.80), and dc_a 1.5 codes (2.5).

2.2 Track-and-hold
------------------

**Pedestal across range B.** ``frontend_linearity`` gives 4 to 10 codes of
end-point-fit bow in range B at every corner (10.1 codes at ff_hot and 85 C
extracted), against 1 code. Most of it is a pedestal that rises by 7 to
14 mV at the bottom of range B. With fe driven from 50 ohm the track-and-hold
alone bows range B by 2.2 codes at ff_hot, so both the dummy's charge split
and the buffer's output impedance at the hold edge take part. Tried, each in
a run at ff_hot: a dummy driven one inversion later than the switch (the
pedestal rose to 190 mV at the bottom, 21 codes), switch and dummy bodies
tied to their own sources (19.6 codes), and the sink changes above. The
drawn block also showed that the pedestal moves by about 4.5 mV for each fF
on the dummy's delayed drive (pass_out), so the cancellation rests on edge
timing that the layout shifts.

2.3 Comparator
--------------

**Trip shift after a held step.** With ref driven through the DAC's load
resistor and 400 fF, the preamplifier's common source kicks ref by about
18 mV on a 300 mV held step, and ref recovers with a time constant near
4.5 ns at ss_cold. At a comparison 15 ns after the strobe 0.64 mV remained,
and the 40 kOhm filter on the tail's gate line added a slower part (1.9 mV
trip shift at ss_cold). The filter resistor is now short and the comparison
waits 25 ns, where ref is within 0.15 mV on the schematic. The trip shift
is still 0.4 to 1.8 mV at ss_cold with the drawn comparator.

**The trip-shift figure depends on the time step.** At ss_cold and 85 C,
on the schematic comparator, the same deck gave 0.03 mV for a -0.3 V step
at a common mode of 1.2 V with a 20 ps step cap and 2.23 mV with a 5 ps
cap, while the nodes of the preamplifier and ref, read at the comparison,
differ from the static case by no more than their 0.07 mV of residue.

**Floating StrongARM tail.** While clk is low the latch's tail node is cut
off from vdd and from the reset nodes, so its voltage came from the
operating point of each run, and in a channel it would come from the
previous comparisons. Trips of the same comparator differed by about 1 mV
from run to run, in ``comp_offset`` mismatch samples as well as in the
stepped runs of ``comp_decision``. A w = 1 um NMOS now pulls the tail to vss
while clk is low. With the drawn comparator the trip shift fell to 0.06 to
0.15 mV at tt, ff_hot and ss_cold at -40 C, and the decision time rose by
less than 0.1 ns. At ss_cold and 85 C a -0.3 V step still moves the trip by
1.5 to 1.6 mV, which stays listed.

**Held pulled during the hold.** A 300 mV probe step moves the
preamplifier's common source by up to about 270 mV while the T/H tracks. That
kicks ref by 10 to 16 mV through the ref device and bias_gate by about 4.6 mV
through the tail's Cgd. Both recover after the strobe, ref with a time
constant near 3.5 ns and the tail's gate line near 18 ns, and pre_tail
follows them. About a quarter of pre_tail's move reaches held through the
held device's gate capacitance. ``frontend_step``, with the channel's loads
and held read at the comparison, gave 1.19 to 2.09 mV at the six corner runs.
The step bench that passed read held 1.9 ns into the hold with ref from a
source. On the schematic comparator in the extracted channel (tt, 85 C,
range A 1.4 to 1.7 V), held moved -1.06 mV, -1.91 mV with bias_gate held by
1 nF and +0.83 mV with ref held by 50 pF, so ref's recovery was the larger
pull and the tail's recovery cancelled part of it. Removing the gate line's
resistor changed nothing (-1.00 mV). A smaller input pair (20/0.8 or 24/0.6
in place of 32/0.8) met the row on the schematic comparator, but drawn, the 1 mV
decision of ``comp_alone`` failed at ff_hot and the trip shift rose to 0.26
to 0.84 mV at tt and ff_hot. The comparator's memory, about 1.0 mV at ff_hot
and a common mode of 0.3 V, leaves those rows a margin of a few tens of uV.
The gate line's capacitor is now 13 by 13 um (about 340 fF, from 800 fF), so
the tail current recovers at about ref's pace and its pull cancels ref's.
With 290 fF the cancellation ran over at ff_hot and the 1 mV decision of
``comp_alone`` failed again. At 340 fF held is within 0.67 mV of its settled
value in range A and at the top of range B at every corner and temperature
(signoff sim of ``frontend_step``). The rising step from the bottom of range
B gave up to 1.07 mV through the buffer's sink gate line (2.1).

**Trip moved with the previous decision.** The trip in held was 1.12 mV
higher after a high decision than after a low one at tt, 1.46 mV higher at
ss_cold and 0.80 mV lower at ff_hot, about one code carried into the next
comparison. With that memory the model's SNDR was 49.65, 48.64 and
49.86 dB. The NOR gate's input NMOS has its drain at the decision that the
latch holds, so it turns on in saturation on one side and with its drain
at vss on the other, and the two StrongARM outputs saw different gate
charge as they rose. At the same ref their difference 0.3 ns after clk lay
4.5 mV apart after a high and after a low decision (tt, 27 C), and the
schematic comparator showed the same shift. Two equal inverters a side now
sit between the StrongARM outputs and the NOR latch (2/1 um, then 4/2 um),
so each output sees the same load after either decision and the NOR
latch's inputs still rest low at reset. The memory is now within 3 uV of
zero at the three corners, and the model's SNDR is 51.04, 51.69 and
50.96 dB at tt, ss_cold and ff_hot. The memory is measured by the model bench, which brackets the
trip to 10 uV after a real comparison 16 codes to either side. Held moves
by up to 0.12 mV between such runs at ss_cold, so each trip is taken as
held less ref in its own run. The first inverters load the outputs less
than the NOR gates did. The block's decision at 1 mV past the trip, which
follows a decision of the other sign, fell from 2.23 to 1.60 ns at ff_hot,
and the channel's decision rose from 2.02 to 2.06 ns at ss_cold and 85 C
with the two gate delays. ``preamp_recovery`` at ss_cold and 85 C fell from
1.54 to 0.19 mV, so most of that shift also came through the NOR latch's
state. At ff_hot and -40 C it rose from 0.06 to 0.211 mV with the bench's
20 ps step cap, and the same deck run by hand gave 0.084 mV at 10 ps and
0.045 mV at 5 ps. The fixed-seed mismatch run draws other values once the comparator
has eight more devices (sample 13's offset moved from -3.8 to 21.1 mV at
the bottom of range B), and ``comp_bow_mismatch`` now misses in three
samples, up to 0.44 code, each among the largest offsets. Figures before
the change come from ``signoff sim`` of the model bench and the ``.ci/run``
of ca2944c, those after it from the ``.ci/run`` of a33b612, and those of
the schematic comparator from hand runs of the model bench's memory deck.

2.4 DAC
-------

**Cascode diode's body.** The diode cascode that sets the cells' cascode
gate had its well on vdd while every cell cascode has its well on its
source, so bias_cascode sat at 1.41 V at ss_cold and the cells' cascodes
left saturation above ref of about 2.5 V. The diode cascode's well is now on
its source.

**DNL after the bias changes.** The first CI run after the cascode-line
changes gave dnl_a of 1.12 LSB in mismatch sample 4 (0.97 LSB before), so
the row was lost. The unary sources, the 16 and 8-unit sources and every
mirror device of the same unit went from 16/8 to 32/16 um (four times the
area), the binary widths were retrimmed in DC runs at tt to within 0.1 %,
and the 20 samples then gave dnl_a of 0.67 LSB, dnl_b of 0.44 LSB and
inl_b of 1.57 LSB.

**Settling of ref after large steps.** ``dac_settle`` first gave 10 to
17 LSB at ss_cold, 49 ns after a step from code 0 to 1023 or back. The wide
sink cascode's gate line held 200 fF and took the cascode's Cgd kick. With
3.6 pF on that line the error fell to 3.0 LSB, and with a short resistor on
the cells' cascode gate line to 1.5 LSB at ss_cold, 1.7 at tt and 2.5 at
ff_hot. Larger capacitors on the source gate line, a short resistor on it,
and a lower sink cascode gate each made it worse. Runs at ss_cold with one
bias line at a time replaced by an ideal copy of its diode, as a diagnosis
only, gave 1.25 LSB with an ideal sink gate and 2.2 LSB with an ideal sink
cascode gate, so several lines each leave about 1 LSB and no single line
closes the row. It is still missed.

3. Crossed corners
==================

The block benches were run once at crossed corners, outside CI, with ``make
crossed`` (``signoff run signoff/crossed/crossed_corners.toml`` on
2026-12-22 at commit a33b612, drawn blocks extracted, 452 s for the benches
on 8 cores). The locked corners of ``signoff/geode.limits.toml`` are
unchanged. The table below lists every figure of that run.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss, 4.5 V, 85 C
     - ff, 4.5 V, 85 C
     - ff, 5.5 V, -40 C
     - ss, low res and cap, -40 C
     - ff, high res and cap, 85 C
   * - bw_a (at least 500 MHz)
     - 506.6
     - 609.8
     - 940.8
     - 807.2
     - 576.6
   * - bw_b (at least 500 MHz)
     - **440.6**
     - **498.2**
     - 821.3
     - 814.4
     - **442.6**
   * - step_settle (at most 1 mV)
     - 0.62
     - 0.45
     - 0.80
     - 0.44
     - 0.84
   * - frontend_linearity (at most 1 code)
     - **7.41**
     - **9.49**
     - **7.67**
     - **5.67**
     - **13.56**
   * - decision (at most 3 ns)
     - 2.06
     - 1.78
     - 1.23
     - 1.64
     - 1.58
   * - preamp_recovery (at most 0.2 mV)
     - 0.19
     - 0.06
     - **0.21**
     - 0.04
     - **0.25**
   * - comp_bow (at most 0.3 code)
     - 0.04
     - 0.04
     - 0.05
     - 0.05
     - 0.03
   * - dac_settle (at most 0.25 LSB)
     - **4.80**
     - **2.94**
     - **2.89**
     - **2.31**
     - **3.75**
   * - DAC span, range A and B (V)
     - 0.893, 0.889
     - 0.895, 0.893
     - 0.903, 0.903
     - 0.899, 0.897
     - 0.897, 0.896

Every block kept working at every crossed corner: no run failed, and every
trip was bracketed. The misses in bold are the rows that also miss at the
locked corners. preamp_recovery misses with fast transistors at -40 C, as
at ff_hot and -40 C with the 20 ps step cap (2.3), and with fast transistors
and high-resistance poly (0.249 mV). Slow
transistors at 85 C and fast transistors with high-resistance poly give the
lowest bandwidth in range B (440.6 and 442.6 MHz), and fast transistors at
4.5 V and 85 C give 498.2 MHz, all below the 500 MHz row and all from the
NMOS follower's pole at the bottom of range B. step_settle is met at every
crossed corner, with 0.84 mV at worst (fast transistors with
high-resistance poly). ``comp_bow`` is run at
-40 C and 85 C at every locked corner, so that ss_cold at 85 C holds the
crossing of the first column.


4. Model, controller and flow
=============================

The failures below were met while building the real-number model, its bench,
the controller's reset synchroniser and the stock flow. Figures come from
``signoff sim`` runs of the ``model``, ``logic`` and ``flow`` benches on
2026-12-20.

**Synchroniser that never reset.** With the two-flop synchroniser in place,
a wrapper that drove rst_n low from time 0 gave the flops no falling edge,
so they left reset as unknown and the code stayed unknown. Every wrapper and
bench now asserts rst_n after time 0, then clocks the synchroniser with two
sclk pulses ahead of the first trigger, so no comparison is lost.

**DAC noise that was not run.** The first DAC noise analysis named a noise
input with no AC value. ngspice aborted it and the deck printed the previous
analysis' total, the preamplifier's 1.38 mV, as the DAC's noise. The input
now has an AC value, and the bench fails on an aborted analysis as on any
error line.

**Transistor record with no controller.** The model bench first rewrote the
controller's path in its whole-channel deck and then composed the deck
again, so the deck named a file that only an earlier build had left. Hand
runs passed on that leftover file, and the first CI run on a clean clone
found no controller. d_cosim only warned, and the record stopped with
"record did not finish", which failed the bench at every corner. The deck
then named the controller in its own run folder, where the bench compiled it.

**Controller path in lower case.** ngspice lowers the case of a d_cosim
model's sim_args. The agreement's transistor deck named the controller that
``make all`` builds by its absolute path, and in a clone whose path has
capitals it found no controller and stopped with "record did not finish" at
every corner (``.ci/run`` of add8823 in such a clone, 2026-12-21). The model
bench now names the controller relative to the run folder, which lies below
the project, and refuses a path with capitals. The channel benches were not
affected, because signoff copies their controller into each run folder.

**Preamplifier noise on the schematic.** Taken on the schematic, the
preamplifier's noise referred to held was 0.34 mV at tt and 0.41 mV at
ff_hot, because its outputs have no wiring capacitance there and their noise
runs flat to about 2 GHz. Taken on the extracted comparator it is 0.24 and
0.28 mV, which raised the model's SNDR at ff_hot from 50.1 to about 50.6 dB
with the same seed.

**Buffer noise with the switch open.** Integrated at fe with the switch open,
the buffer's noise is 0.28 mV at tt. Carried to held by the tracking
transfer from fe to held, measured in the same deck, it is 0.26 mV, since
most of it lies below the track-and-hold's pole.

**DAC noise dominates the SNDR estimate.** The DAC's noise at ref is about
0.40 mV at every corner, and 0.21, 0.21 and 0.17 mV of it come from the
sink's diode, the sink and the sink's cascode (``.noise`` contributions at
tt). The sink's gate line carries no filter, because a filtered line held
ref's kick for over 100 ns (section 1.3), and the sink runs in weak
inversion for range B's headroom, where its noise per unit current is
highest. This leaves the model's SNDR about 1 dB above 50 dB at ff_hot.

**Adder cells at the slow corner.** With the stock flow's adder mapping
(the PDK's half- and full-adder cells), the path from dout through the
majority count and the code step missed setup by 2.81 ns at the slow corner,
and repair could not close it. The flow builds the adders from gates, as the
PDK's own example does, and both corners then have positive slack.


5. CI budget
============

A whole ``.ci/run`` took 67 to 74 minutes on 8 cores with the core drawn,
against the 30 minutes and 180 CPU minutes that CI is budgeted at. The work
below cut the benches that cost most without dropping a row, corner,
temperature, sample or fault. CPU seconds in this section were taken from
``/proc`` once a second for every process of a run, with other simulations
sharing the machine, so they are at the shared rate.

5.1 Whole-channel trigger
-------------------------

Ten triggers of ``channel_dc_a`` at tt (0.82 us, from the deck that
``signoff sim`` wrote on 2026-12-20) were run six ways at once, so that
every variant saw the same load. The deck solves 3369 equations and spends
three quarters of its time evaluating devices. A trigger takes about 300
time points. About 45 of them sit at the 1 ns step cap between edges, and
about 45 follow each of the five edges of a trigger (strobe rise, clk rise
and fall, the code lines at sclk, strobe fall), where the step is set by the
truncation error of the circuit's own response. ngspice lowers the
truncation tolerance from 7 to 1 whenever XSPICE devices are present.

The table below gives each variant's analysis time and the largest move of
held less ref at a comparison, against the deck as written.

.. list-table::
   :header-rows: 1

   * - Variant
     - Time
     - Time points
     - Largest move
   * - Deck as written (3369 equations)
     - 74.9 s
     - 3319
     - none
   * - Extracted capacitors removed (diagnosis only)
     - 67.0 s
     - 3229
     - 14.8 mV
   * - Front end as schematics (2564 equations)
     - 58.7 s
     - 3546
     - 18.3 mV
   * - Parallel single fingers of the extraction merged (251 to 121 devices)
     - 59.7 s
     - 3331
     - 1.2 mV
   * - Device bypass
     - 64.7 s
     - 3350
     - 2.5 mV
   * - Step cap of 2 ns
     - 69.4 s
     - 3001
     - 0.8 mV
   * - Truncation tolerance of 7 (``set xtrtol=7``)
     - about 35 % less
     - 1900
     - 69 mV

The deck's own numerical noise on held is about 1 mV, since held moved by up
to 0.9 mV between the KLU and the sparse solver in the same test, and by 0.5
mV from trigger to trigger at a fixed probe level. Full DC records with
device bypass at tt moved one code in each range (``channel_dc_a`` high end
905 against 904, ``channel_dc_b`` midscale 506 against 507), and a
truncation tolerance of 7 moved held by up to 18 mV. No variant was taken,
so the codes at tt are those of the deck as written. The trigger's cost is
set by its devices: the DAC's 364 MOSFETs, of which the 36 level shifters
hold 216, and the drawn blocks' single fingers, which the extraction gives
one device each. Merging those fingers gave back 20 % with held within the
deck's noise, but the netlist that is simulated is the kit's extraction of
the drawing, so fewer and wider fingers belong to the buffer's redraw.
``make capture`` therefore still takes about 13 minutes at tt, and the
trigger is not brought back toward its first-cut cost.

5.2 DC records in order of code
-------------------------------

A DC record now visits the low end, 1/4, 1/2, 3/4 and the high end of its
range, and the co-simulation wrapper marks its calibration points by a mask
(points 0 and 4), so both still start on rung 64. At tt ``channel_dc_a``
took 60 decisions against 77 and ``channel_dc_b`` 55 against 72
(``signoff sim`` at tt on 2026-12-20, against the run of 44d1d0c). The
table below gives the codes of both orders.

.. list-table::
   :header-rows: 1

   * - Record
     - Low end
     - 1/4
     - 1/2
     - 3/4
     - High end
     - err_codes
   * - ``channel_dc_a``, ends first
     - 125
     - 320
     - 515
     - 710
     - 904
     - 0.75
   * - ``channel_dc_a``, in order of code
     - 125
     - 320
     - 514
     - 709
     - 904
     - 0.5
   * - ``channel_dc_b``, ends first
     - 132
     - 315
     - 507
     - 702
     - 895
     - 7.25
   * - ``channel_dc_b``, in order of code
     - 132
     - 315
     - 507
     - 702
     - 893
     - 7.25

The inner levels are now reached from below, one quarter of the range at a
time, and a code reached from the other side can differ by one or two, as
the deck's numerical noise on held allows.

5.3 Comparator searches
-----------------------

**Trip read from the latch.** ``comp_offset`` bisected fe over ±0.3 V in 14
transients for each of its ten held levels, 140 transients and about 320
CPU seconds a run. It now reads the latch's difference, out_held less
out_ref, at 16 times from 0.5 to 2 ns after clk. Near the trip this
difference grows in proportion to held less the trip. A straight line
through the nearest low and high decisions, read at the latest time at which
both are under 1 V, gives the trip once the time before agrees within 5 uV.
The first comparison of a level is extrapolated from the trips before it,
and fe is set with ``alter`` in place of ``alterparam`` and ``reset``. A run
takes 26 to 37 transients at the locked corners and 28 to 49 in the 20
mismatch samples, and at tt and -40 C it used 73 CPU seconds against 322 for
the old deck run beside it (``comp_offset`` at tt, 2026-12-20). An estimate
from the preamplifier's outputs was tried first and dropped, because the
offset sits mostly in the latch and the preamplifier's zero lies 3.9 mV from
the trip.

**NOR latch left at mid-rail.** The nodeset on the comparator's decision
node was not honoured at -40 C or in mismatch samples. The latch started at
mid-rail and fell during the hold at a time and in a direction set by
numerical noise, which moved held by up to 0.1 mV and the trip by about
1 mV. ``comp_offset`` now holds the decision at 0 with ``.ic`` through the
operating point. Against the old deck the ten trips agree within 19 uV at
85 C and within 55 uV at -40 C, where the old search's own held bracket was
up to 205 uV wide (``comp_offset`` at tt, ss_cold and ff_hot, 2026-12-20).
Every new trip lies inside the old run's bracket or within 0.1 uV of it,
and fe steps of 5 to 10 uV confirmed the new trip at three levels. The
worst comp_bow at the locked corners is 0.075 code at tt and 85 C, against
0.094 code at tt and -40 C before. Over the 20 mismatch samples the offset
spans 0.50 to 25.1 mV and the worst bow is 0.46 code in sample 3, a smooth
curve over range B. The 1.52 codes reported before for sample 13 came from
the latch's start, and sample 13 now bows 0.17 code (``comp_offset`` at tt,
20 samples, 2026-12-20). ``comp_decision`` still starts its latch from the
nodeset.

**Trip moved with the previous decision.** Started from a high decision in
place of a low one, the comparator's trip was 0.98 mV higher at tt, 85 C and
a held level of 1.834 V, and 1.25 mV higher in mismatch sample 13 at
0.559 V (hand runs of the ``comp_offset`` deck, 2026-12-20). Its cause and
repair are in section 2.3.

**Band search in comp_decision.** ``comp_decision`` bisected each trip in
14 or 12 fixed passes, 120 transients a run. Each search now aims at the
trip first, from held against fe and from the preamplifier's output
difference at clk, and then replays the same bisection with the same
levels. Only the levels inside a band about the trip are simulated, and the
others take the decision of their side. The band is needed because held is
not smooth in fe at the 24.4 uV scale of the bisection. At tt and -40 C, fe
levels 24.4 uV apart gave held levels up to 0.15 mV apart in either
direction, so dout changes sign several times within about 0.2 mV of the
trip. The band reaches one step plus three times the scatter of held about a
straight line, and the search is replayed until its result lies inside.
Every figure, trip and per-step shift is the same as before at tt and
ss_cold at both temperatures, and the same holds for ``comp_alone``. The
same scatter means that the -40 C values of ``preamp_recovery`` carry a
numerical spread of about their own size.

The table below lists the runs of the old and new decks side by side.

=====================  ===========  ==========
Run (2026-12-20)       Transients   CPU (s)
=====================  ===========  ==========
tt, -40 C              120 to 76    318 to 207
tt, 85 C               120 to 56    300 to 158
ss_cold, -40 C         120 to 60    236 to 145
ss_cold, 85 C          120 to 70    229 to 170
comp_alone, tt         42 to 28     18 to 14
=====================  ===========  ==========

5.4 Model and agreement
-----------------------

**Two benches.** The model's SNDR and its agreement with the transistors
are separate command benches, ``model`` and ``agreement``, so the bias
fault reruns only the characterisation and the model's records and no
whole-channel run. The ``agreement`` bench runs its own characterisation
beside a three-point transistor record at the low end, midscale and high
end, in order of code, with the ends as calibration points (mask 5). At tt
the ``model`` bench printed 51.18 dB SNDR and 64.34 dB SFDR, and 48.03 dB
with the bias fault applied. Both records of the ``agreement`` bench found
codes 125, 515 and 905, with the same decisions at the same strobe times
(``signoff sim`` of ``model`` and ``agreement`` at tt, 2026-12-20).

**Controller of the agreement record.** The transistor record's controller
is built by ``make all`` as ``build/cosim/channel_agree.vvp``, like those of
the other channel benches, and the bench refuses to start when ``make -q``
finds it missing or older than its sources. A deck therefore can no longer
run on a controller left by an earlier build.

**One trigger sequence and one reader of the bench times.** The probe
updates and the strobe, clk and sclk edges of a trigger are written once, in
an include file that the model's record generator, the logic bench and the
co-simulation wrapper share. Every delay in it carries its unit, so each
file keeps its own timescale. The wrapper gave the same outputs at the same
times as before in an Icarus run with a behavioural comparator. The
comparison time and the trigger period are read from the benches' common
lines by one reader, which takes a scale of u, n or p or plain seconds and
stops the build on a value it cannot read.

**Probe updates of the model.** The model's records updated the probe every
50 ps over the 4 ns before each strobe. The pole is solved exactly for a
probe that moves linearly between updates, and every 250 ps is within
10 uV of the bench sine. The 1024-point sine record with one comparison a
decision gave the same 1024 codes and 51.18 dB at tt, in 4.5 s in place of
14.3 s (``vvp`` runs of the record on the parameters of the tt run above,
2026-12-20).

5.5 DAC linearity
-----------------

**DC sweep of the codes.** ``dac_linearity`` is still a transient of 1025
slots of 40 ns a range, 292 CPU seconds at tt without mismatch and 422 s for
mismatch sample 1, so its 20 samples are about 140 CPU minutes of each CI
run. A DC sweep of all codes from one swept source, with every code line
decoded from it, was tried on the schematic at tt (2026-12-20). With
default options ngspice fell back to dynamic gmin stepping at every code,
1.26 CPU seconds a code or about 2,600 s a sample. A larger itl2 (200 to
10,000), Gray order of the codes, KLU, other tolerances, pivrel, pivtol,
rshunt, gmin of 1e-10, source stepping in place of gmin stepping and code
lines that ramp over two sweep points between codes did not remove the
fallbacks. Ideal level shifters did not remove them either, so the shifters
are not the cause. A nodeset of every node from the operating point at code
0 kept the first 62 codes of range A in plain Newton at about 25 iterations
a code, but the fallbacks returned further on, and from code 11 in range B.
Newton in the sweep slows with distance from its start: codes 160 to 191
took 391 iterations from an exact start at 160 and 12,904 from code 0. Even
a 1 nV step of vofs after a converged point failed to converge within
10,000 iterations in one trial, while a sweep of vofs alone in 1 uV steps
from a converged point needed no fallback in another. A sweep of codes 0 to
8 in steps of a quarter code fell back at 30 of its 33 points, at points
whose code had not changed as well, which points at the sweep's predictor.
ngspice starts each point of a DC sweep from the two previous solutions
extrapolated, so a device whose voltages jumped at one code is guessed
past its new level at the next. No option that turns the predictor off was
found. The row's bench therefore stays a transient, and the CI budget is
missed by its cost.

**Transient levels against settled levels.** An operating point at every
code with reltol of 1e-6 puts every level shifter within 0.3 uV of its rail
and gives dnl_a 0.014, inl_a 0.031, dnl_b 0.023 and inl_b 0.69 LSB, where
the transient of ``dac_linearity`` gave 0.29, 0.40, 0.060 and 0.71 LSB
(tt, no mismatch, 2026-12-20, 1,772 CPU seconds for both ranges). The
transient levels differ from the settled ones by up to 0.32 LSB in range A
and 0.10 LSB in range B, both at code 1023, and by more than 0.05 LSB at 609
codes of range A and 2 of range B. In range A the difference grows with the
code and peaks at the carries into a new unary cell. A single step from
1022 to 1023 comes within 0.11 mV of its settled level in 40 ns, so the
shortfall of 0.28 mV at code 1023 builds up over the run. About 0.28 LSB of
the transient dnl_a at tt is therefore the bench's and not the DAC's, and
the row's figures are pessimistic by that much.

5.6 Planted faults
------------------

Each planted fault is aimed at the shortest bench that shows it. The DAC's
16-unit cell at the 8-unit width failed ``dnl_a``, which reran all 20
transient samples of ``dac_linearity``. It now fails ``sndr`` through the
``model`` bench, whose DAC table comes from the same schematic at each
corner, so it costs three characterisations in place of twenty samples.
The bias fault fails ``sndr`` through the same bench, which no longer holds
a whole-channel run. The controller fault fails ``logic_bench`` and the
track-and-hold's drawing fault fails LVS, both as before.

5.7 CPU time of each bench
--------------------------

The table below gives the CPU seconds of each bench's runs at each corner,
both temperatures added where the rows name both, before and after this
work. The figures before come from ``signoff run signoff/geode.toml`` on
commit 44d1d0c, stopped once the channel records and five DAC samples had
ended, and ``signoff sim`` of the remaining benches on the same commit. The
figures after come from the ``.ci/run`` of commit bf427b8 on a clean clone.
Each is the user and system time of the run's processes, read from
``/proc`` once a second, on 2026-12-20 with the machine shared.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Mismatch samples
   * - ``agreement``
     - none / 408
     - none / 424
     - none / 424
     - -
   * - ``channel_dc_a``
     - 361 / 253
     - 354 / 267
     - 390 / 337
     - -
   * - ``channel_dc_b``
     - 343 / 237
     - 349 / 239
     - 397 / 287
     - -
   * - ``channel_sine``
     - 767 / 646
     - 758 / 628
     - 754 / 906
     - -
   * - ``comp_decision``
     - 683 / 425
     - 658 / 375
     - 646 / 351
     - -
   * - ``comp_offset``
     - 569 / 105
     - 516 / 84
     - 585 / 119
     - 290 a run (2 runs) / 73 a run (20 runs)
   * - ``dac_linearity``
     - -
     - -
     - -
     - about 500 a run (5 runs) / 335 a run (20 runs)
   * - ``dac_settle``
     - 44 / 49
     - 39 / 61
     - 46 / 52
     - -
   * - ``dac_window``
     - 10 / 9
     - 4 / 7
     - 6 / 5
     - -
   * - ``frontend_ac``
     - 11 / 7
     - 8 / 9
     - 6 / 7
     - -
   * - ``frontend_linearity``
     - 53 / 49
     - 56 / 53
     - 56 / 50
     - -
   * - ``frontend_step``
     - 265 / 242
     - 263 / 243
     - 266 / 251
     - -
   * - ``model``
     - 793 / 263
     - 840 / 279
     - 796 / 223
     - -

The planted faults reran 861 s of the ``model`` bench for the DAC fault and
811 s for the bias fault in the run after, in place of 20 DAC samples and a
model bench that held a whole-channel record before (about 10,000 s and
2,400 s, estimated from the runs above and not run). The whole ``.ci/run``
took 48 min 30 s and 319.7 CPU minutes, against 67 to 74 minutes before,
and ``dac_linearity`` alone used 112 of those CPU minutes.
