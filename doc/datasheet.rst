=======================
geode-probe datasheet
=======================

1. Design
=========

geode-probe is one equivalent-time sampling channel that captures the
waveform of an on-die 1.8 V rail (range A, 1.4 to 2.1 V) or of its ground
(range B, -0.1 to 0.6 V) on SKY130 g5v0d10v5 devices, at about 0.88 mV per
code. The probed node is buffered and shifted up by a PMOS then NMOS source
follower, held by an NMOS track-and-hold at a strobe from the bench, and
compared with the level of a 10-bit current-steering DAC. Over repeated
triggers the search controller moves the DAC code until the comparator
flips, starting each sampling phase from the code found for the previous
one, so a slowly moving waveform costs few triggers a point.

The channel is built as follows.

.. code-block:: text

   probe ─► BUFFER ──fe──► T/H ──held──► COMP ──dout──► SEARCH ──t[30:0], b[4:0]──► DAC ──ref──┐
            PMOS SF        NMOS switch    preamp         (vccd      (thermometer, binary)          │
            NMOS SF        half dummy     StrongARM       logic)                                   │
                           Ch ≥ 100 fF    NOR latch, level-down ◄──────────── ref ◄──────────────┘
   strobe (vdd) ─► T/H     clk (vdd) ─► COMP     sclk (vccd) ─► SEARCH     vofs ─► DAC load, window centre
   ibias ─► BIAS ─► buffer, comparator, DAC

The blocks are listed in the table below.

============  ==========================================================================
Block         Contents
============  ==========================================================================
geode_bias    NMOS mirrors from the bench current, RC-filtered gate line
geode_buffer  PMOS follower, then NMOS follower in deep n-well, cascoded bias currents
geode_th      NMOS switch, half-size anti-phase dummy, MIM hold capacitor
geode_comp    PMOS-input preamplifier with res_high_po loads, StrongARM latch, two
              inverters a side, NOR latch, level-down inverter to vccd
geode_dac     36 level shifters, 31 unary and 5 binary PMOS cascoded cells, half-scale
              NMOS sink, res_high_po load from ref to vofs
geode_search  neighbour multi-step search, majority of N_comp comparisons, code decode
============  ==========================================================================

The buffer, track-and-hold and comparator are drawn, and every figure that
holds them comes from their extracted netlists (capacitance only). The bias
and the DAC are schematics.

2. Pins
=======

The channel's pins are listed below. Logic pins of the controller are given
in section 5.

=============  =========  ==============  ===========================================
Pin            Direction  Domain          Range and function
=============  =========  ==============  ===========================================
probe          in         analog          -0.1 to 0.6 V or 1.4 to 2.1 V, the probed node
vofs           in         analog, static  window centre, DAC level at code 512
ibias          in         vdd             10 uA at tt, sunk into the bias block
strobe         in         vdd             high holds
clk            in         vdd             high compares, low resets the latch
t0..t30        in         vccd            thermometer code from the controller
b0..b4         in         vccd            binary code from the controller
dout           out        vccd            1 when held is above ref
vdd            supply                     4.5 to 5.5 V, analog
vccd           supply                     1.62 to 1.98 V, logic
vss            supply                     0 V
=============  =========  ==============  ===========================================

3. Operating conditions
=======================

Every figure of section 6 is taken at the three corners below. The rows that
name both temperatures are also run at -40 and 85 C at each corner. The
resistor and capacitor corners follow the process corner, so the bench
current, which is made from a res_high_po, moves with them.

=========  =======  =======  ======  ========  ===========  ==========
Corner     Process  vdd (V)  T (C)   vccd (V)  Resistor     Capacitor
=========  =======  =======  ======  ========  ===========  ==========
tt         tt       5.0      27      1.80      typical      typical
ss_cold    ss       4.5      -40     1.62      high         high
ff_hot     ff       5.5      85      1.98      low          low
=========  =======  =======  ======  ========  ===========  ==========

Crossed corners (slow process with low resistors and the like) are run
outside CI by ``make crossed``, and their results are kept in the design
notes.

4. Trigger timing
=================

Each trigger gives one comparison. The events are timed from the strobe's
rising edge as listed below, with the comparison time T_c of 25 ns and a
trigger period of 80 ns. Every bench and the co-simulation wrapper take both
values from ``benches/bench_common.sp``.

=================================================  ==============  =================
Event                                              Time            Value
=================================================  ==============  =================
strobe rises, the track-and-hold holds             0               fe tracked 47 ns
clk rises, the latch compares                      T_c             25 ns
dout valid                                         T_c + 3 ns      28 ns
clk falls, dout kept by the NOR latch              T_c + 5 ns      30 ns
sclk rises, the controller takes dout              T_c + 6 ns      31 ns
strobe falls, the track-and-hold tracks            T_c + 8 ns      33 ns
next strobe                                        period          80 ns
=================================================  ==============  =================

The comparison waits T_c after the strobe because a move of held while
tracking swings the preamplifier's common source, which kicks ref through the
ref-side device's Cgs. ref then needs several of its time constants to
recover. Only the strobe edge sets the sampling instant, so the wait costs
trigger rate and nothing else. ref has 49 ns from the sclk edge to the next
strobe to settle after a code step.

5. Search controller
====================

``geode_search`` runs on sclk in the vccd domain. Its ports are listed below.

