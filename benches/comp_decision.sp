comp_decision -- comparator trip point, decision time and held decision
* ==============================================================================
* comp_decision.sp -- comparator trip, decision time and recovery
* ==============================================================================

.include $ROOT/benches/comp_harness.sp

* ------------------------------------------------------------------------------
* Stimulus parameters, moved by the control loops
* ------------------------------------------------------------------------------

* fe sits at level_first, then moves to level_second at time move
.param level_first  = 1.2
.param level_second = 1.2
.param move         = {t_compare + 11n}
.param ref_level    = 1.2
.csparam vdd_level  = {vdd}
.csparam vccd_level = {vccd}

* the NOR latch is bistable with both inputs low, so its operating point is pinned
.nodeset v(xcomp.decision)=0

* The trip is resolved to about 20 uV and its shift is judged against 0.2 mV,
* so the held level after the hold edge must be solved well below both.
.options reltol=1e-5

.control
set noaskquit
save v(dout) v(clk) v(held)
let vdd_half  = vdd_level/2
let vccd_half = vccd_level/2
let vccd_low  = 0.2*vccd_level
let vccd_high = 0.8*vccd_level

* dout is read after clk falls, so the NOR latch must hold it
let clk_at   = 2e-9 + compare_time
let read_one = clk_at + 6.05e-9
let stop_one = clk_at + 6.2e-9
let read_two = read_one + period_s
let stop_two = stop_one + period_s

* every vector is made here, before any analysis, so that it lives in the
* constant plot and survives each new transient plot
let common      = 0
let low         = 0
let high        = 0
let middle      = 0
let before      = 0
let held_low    = 0
let held_high   = 0
let seen_low    = 0
let seen_high   = 0
let invalid     = 0
let k           = 0
let turn        = 0
let polarity       = 0
let first       = 0
let second      = 0
let delay       = -1
let decide_ok   = 1
let held_fails  = 0
let t_worst     = 0
let shift       = 0
let shift_mv    = 0
let jump        = 0
let shift_worst = 0
let shift_ok    = 1
let window      = 0.05
let direction   = vector(2)
let direction[0] = 1
let direction[1] = -1
let steps       = vector(2)
let steps[0]    = 0.3
let steps[1]    = -0.3

* ------------------------------------------------------------------------------
* Static trip at three common modes
* ------------------------------------------------------------------------------

* trip_fe is the bisected fe level, trip_held the held voltage at clk
* A decision still unresolved when dout is read ends a search once its window
* is under 0.5 mV. A wider window with an unresolved decision fails the run.
let common_modes = vector(3)
let common_modes[0] = 0.3
let common_modes[1] = 1.2
let common_modes[2] = 2.5
let trip_fe   = vector(3)
let trip_held = vector(3)
let trip_ok   = 0*vector(3)
let span      = 0.2
let passes    = 14

let m = 0
while m < 3
  let common = common_modes[m]
  alterparam ref_level = $&common
  let low  = common - span
  let high = common + span
  let held_low  = 0
  let held_high = 0
  let seen_low  = 0
  let seen_high = 0
  let invalid   = 0
  let k = 0
  while k < passes
    let middle = (low + high)/2
    alterparam level_first  = $&middle
    alterparam level_second = $&middle
    reset
    tran 20p $&stop_one
    meas tran level_read find v(dout) at=$&read_one
    meas tran held_read  find v(held) at=$&clk_at
    if level_read > vccd_high
      let high = middle
      let held_high = held_read
      let seen_high = 1
    else
      if level_read < vccd_low
        let low = middle
        let held_low = held_read
        let seen_low = 1
      else
        if high - low < 0.5e-3
          let k = passes
        else
          let invalid = 1
        end
      end
    end
    let k = k + 1
  end
  let trip_fe[m]   = (low + high)/2
  let trip_held[m] = (held_low + held_high)/2
  if seen_low * seen_high * (1 - invalid) > 0
    let trip_ok[m] = 1
  end
  let m = m + 1
end

* ------------------------------------------------------------------------------
* Decisions at 1 mV overdrive, both directions
* ------------------------------------------------------------------------------

