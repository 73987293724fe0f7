comp_offset -- comparator trip across the held levels of both ranges
* ==============================================================================
* comp_offset.sp -- comparator trip and its bow across both ranges
* ==============================================================================

.include $ROOT/benches/comp_harness.sp

.param level_first  = 2.2
.param level_second = 2.2
.param move         = {t_compare + 11n}
.param ref_level    = 2.2
.csparam vdd_level  = {vdd}
.csparam vccd_level = {vccd}
.csparam centre_a   = {vofs_a}
.csparam centre_b   = {vofs_b}
.csparam move_at    = {move}

* The NOR latch is held at decision = 0 through the operating point. With a
* nodeset alone it sat at mid-rail at -40 C and in mismatch samples, fell
* either way during the hold, and its state moved the trip by about 1 mV.
.ic v(xcomp.decision)=0
.options reltol=1e-5

.control
set noaskquit
save v(dout) v(held) v(xcomp.out_held) v(xcomp.out_ref)

* every vector is made before any analysis, so it lives in the constant plot
let vccd_low     = 0.2*vccd_level
let vccd_high    = 0.8*vccd_level
let clk_at       = 2e-9 + compare_time
let read_at      = clk_at + 6.05e-9
let stop_at      = clk_at + 6.2e-9
let lsb          = 0.9/1024
let offset       = vector(10)
let reference    = vector(10)
let trip_fe      = vector(10)
let bracketed    = 1
let offset_now   = 0
let offset_guess = 0
let common       = 0
let m            = 0
let j            = 0

* search settings
let window       = 0.3
let unresolved   = 0.5e-3
let narrow       = 10e-6
let agree        = 5e-6
let margin       = 50e-6
let q_linear     = 1.0
let q_change     = 2e-3
let tries        = 24

* search state, in fe to place a comparison and in held to judge it
let floor_fe     = 0
let ceiling_fe   = 0
let trial        = 0
let next_fe      = 0
let target       = 0
let estimate     = 0
let earlier      = 0
let found        = 0
let accepted     = 0
let narrowed     = 0
let searching    = 0
let count        = 0
let transients   = 0
let reach        = 0
let side         = 0
let gain         = 1
let gain_now     = 0
let rise         = 0
let span         = 0
let read_q       = 0
let kind         = 0
let usable       = 0
let hits         = 0
let spread       = 0
let held_a       = 0
let held_b       = 0
let first_ok     = 0
let last_ok      = 0
let last_fe      = 0
let last_held    = 0
let seen_low     = 0
let seen_high    = 0
let fe_low       = 0
let fe_high      = 0
let held_low     = 0
let held_high    = 0

* latch difference out_held - out_ref at 16 times after clk
let q_at         = 0*vector(16)
let q_now        = 0*vector(16)
let q_last       = 0*vector(16)
let q_low        = 0*vector(16)
let q_high       = 0*vector(16)
let q_slope      = 0*vector(16)
let q_a          = 0*vector(16)
let q_b          = 0*vector(16)
let stimulus     = 0*vector(6)
let j = 0
while j < 16
  let q_at[j] = clk_at + 0.5e-9 + 0.1e-9*j
  let j = j + 1
end
let stimulus[2] = move_at
let stimulus[4] = move_at + 0.1e-9

* held levels at the ends and 1/4, 1/2, 3/4 of each range, about each centre
let m = 0
while m < 5
  let reference[m]     = centre_a - 0.35 + 0.175*m
  let reference[m + 5] = centre_b - 0.35 + 0.175*m
  let m = m + 1
end
let m = 0

* ------------------------------------------------------------------------------
* Trip between the closest decisions, placed by the latch difference
* ------------------------------------------------------------------------------

* Near the trip the latch difference out_held - out_ref grows in proportion
* to held less the trip, and at the later times its sign is the decision.
* The trip is read on a straight line through the closest low and high
* decisions, at the latest time at which both are still under 1 V, and is
* accepted once the time before it agrees within 5 uV and the result lies
* between the two. The earlier times still carry the clock's common kick.

* Held, not fe, is the measure throughout, since the decision follows held
* alone and the pedestal makes held a curved function of fe.

* fe is set with alter from a vector. Alterparam and reset would reload the
* netlist for every comparison, and a value written into a command keeps
* only six digits.

* The fe window is wide because the pedestal reaches 190 mV at the bottom of
* range B at ff_hot and -40 C. A decision still unresolved when dout is read
* ends the search once the held bracket is under 0.5 mV, since the trip then
* lies inside it. A wider bracket with an unresolved decision fails the run.

