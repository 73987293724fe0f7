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

| Block | File | Contents |
|---|---|---|
| geode_bias | `circuits/geode_bias.sp` | NMOS mirrors from the bench current, filtered gate line |
| geode_buffer | `circuits/geode_buffer.sp` | PMOS then NMOS follower, cascoded bias currents |
| geode_th | `circuits/geode_th.sp` | NMOS switch, half-size anti-phase dummy, MIM hold capacitor |
| geode_comp | `circuits/geode_comp.sp` | PMOS-input preamplifier, StrongARM latch, NOR latch, level-down inverter |
| geode_dac | `circuits/geode_dac.sp` | 36 level shifters, 31 unary and 5 binary cells, half-scale sink, res_high_po load |
| geode_channel | `circuits/geode_channel.sp` | the five blocks joined, with wire loads |
| geode_search | `rtl/geode_search.sv` | neighbour multi-step search and code decode |

## 2 Results

RESULTS_TABLE

## 3 Set-up and use

The machine needs ngspice 45 with its Icarus shim (`d_cosim`), Icarus Verilog,
Yosys, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. Python
packages are installed by the commands below.

```
python3 -m pip install pytest numpy && make capture   # captures the bench sine at typical
bash .ci/run                                           # builds everything and passes the tests
```

`make capture` builds the controller for co-simulation and runs the whole
channel on transistors at tt, printing the SNDR, the largest fit error, the
power and the CPU seconds a trigger. `.ci/run` installs what it uses, builds
everything, runs the controller's search cases, the measurement tests and
`signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## 4 Sign-off

The project needs the `signoff` command, which runs every bench at the
corners of `signoff/geode.limits.toml` and holds each figure to the
specification. Its last line decides, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which lists every row not yet met with its measured figure and every part not
built yet.