* first trigger far from the trip, second 1 mV past it on the other side
let m = 0
while m < 3
  let common = common_modes[m]
  alterparam ref_level = $&common
  let turn = 0
  while turn < 2
    let polarity = direction[turn]
    let first  = trip_fe[m] - polarity*0.1
    let second = trip_fe[m] + polarity*0.001
    alterparam level_first  = $&first
    alterparam level_second = $&second
        reset
    tran 20p $&stop_two
    meas tran first_read  find v(dout) at=$&read_one
    meas tran second_read find v(dout) at=$&read_two
    let delay = -1
    if polarity > 0
      meas tran delay trig v(clk) val=$&vdd_half rise=2 targ v(dout) val=$&vccd_half rise=1 td=$&period_s
      if first_read > vccd_low
        let held_fails = held_fails + 1
      end
      if second_read < vccd_high
        let held_fails = held_fails + 1
      end
    else
      meas tran delay trig v(clk) val=$&vdd_half rise=2 targ v(dout) val=$&vccd_half fall=1 td=$&period_s
      if first_read < vccd_high
        let held_fails = held_fails + 1
      end
      if second_read > vccd_low
        let held_fails = held_fails + 1
      end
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
* Trip after a 300 mV step just before the strobe
* ------------------------------------------------------------------------------

* the step edge ends 0.5 ns before the strobe edge starts
let passes = 12

let m = 0
while m < 3
  let common = common_modes[m]
  alterparam ref_level = $&common
  alterparam move = 1.4e-9
  let turn = 0
  while turn < 2
    let low  = trip_fe[m] - window
    let high = trip_fe[m] + window
    let held_low  = 0
    let held_high = 0
    let seen_low  = 0
    let seen_high = 0
    let invalid   = 0
    let k = 0
    while k < passes
      let middle = (low + high)/2
      let before = middle - steps[turn]
      alterparam level_first  = $&before
      alterparam level_second = $&middle
      reset
      tran 20p $&stop_one
      meas tran level_read find v(dout) at=$&read_one
      meas tran held_read  find v(held) at=$&clk_at
      if level_read > vccd_high
        let high = middle
        let held_high = held_read
        let seen_high = 1
      else
        if level_read < vccd_low
          let low = middle
          let held_low = held_read
          let seen_low = 1
        else
          if high - low < 0.5e-3
            let k = passes
          else
            let invalid = 1
          end
        end
      end
      let k = k + 1
    end
    if seen_low * seen_high * (1 - invalid) > 0
      let shift = abs((held_low + held_high)/2 - trip_held[m])
      let jump = steps[turn]
      let shift_mv = 1000*shift
      echo "step $&jump V at common mode $&common V: trip moves $&shift_mv mV"
      if shift > shift_worst
        let shift_worst = shift
      end
    else
      let shift_ok = 0
    end
    let turn = turn + 1
  end
  let m = m + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let m = 0
while m < 3
  let common = common_modes[m]
  let offset = 1000*(trip_held[m] - common)
  let pedestal = 1000*(trip_held[m] - trip_fe[m])
  let bracketed = trip_ok[m]
  echo "common mode $&common V: trip held - ref $&offset mV, held - fe $&pedestal mV, bracketed $&bracketed"
  let m = m + 1
end

echo "dout_held_fails = $&held_fails"

if decide_ok > 0
  let t_dec_ns = 1e9*t_worst
  echo "t_dec_ns = $&t_dec_ns"
else
  echo "error: a 1 mV decision gave no dout edge, t_dec_ns not measured"
end

if trip_ok[1] > 0
  let offset_mv = 1000*(trip_held[1] - 1.2)
  echo "offset_mv = $&offset_mv"
else
  echo "error: trip at 1.2 V not bracketed, offset_mv not measured"
end

if shift_ok * trip_ok[0] * trip_ok[1] * trip_ok[2] > 0
  let trip_shift_mv = 1000*shift_worst
  echo "trip_shift_mv = $&trip_shift_mv"
else
  echo "error: stepped trip not bracketed, trip_shift_mv not measured"
end
.endc

.end
