# geode-probe

geode-probe is an in-place supply-noise probe for SKY130 microcontrollers. It
is one equivalent-time sampling channel that captures the waveform of an
on-die 1.8 V rail (range A, 1.4 to 2.1 V) or of its ground (range B, -0.1 to
0.6 V) with about 0.9 mV per code. The probed node is buffered and shifted up
by a PMOS then NMOS source follower, held by an NMOS track-and-hold at a strobe
from the bench, and compared with the level of a 10-bit current-steering DAC.
Over repeated triggers a search controller moves the DAC code until the
comparator flips, starting each sampling phase from the code found for the
previous one. Every block runs on g5v0d10v5 devices from a 4.5 to 5.5 V supply
between -40 and 85 C.

## 1 Block diagram

```
probe ─► BUFFER ──fe──► T/H ──held──► COMP ──dout──► SEARCH ──t[30:0], b[4:0]──► DAC ──ref──┐
         PMOS SF        NMOS switch    preamp         (vccd      (thermometer, binary)          │
         NMOS SF        half dummy     StrongARM       logic)                                   │
                        Ch ≥ 100 fF    NOR latch, level-down ◄──────────── ref ◄──────────────┘
strobe (vdd) ─► T/H     clk (vdd) ─► COMP     sclk (vccd) ─► SEARCH     vofs ─► DAC load, window centre
ibias ─► BIAS ─► buffer, comparator, DAC
```

| Block | Schematic | Drawing | Contents |
|---|---|---|---|
| geode_bias | `circuits/geode_bias.sp` | | NMOS mirrors from the bench current, filtered gate line |
| geode_buffer | `circuits/geode_buffer.sp` | `layout/geode_buffer.tcl` | PMOS then NMOS follower, cascoded bias currents, NMOS follower in deep n-well |
| geode_th | `circuits/geode_th.sp` | `layout/geode_th.tcl` | NMOS switch, half-size anti-phase dummy, MIM hold capacitor |
| geode_comp | `circuits/geode_comp.sp` | `layout/geode_comp.tcl` | PMOS-input preamplifier, StrongARM latch, two inverters a side, NOR latch, level-down inverter |
| geode_dac | `circuits/geode_dac.sp` | | 36 level shifters, 31 unary and 5 binary cells, half-scale sink, res_high_po load |
| geode_channel | `circuits/geode_channel.sp` | | the five blocks joined, with wire loads between them |
| geode_search | `rtl/geode_search.sv` | `flow/run_flow.py` | neighbour multi-step search, reset synchroniser and code decode |
| geode_channel_model | `model/geode_channel_model.sv` | | real-number model of the channel around the unchanged controller |

The buffer, track-and-hold and comparator are drawn by one Magic Tcl script
each, from the PDK's device generators, and every row that holds them
simulates their extracted netlists (capacitance only). Each drawn block also
has its own configuration (`signoff/geode_buffer.toml`, `geode_th.toml`,
`geode_comp.toml`) with DRC, LVS and one row on the block alone. The
comparison is made 25 ns after the strobe, in an 80 ns trigger, a value
that every bench and the co-simulation wrapper take from
`benches/bench_common.sp`.

The real-number model in `model/` carries the buffer's gain, shift, cubic
term and pole, the track-and-hold's pedestal and kT/C, the comparator's trip
curve and its shift after a high decision, and the DAC's 1024 levels, each
taken at the same corner from the extracted drawings, and the noise of each
block as an estimate from `.noise`. The `model` bench characterises the blocks and runs the model's
records, and the `agreement` bench does the same beside a co-simulated
transistor record at the range ends and midscale, so that the model is held
against the transistors at every corner. The controller is verified through the model by the
`logic` bench and a reset test in Icarus, and goes through the PDK's stock
OpenROAD flow (`flow/`). The datasheet is `doc/datasheet.rst`.

## 2 Results

The figures below come from the `.ci/run` of commit a33b612 on a clean clone
on 2026-12-22 (its `signoff run signoff/geode.toml`), and the datasheet's
tables come from the same run. The buffer,
track-and-hold and comparator were simulated from their extracted drawings
in every row that holds them, and the bias and DAC were schematics. Each
figure is the worst over the three locked corners, and over -40 and 85 C
where the row names both. Rows that are missed stand in `signoff/pending`.