==============  =========  =====  ====================================================
Port            Direction  Width  Function
==============  =========  =====  ====================================================
sclk            in         1      decision clock, one edge a trigger
rst_n           in         1      asynchronous reset, released through two flops
dout            in         1      comparator decision
record_start    in         1      restarts the record at the next sclk edge
calibrate       in         1      the current point starts on rung 64
first_rung      in         2      rung of the first step of every later point
n_comp          in         6      comparisons a decision, odd from 1 to 63
code            out        10     DAC code of the next comparison
t               out        31     thermometer part of code, t[k] = 1 for k < code[9:5]
b               out        5      binary part of code, code[4:0]
point_done      out        1      high for one sclk cycle when a point ends
result          out        10     code found for the last point
clip            out        1      the last point stopped at code 0 or 1023
timeout         out        1      the last point ran out of decisions
==============  =========  =====  ====================================================

A point starts from the code found for the previous point, with its
direction cleared. Each decision is the majority of n_comp comparisons. The
code moves by the step in the direction of the decision until the decision
reverses, then the step falls to the next rung (64, 16, 4, 1) and the
direction turns. The point ends when a step of 1 reverses, and its result is
the lower of the two codes that bracket the flip. The largest move, 0 to
1023, takes 23 decisions.

The settings and the special endings are given in the table below.

=========================  ===========================================================
Setting or case            Behaviour
=========================  ===========================================================
first_rung = 0, 1, 2, 3    later points start with a step of 64, 16, 4 or 1
first point of a record    starts at code 512 on rung 64, whatever first_rung holds
calibrate high             the point starts on rung 64, whatever first_rung holds
clip                       set when the decision at code 0 or 1023 still points
                           outward; the point ends there with that code as result
timeout                    set when a point reaches 64 decisions without ending; its
                           result is the code at the 64th decision, and the next
                           point starts from it
record_start               the next point starts at 512 on rung 64; result, clip and
                           timeout hold the last point's values until a point ends
rst_n low                  code 512, every flag low, result 0, first point pending;
                           the search starts on the third sclk edge after release
=========================  ===========================================================

The controller is verified by the ``logic`` bench, which drives it through
the channel model with an ideal parameter set and checks every point against
a reference of the search, and by a reset test in Icarus that checks each
output for unknown values during and after reset. It goes through the
PDK's stock OpenROAD flow on sky130hd at a 10 ns sclk with slow and fast
corners and a 5% derate (``flow/run_flow.py``).

6. Electrical characteristics
=============================

.. include:: electrical.rst

7. Noise estimate
=================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the channel's noise is an estimate. The ``model`` bench takes
each term from ``.noise`` or kT/C at its corner, and the model adds each term
as a seeded Gaussian sample. The buffer's noise is taken at fe with the
switch open, because the PDK gives a fully-on nfet_g5v0d10v5 negative thermal
noise, and it is carried to held through the tracking transfer from fe to
held. kT/C uses the hold capacitance measured on the extracted
track-and-hold with the comparator's input. The preamplifier's noise is
taken at its outputs on the extracted comparator and referred to held
through its gain at 1 MHz. The DAC's noise is taken
at ref at midscale. Every term is integrated from 100 Hz to 20 GHz. The
terms are listed below at each corner.

.. include:: noise.rst

The DAC's term is the largest at every corner, and most of it comes from the
half-scale sink and its diode, whose gate line carries no filter so that ref
settles after a code step. The model also carries the comparator's memory,
the shift of its trip after a high decision against a low one, measured at
each corner on the extracted comparator (-0.003 to 0 mV). With these terms
the model's SNDR, over one period of 1024 points with first_rung 1 and
n_comp 1, is 50.96 dB at ff_hot, 0.96 dB above its limit, in the run named
above. Taking each decision as the majority of 3 or 9 comparisons raises it
to 52.4 and 54.3 dB at ff_hot.

8. Layouts
==========

The three drawn blocks are shown below, each drawn by one Magic Tcl script
in ``layout/`` from the PDK's device generators. The pictures are made by
``doc/plot_layout.py`` from the GDS that ``make layout`` writes.

.. image:: geode_buffer_layout.png
.. image:: geode_th_layout.png
.. image:: geode_comp_layout.png

9. Conditions on ibias and vofs
===============================

ibias must be a band-gap voltage of 1.2 V across a res_high_po resistor of
the DAC load's kind (w = 0.35 um, l = 119 um gives 10 uA at tt). The DAC's
span is then 1.2 V times the ratio of its load to that resistor, and stays
near 0.9 V at every corner, while every bias current moves with the
resistor corner (about -12% at ss_cold and +17% at ff_hot). A current from
a source that does not track res_high_po moves the span by the same
fraction as its error.

vofs sets the DAC level at code 512 and must be a static source of 50 ohm
or less. It is set from the held range ends at tt, to 2.176 V for range A
and 0.727 V for range B, which leaves the net shift's drift over the corners
of section 3 inside the DAC's window. At skewed process corners (slow NMOS
with fast PMOS, or the reverse) a range end can leave the window, and the
calibration of that range then fails.

10. Calibration
===============

Each capture is calibrated at the two ends of its range. Two points are
taken with calibrate high at the known levels V_lo and V_hi (1.4 and 2.1 V
in range A, -0.1 and 0.6 V in range B), giving the codes c_lo and c_hi. A
code c then reads

.. code-block:: text

   V = V_lo + (c - c_lo) (V_hi - V_lo) / (c_hi - c_lo)

An end whose clip or timeout flag is set is refused. The offset before
calibration is taken at the midscale level against the nominal transfer,
V = vofs - 0.40 V + (c - 512) 0.9 V / 1024. ``geode_probe.calibration``
implements both.

11. Plots
=========

The plots below are each made by ``doc/plot_datasheet.py`` from the records
of the run named in its footer.

.. image:: dac_linearity.png
.. image:: channel_sine.png
.. image:: model_spectrum.png

12. Open items
==============

Every row not yet met stands in ``signoff/pending`` with its best figure and
what was tried, as listed below.

.. literalinclude:: ../signoff/pending
   :language: text