while m < 10
  let common = reference[m]
  alter @vref[dc] = common
  let floor_fe   = common - window
  let ceiling_fe = common + window
  let seen_low   = 0
  let seen_high  = 0
  let held_low   = 0
  let held_high  = 0
  let estimate   = 0
  let reach      = 1e-3
  let count      = 0
  let last_ok    = 0
  let accepted   = 0
  let narrowed   = 1
  let searching  = 1

  * first comparison at fe = common, or extrapolated from the range's trips
  let first_ok = 0
  if (m = 0) | (m = 5)
    let trial = common
    let first_ok = 1
  else
    if (m = 1) | (m = 6)
      let trial = trip_fe[m - 1] + 0.175/gain
    else
      let trial = 2*trip_fe[m - 1] - trip_fe[m - 2]
    end
  end

  while searching > 0

    * one comparison
    let stimulus[1] = trial
    let stimulus[3] = trial
    let stimulus[5] = trial
    alter @vin[pwl] = stimulus
    tran 20p $&stop_at
    let count = count + 1
    let transients = transients + 1
    meas tran level_read find v(dout) at=$&read_at
    meas tran held_read  find v(held) at=$&clk_at
    let j = 0
    while j < 16
      let read_q = q_at[j]
      meas tran out_held_read find v(xcomp.out_held) at=$&read_q
      meas tran out_ref_read  find v(xcomp.out_ref)  at=$&read_q
      let q_now[j] = out_held_read - out_ref_read
      let j = j + 1
    end

    * closest decisions on each side, by held
    let narrowed = 0
    if level_read > vccd_high
      if (seen_high = 0) | (held_read < held_high)
        let held_high = held_read
        let fe_high   = trial
        let seen_high = 1
        let narrowed  = 1
        let j = 0
        while j < 16
          let q_high[j] = q_now[j]
          let j = j + 1
        end
      end
    else
      if level_read < vccd_low
        if (seen_low = 0) | (held_read > held_low)
          let held_low = held_read
          let fe_low   = trial
          let seen_low = 1
          let narrowed = 1
          let j = 0
          while j < 16
            let q_low[j] = q_now[j]
            let j = j + 1
          end
        end
      else
        let searching = 0
        let estimate = (held_low + held_high)/2
        if (seen_low*seen_high = 0) | (held_high - held_low >= unresolved)
          let bracketed = 0
        end
      end
    end

    * held per fe, from comparisons at least 2 mV apart
    if last_ok > 0
      let span = trial - last_fe
      if abs(span) > 2e-3
        let gain_now = (held_read - last_held)/span
        if (gain_now > 0.3) & (gain_now < 2)
          let gain = gain_now
        end
      end
    end

    * Two lines are tried in turn, through the closest decisions and then
    * through the last two comparisons. Each is read at its latest linear
    * time, and the time before gives its spread. An estimate outside the
    * decisions already seen is dropped.
    let found  = 0
    let spread = margin
    let kind   = 0
    while (searching > 0) & (found = 0) & (kind < 2)
      let usable = 0
      if (kind = 0) & (seen_low*seen_high > 0)
        let held_a = held_low
        let held_b = held_high
        let j = 0
        while j < 16
          let q_a[j] = q_low[j]
          let q_b[j] = q_high[j]
          let j = j + 1
        end
        let usable = 1
      end
      if (kind = 1) & (last_ok > 0)
        let held_a = last_held
        let held_b = held_read
        let j = 0
        while j < 16
          let q_a[j] = q_last[j]
          let q_b[j] = q_now[j]
          let j = j + 1
        end
        if abs(held_b - held_a) > 1e-6
          let usable = 1
        end
      end
      let hits = 0
      if usable > 0
        let span = held_b - held_a
        let j = 15
        while j >= 0
          let rise = q_b[j] - q_a[j]
          if (abs(q_a[j]) < q_linear) & (abs(q_b[j]) < q_linear) & (abs(rise) > q_change) & (rise*span > 0)
            let q_slope[j] = rise/span
            if hits = 1
              let earlier = held_a - q_a[j]/q_slope[j]
              let hits = 2
            end
            if hits = 0
              let estimate = held_a - q_a[j]/q_slope[j]
              let hits = 1
            end
          end
          let j = j - 1
        end
      end
      if hits > 0
        let found = 1
        if (seen_low > 0) & (estimate <= held_low)
          let found = 0
        end
        if (seen_high > 0) & (estimate >= held_high)
          let found = 0
        end
      end
      if (found > 0) & (hits = 2)
        let spread = abs(estimate - earlier)
        if (kind = 0) & (spread < agree)
          let accepted = 1
        end
      end
      let kind = kind + 1
    end

    * bracket already narrow
    if (searching > 0) & (seen_low*seen_high > 0) & (held_high - held_low < narrow)
      if found = 0
        let estimate = (held_low + held_high)/2
      end
      let accepted = 1
    end
    if accepted > 0
      let searching = 0
    end

    * At the first comparison of a range, the last offset found stands in
    * for an estimate, since that comparison is far from the trip.
    if (searching > 0) & (found = 0) & (first_ok > 0) & (count = 1)
      let estimate = common + offset_guess
      let found = 1
    end

    * or this comparison alone, with a slope learnt before
    if (searching > 0) & (found = 0)
      let j = 15
      while j >= 0
        if (found = 0) & (abs(q_now[j]) < q_linear) & (q_slope[j] > 0)
          let estimate = held_read - q_now[j]/q_slope[j]
          let found = 1
          if (seen_low > 0) & (estimate <= held_low)
            let found = 0
          end
          if (seen_high > 0) & (estimate >= held_high)
            let found = 0
          end
        end
        let j = j - 1
      end
    end

    * Aim past the estimate by its spread, at least 50 uV, on the side still
    * missing or farther from it, and inside the bracket. A comparison that
    * did not narrow the bracket is followed by one at the middle of it in
    * fe, so that the search cannot stall on one spot.
    if found > 0
      let side = 1
      if seen_high > 0
        let side = -1
        if (seen_low > 0) & (held_high - estimate > estimate - held_low)
          let side = 1
        end
      end
      let target = estimate + side*max(margin, 2*spread)
      if seen_low*seen_high > 0
        if (target <= held_low) | (target >= held_high)
          let target = estimate
        end
      end
      let next_fe = trial + (target - held_read)/gain
    end
    if (found = 0) | ((narrowed = 0) & (seen_low*seen_high > 0))
      if seen_low*seen_high > 0
        let next_fe = (fe_low + fe_high)/2
      else
        if level_read > vccd_high
          let next_fe = trial - reach
        else
          let next_fe = trial + reach
        end
        let reach = 4*reach
      end
    end

    * past the decisions of the one side seen, and inside the window
    if seen_low*seen_high = 0
      if (seen_low > 0) & (next_fe <= fe_low)
        let next_fe = fe_low + reach
        let reach = 4*reach
      end
      if (seen_high > 0) & (next_fe >= fe_high)
        let next_fe = fe_high - reach
        let reach = 4*reach
      end
    end
    if next_fe < floor_fe
      let next_fe = floor_fe
    end
    if next_fe > ceiling_fe
      let next_fe = ceiling_fe
    end

    * a window end passed on one side, or too many comparisons, fails the run
    if (searching > 0) & (seen_low*seen_high = 0) & (next_fe = trial)
      let searching = 0
      let bracketed = 0
    end
    if (searching > 0) & (count >= tries)
      let searching = 0
      let bracketed = 0
    end

    let j = 0
    while j < 16
      let q_last[j] = q_now[j]
      let j = j + 1
    end
    let last_fe   = trial
    let last_held = held_read
    let last_ok   = 1
    let trial     = next_fe
  end

  let bracketed = bracketed * seen_low * seen_high
  let offset[m] = estimate - common
  let trip_fe[m] = trial
  if held_high > held_low
    let trip_fe[m] = fe_low + (fe_high - fe_low)*(estimate - held_low)/(held_high - held_low)
  end
  let offset_guess = offset[m]
  let offset_now = offset[m]
  echo "trip_point $&common $&offset_now"
  echo "comparisons $&count"
  let m = m + 1