| Row | Limit | Worst | Where | Netlist | Met |
|---|---|---|---|---|---|
| Bandwidth into the comparator, range A | at least 500 MHz | 506.6 MHz | ss_cold, 85 C | extracted | yes |
| Bandwidth into the comparator, range B | at least 500 MHz | 440.6 MHz | ss_cold, 85 C | extracted | no |
| 300 mV step at 2 ns, held at the comparison against its settled value | at most 1 mV | 0.80 mV | ff_hot, -40 C | extracted | yes |
| Comparator decision at 1 mV overdrive | at most 3 ns | 2.06 ns | ss_cold, 85 C | extracted | yes |
| Trip shift after a 300 mV held step (project row) | at most 0.2 mV | 0.211 mV | ff_hot, -40 C | extracted | no (0.19 mV or less elsewhere) |
| DC error after calibration, range A | at most 3 codes | 2 codes | ff_hot | transistors | yes |
| DC error after calibration, range B | at most 3 codes | 13.5 codes | ff_hot | transistors | no (7.75 at tt) |
| Offset before calibration, range A (reported) | none | 25.1 to 75.2 mV | | transistors | |
| Offset before calibration, range B (reported) | none | 71.7 to 113.0 mV | | transistors | |
| Sine capture SNDR, 4 MHz, 0.6 Vpp, 16 points | at least 48 dB | 54.3 dB | tt | transistors | yes |
| Sine capture, largest distance from the fitted sine | at most 4 codes | 1.08 codes | ff_hot | transistors | yes |
| Power from the 5 V supply during capture | at most 6 mW | 5.86 mW | tt | transistors | yes |
| DAC DNL, range A | at most 1 LSB | 0.68 LSB | sample 11 | schematic | yes |
| DAC DNL, range B | at most 1 LSB | 0.44 LSB | sample 8 | schematic | yes |
| DAC INL, range A (stretch) | at most 2 LSB | 0.95 LSB | sample 8 | schematic | yes |
| DAC INL, range B (stretch) | at most 2 LSB | 1.69 LSB | sample 11 | schematic | yes |
| Held against probe, end-point fit (project row) | at most 1 code | 14.0 codes | ff_hot, 85 C | extracted | no (range A 0.7 or less) |
| ref settled at the next strobe (project row) | at most 0.25 LSB | 2.87 LSB | ff_hot | schematic | no |
| Comparator trip bow across a range (project row) | at most 0.3 code | 0.050 code | ff_hot, -40 C | extracted | yes |
| Comparator trip bow, 20 mismatch samples (project row) | at most 0.3 code | 0.44 code | sample 13 | extracted | no |
| Comparator offset, 20 mismatch samples (printed) | none | 0.80 to 21.1 mV | | extracted | |
| Model SNDR, 4 MHz sine, one period of 1024 points with first_rung 1 and n_comp 1, estimated noise | at least 50 dB | 50.96 dB | ff_hot | model | yes |
| Model SFDR, same record (stretch) | at least 58 dB | 62.5 dB | ff_hot | model | yes |
| Model against transistors, codes at the calibration points and midscale | at most 3 codes | 3 codes | ss_cold | model, transistors | yes |
| Noise estimate, root sum of squares of four terms (printed) | none | 0.52 to 0.60 mV | | model | |
| Comparator trip shift after a high decision, carried by the model (printed) | none | -0.003 to 0 mV | | extracted | |
| Failed checks of the logic bench | 0 | 0 | | logic simulation | yes |
| Unknown outputs in the reset test | 0 | 0 | | Icarus | yes |
| Worst slack, slow and fast corners, 5% derate | at least 0 ns | 0.136 and 0.130 ns | | stock flow | yes |
| Routing and DRC violations | 0 | 0 | | stock flow | yes |

The drawn blocks each pass their own configuration: DRC has no error, LVS
matches, and their own rows give a track-and-hold bandwidth of at least
2185 MHz, a comparator decision of at most 1.63 ns, and a buffer bandwidth
into 150 fF of 568 MHz at ff_hot, which misses the buffer's 600 MHz share
and is listed. The model's SNDR stands 0.96 dB above its limit at ff_hot,
with the comparator's measured memory carried and the DAC's noise at ref
(0.41 mV) the largest term, and it rises to 52.4 and 54.3 dB at ff_hot when
each decision is the majority of 3 and 9 comparisons. The whole run took
60 min 11 s on 8 cores and 403.8 CPU minutes, its first 10 minutes beside
another run on the same machine, against a budget of 30 minutes and
180 CPU minutes. In the run of
commit bf427b8 the 20 transient samples of the DAC's linearity bench used
112 of its 319.7 CPU minutes. The miss stands in `signoff/pending`.

## 3 Set-up and use

The machine needs ngspice 45 with its Icarus shim (`d_cosim`), Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen,
KLayout, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. Python packages are installed by the commands below.

```
python3 -m pip install pytest numpy && make capture   # captures the bench sine at typical
bash .ci/run                                           # builds everything and passes the tests
make tb                                                # controller bench and reset test
make flow                                              # stock OpenROAD flow of the controller
make crossed                                           # block benches at crossed corners, outside CI
```

`make capture` builds the controller for co-simulation and the drawn blocks,
and runs the whole channel at tt, printing the SNDR, the largest fit error,
the power and the CPU seconds a trigger. It takes about 13 minutes on one
core. `.ci/run` installs what it uses, builds everything, runs the
controller's bench and reset test, the measurement tests and `signoff run`
on every configuration in `signoff/`, and prints `signoff/pending`, the wall
time of the whole run and the CPU minutes of its children. CI is budgeted at
30 minutes on 8 cores and 180 CPU minutes. `make crossed` runs the
block benches at the crossed corners of `signoff/crossed/crossed_corners.toml`,
whose results are kept in `doc/design_notes.rst`. The datasheet's plots
are drawn by `doc/plot_datasheet.py` (it needs matplotlib) and its tables
by `doc/datasheet_tables.py`, each from the records of a named run.

## 4 Sign-off

The project needs the `signoff` command, which runs every bench at the
corners of `signoff/geode.limits.toml` and holds each figure to the
specification. Its last line decides, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which lists every row not yet met with its measured figure and every part not
built yet.
