geode_comp_decision -- comparator alone, decision time at 1 mV past its trip
* ==============================================================================
* geode_comp_decision.sp -- comparator decision time, inputs driven directly
* ==============================================================================

.include $ROOT/circuits/geode_comp.sp

* ------------------------------------------------------------------------------
* Stimulus parameters, moved by the control loops
* ------------------------------------------------------------------------------

* held sits at level_first, then moves to level_second at 13 ns
.param level_first  = 1.2
.param level_second = 1.2
.param ref_level    = 1.2
.csparam vdd_level  = {vdd}
.csparam vccd_level = {vccd}

* ------------------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VCCD vccd 0 {vccd}

* ib_comp: 1.2 V across a kit res_high_po, sunk from the block by a CCCS
VBANDGAP bandgap 0 1.2
XRSENSE  bandgap sense 0 sky130_fd_pr__res_high_po w=0.35 l=119
VSENSE   sense 0 0
FBIAS    ib_comp 0 VSENSE 1

* ------------------------------------------------------------------------------
* Inputs: held through 50 ohm, ref through the DAC's resistor
* ------------------------------------------------------------------------------

VHELD  held_source 0 pwl(0 {level_first} 13n {level_first} 13.1n {level_second})
RHELD  held_source held 50

VREF   ref_source 0 {ref_level}
XRLOAD ref_source ref 0 sky130_fd_pr__res_high_po w=0.35 l=8

* clk rises at 4 ns and 24 ns
VCLK clk_source 0 pulse(0 {vdd} 4n 0.1n 0.1n 4.9n 20n)
RCLK clk_source clk 50

* ------------------------------------------------------------------------------
* Comparator, loaded by a logic input on vccd
* ------------------------------------------------------------------------------

XCOMP held ref clk dout ib_comp vdd vccd 0 geode_comp

XLOADP load dout vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOADN load dout 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88

* the NOR latch is bistable with both inputs low, so its operating point is pinned
.nodeset v(xcomp.decision)=0

.control
set noaskquit
save v(dout) v(clk)
let vdd_half  = vdd_level/2
let vccd_half = vccd_level/2
let vccd_low  = 0.2*vccd_level
let vccd_high = 0.8*vccd_level

* every vector is made before any analysis, so it lives in the constant plot
let common    = 0
let low       = 0
let high      = 0
let middle    = 0
let seen_low  = 0
let seen_high = 0
let invalid   = 0
let trip      = 0
let polarity  = 0
let first     = 0
let second    = 0
let k         = 0
let turn      = 0
let delay     = -1
let decide_ok = 1
let t_worst   = 0
let offset_mv = 0
let span      = 0.05
let passes    = 12
let direction = vector(2)
let direction[0] = 1
let direction[1] = -1
let common_modes = vector(3)
let common_modes[0] = 0.3
let common_modes[1] = 1.2
let common_modes[2] = 2.5

let m = 0
while m < 3
  let common = common_modes[m]
  alterparam ref_level = $&common

* ------------------------------------------------------------------------------
* Static trip, bisected on held
* ------------------------------------------------------------------------------

  let low  = common - span
  let high = common + span
  let seen_low  = 0
  let seen_high = 0
  let invalid   = 0
  let k = 0
  while k < passes
    let middle = (low + high)/2
    alterparam level_first  = $&middle
    alterparam level_second = $&middle
    reset
    tran 20p 10.2n
    meas tran level_read find v(dout) at=10n
    if level_read > vccd_high
      let high = middle
      let seen_high = 1
    else
      if level_read < vccd_low
        let low = middle
        let seen_low = 1
      else
        let invalid = 1
      end
    end
    let k = k + 1
  end
  let trip = (low + high)/2
  if seen_low * seen_high * (1 - invalid) < 1
    let decide_ok = 0
  end
  if abs(m - 1) < 0.5
    let offset_mv = 1000*(trip - common)
  end

* ------------------------------------------------------------------------------
* Decisions 1 mV past the trip, from the opposite state
* ------------------------------------------------------------------------------

  let turn = 0
  while turn < 2
    let polarity = direction[turn]
    let first  = trip - polarity*0.1
    let second = trip + polarity*0.001
    alterparam level_first  = $&first
    alterparam level_second = $&second
    reset
    tran 20p 30.2n
    let delay = -1
    if polarity > 0
      meas tran delay trig v(clk) val=$&vdd_half rise=2 targ v(dout) val=$&vccd_half rise=1 td=20n
    else
      meas tran delay trig v(clk) val=$&vdd_half rise=2 targ v(dout) val=$&vccd_half fall=1 td=20n
    end
    if delay > 0
      if delay > t_worst
        let t_worst = delay
      end
    else
      let decide_ok = 0
    end
    let turn = turn + 1
  end
  let m = m + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if decide_ok > 0
  let t_dec_ns = 1e9*t_worst
  echo "t_dec_ns = $&t_dec_ns"
  echo "offset_mv = $&offset_mv"
else
  echo "error: a trip was not bracketed or a 1 mV decision gave no dout edge"
end
.endc

.end