end
echo "transients $&transients"

* ------------------------------------------------------------------------------
* Offset and its end-point-fit bow, in codes
* ------------------------------------------------------------------------------

let line_a = offset[0] + (offset[4] - offset[0])*(vector(5)/4)
let line_b = offset[5] + (offset[9] - offset[5])*(vector(5)/4)
let bow_a  = (offset[0,4] - line_a)/lsb
let bow_b  = (offset[5,9] - line_b)/lsb
let offset_mv = 1000*offset
print reference offset_mv

if bracketed > 0
  let bow_a_codes = vecmax(abs(bow_a))
  let bow_b_codes = vecmax(abs(bow_b))
  let bow_codes   = max(bow_a_codes, bow_b_codes)
  let offset_a_mv = 1000*offset[2]
  let offset_b_mv = 1000*offset[7]
  let offset_max_mv = 1000*vecmax(abs(offset))
  echo "bow_a_codes = $&bow_a_codes"
  echo "bow_b_codes = $&bow_b_codes"
  echo "bow_codes = $&bow_codes"
  echo "offset_a_mv = $&offset_a_mv"
  echo "offset_b_mv = $&offset_b_mv"
  echo "offset_max_mv = $&offset_max_mv"
else
  echo "error: a trip was not bracketed, no figure printed"
end
.endc
.end
