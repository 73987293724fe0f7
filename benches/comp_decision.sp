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
save v(dout) v(clk) v(held) v(xcomp.pre_held) v(xcomp.pre_ref)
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
let common         = 0
let jump           = 0
let job            = 0
let m              = 0
let base_low       = 0
let base_high      = 0
let depth          = 0
let cell           = 0
let low            = 0
let high           = 0
let middle         = 0
let level          = 0
let target         = 0
let estimate       = 0
let slope          = 0
let probe_fe       = 0
let before         = 0
let pre_read       = 0
let aims           = 0
let held_first     = 0
let use_pre        = 0
let goal_held      = 0
let goal_pre       = 0
let slope_start    = 0
let root_fe        = 0
let root_held      = 0
let anchor_fe      = 0
let anchor_held    = 0
let anchor_pre     = 0
let last_fe        = 0
let last_held      = 0
let last_pre       = 0
let prior_fe       = 0
let prior_held     = 0
let points         = 0
let searching      = 0
let walking        = 0
let guess          = 0
let guard          = 0
let guard_start    = 0
let guard_needed   = 0
let edge_low       = 0
let edge_high      = 0
let hit            = 0
let decision       = 0
let seen_low       = 0
let seen_high      = 0
let end_low        = 0
let end_high       = 0
let invalid        = 0
let bracketed      = 0
let found_fe       = 0
let found_held     = 0
let found_pre      = 0
let held_slope_now = 0
let noise          = 0
let cache_count    = 0
let cache_rank     = vector(48) + 1
let cache_fe       = vector(48)
let cache_held     = vector(48)
let cache_pre      = vector(48)
let cache_decision = vector(48)
let near           = vector(48)
let residual       = vector(48)
let searches_ok    = 1
let polarity       = 0
let turn           = 0
let first          = 0
let second         = 0
let delay          = -1
let decide_ok      = 1
let held_fails     = 0
let t_worst        = 0
let shift          = 0
let shift_mv       = 0
let shift_worst    = 0
let span           = 0.2
let window         = 0.05
let offset_start   = -4e-3
let probe_limit    = 40
let direction      = vector(2)
let direction[0]   = 1
let direction[1]   = -1
let steps          = vector(2)
let steps[0]       = 0.3
let steps[1]       = -0.3

let common_modes    = vector(3)
let common_modes[0] = 0.3
let common_modes[1] = 1.2
let common_modes[2] = 2.5
let trip_fe     = vector(3)
let trip_held   = vector(3)
let trip_pre    = vector(3)
let pre_slope   = vector(3)
let held_slope  = vector(3)
let noise_guard = vector(3)
let trip_ok     = 0*vector(3)

* ------------------------------------------------------------------------------
* Trip searches, static at three common modes, then after a 300 mV step
* ------------------------------------------------------------------------------

* Each search gives the result of a plain bisection of its window (14 halvings
* of 0.4 V for a static trip, 12 of 0.1 V after a step), with the same levels
* and arithmetic, but simulates only the halvings inside a band about the trip.
* A halving outside the band is decided by its side of the band.
*
* The band is needed because held is not smooth in fe at the scale of a cell.
* At tt and -40 C, fe levels one cell apart give held levels up to 0.15 mV
* apart in either direction, so the decision changes sign several times within
* about 0.2 mV, and only the halvings that bisection itself tries give its
* figures. On either side of the result the band reaches one cell plus three
* times the scatter of held about a straight line, and the bisection is
* replayed, reusing every transient, whenever its result or that scatter
* leaves the band. A stepped search starts with the band its static search
* needed.
*
* The band is first centred on an aim. The static trip is aimed at from held
* against fe, from the pass at the common mode and the previous common mode's
* offset, then from the preamplifier's output difference at clk, which is
* linear in fe near the trip, toward the latch's trip level at the previous
* common mode. A stepped trip aims at the output difference of the static trip
* from the pass at its window's centre.
*
* A decision still unresolved when dout is read ends a search, at that level,
* once the bisection window is under 0.5 mV. Anywhere else it fails the run,
* as does a search left unbracketed after probe_limit transients.

let job = 0
while job < 9
  if job < 3
    let m    = job
    let jump = 0
  else
    let m    = floor((job - 3)/2)
    let jump = steps[job - 3 - 2*m]
    alterparam move = 1.4e-9
  end
  let common = common_modes[m]
  alterparam ref_level = $&common

  * window and aim
  if job < 3
    let base_low   = common - span
    let base_high  = common + span
    let depth      = 14
    let held_first = 1
    if m < 1
      let goal_held   = common + offset_start
      let use_pre     = 0
      let aims        = 3
      let guard_start = 4
    else
      let goal_held   = common + trip_held[m - 1] - common_modes[m - 1]
      let goal_pre    = trip_pre[m - 1]
      let slope_start = pre_slope[m - 1]
      let use_pre     = 1
      let aims        = 4
      let guard_start = 6
    end
  else
    let base_low    = trip_fe[m] - window
    let base_high   = trip_fe[m] + window
    let depth       = 12
    let held_first  = 0
    let goal_pre    = trip_pre[m]
    let slope_start = pre_slope[m]
    let use_pre     = 1
    let aims        = 1
    let guard_start = noise_guard[m]
    if guard_start < 3
      let guard_start = 3
    end
  end
  let cell = (base_high - base_low)/2^depth

  let cache_fe       = 0*cache_fe - 1e3
  let cache_decision = 0*cache_decision
  let cache_count    = 0
  let points         = 0
  let guard          = guard_start
  let walking        = 0
  let invalid        = 0
  let bracketed      = 0
  let searching      = 1
  while searching > 0

    * aim from the levels simulated so far
    if points > 0
      if points < 2
        if held_first > 0
          let estimate = last_fe + goal_held - last_held
        else
          let estimate = last_fe + (goal_pre - last_pre)/slope_start
        end
      else
        if use_pre > 0
          let slope = slope_start
          if abs(last_fe - anchor_fe) > 10*cell
            let slope = (last_pre - anchor_pre)/(last_fe - anchor_fe)
          end
          let estimate = last_fe
          if slope < 0
            let estimate = last_fe + (goal_pre - last_pre)/slope
          end
        else
          let slope    = (last_held - prior_held)/(last_fe - prior_fe)
          let estimate = last_fe
          if slope > 0
            let estimate = last_fe + (goal_held - last_held)/slope
          end
        end
      end
    end

    * next level, the window's centre first, then the aims
    let probe_fe = 0
    if points < 1
      let probe_fe = (base_low + base_high)/2
    else
      if walking < 1
        if points < aims
          let target = estimate
          if target < base_low + 0.5*cell
            let target = base_low + 0.5*cell
          end
          if target > base_high - 0.5*cell
            let target = base_high - 0.5*cell
          end
          let low   = base_low
          let high  = base_high
          let level = 0
          while level < depth
            let middle = (low + high)/2
            if target < middle
              let high = middle
            else
              let low = middle
            end
            let level = level + 1
          end
          let probe_fe = high
          if target - low < high - target
            let probe_fe = low
          end
          if vecmax((cache_fe eq probe_fe)*cache_rank) > 0
            let probe_fe = 0
          end
        end
        if probe_fe = 0
          let walking = 1
          let guess   = estimate
        end
      end
    end

    * bisection, simulating only the halvings inside the band
    if walking > 0
      let edge_low      = guess - guard*cell
      let edge_high     = guess + guard*cell
      let low           = base_low
      let high          = base_high
      let seen_low      = 0
      let seen_high     = 0
      let end_low       = 0
      let end_high      = 0
      let level         = 0
      while level < depth
        let middle = (low + high)/2
        let hit    = vecmax((cache_fe eq middle)*cache_rank)
        if hit > 0
          let decision = cache_decision[hit - 1]
        else
          if (middle > edge_low) & (middle < edge_high)
            let probe_fe = middle
            break
          end
          let decision = 0
          if middle >= edge_high
            let decision = 1
          end
        end
        if decision > 0.75
          let high      = middle
          let seen_high = 1
          let end_high  = hit
        else
          if decision < 0.25
            let low      = middle
            let seen_low = 1
            let end_low  = hit
          else
            if high - low >= 0.5e-3
              let invalid = 1
            end
            break
          end
        end
        let level = level + 1
      end

      * result, or a wider band
      if (probe_fe = 0) & (invalid < 1)
        if (seen_low > 0) & (seen_high > 0) & (end_low > 0) & (end_high > 0)
          let found_fe   = (low + high)/2
          let found_held = (cache_held[end_low - 1] + cache_held[end_high - 1])/2
          let found_pre  = (cache_pre[end_low - 1] + cache_pre[end_high - 1])/2

          * half-range of held about a straight line
          let held_slope_now = held_slope[m]
          if job < 3
            let held_slope_now = (root_held - anchor_held)/(root_fe - anchor_fe)
            if abs(anchor_fe - found_fe) > 10*cell
              let held_slope_now = (anchor_held - found_held)/(anchor_fe - found_fe)
            end
          end
          let near         = abs(cache_fe - found_fe) le 32*cell
          let residual     = cache_held - held_slope_now*cache_fe
          let noise        = (vecmax(near*residual - (1 - near)*1e3) + vecmax(-near*residual - (1 - near)*1e3))/2
          let guard_needed = floor(3*noise/(held_slope_now*cell)) + 1
          if (found_fe - guard_needed*cell >= edge_low) & (found_fe + guard_needed*cell <= edge_high)
            let bracketed = 1
            let searching = 0
          else
            let guess = found_fe
            if guard_needed > guard
              let guard = guard_needed
            end
          end
        else
          if end_low < 1
            let guess = edge_low - guard*cell
          else
            let guess = edge_high + guard*cell
          end
          let guard = 2*guard
        end
        if guard*cell > base_high - base_low
          let searching = 0
        end
      end
      if invalid > 0
        let searching = 0
      end
    end

    * transient at the chosen level
    if probe_fe <> 0
      let before = probe_fe - jump
      alterparam level_first  = $&before
      alterparam level_second = $&probe_fe
      reset
      tran 20p $&stop_one
      meas tran level_read    find v(dout)           at=$&read_one
      meas tran held_read     find v(held)           at=$&clk_at
      meas tran pre_held_read find v(xcomp.pre_held) at=$&clk_at
      meas tran pre_ref_read  find v(xcomp.pre_ref)  at=$&clk_at
      let pre_read = pre_held_read - pre_ref_read
      let cache_fe[cache_count]       = probe_fe
      let cache_held[cache_count]     = held_read
      let cache_pre[cache_count]      = pre_read
      let cache_decision[cache_count] = 0.5
      if level_read > vccd_high
        let cache_decision[cache_count] = 1
      end
      if level_read < vccd_low
        let cache_decision[cache_count] = 0
      end
      let cache_count = cache_count + 1
      let prior_fe    = last_fe
      let prior_held  = last_held
      let last_fe     = probe_fe
      let last_held   = held_read
      let last_pre    = pre_read
      let points      = points + 1
      if points < 2
        let root_fe   = probe_fe
        let root_held = held_read
      end
      if abs(points - 1 - held_first) < 0.5
        let anchor_fe   = probe_fe
        let anchor_held = held_read
        let anchor_pre  = pre_read
      end
      if points >= probe_limit
        let searching = 0
      end
    end
  end

  * results
  if bracketed < 1
    let searches_ok = 0
    if job < 3
      echo "error: static trip at common mode $&common V not bracketed in $&points transients"
    else
      echo "error: trip after a $&jump V step at common mode $&common V not bracketed in $&points transients"
    end
    break
  end
  if job < 3
    let trip_fe[m]     = found_fe
    let trip_held[m]   = found_held
    let trip_pre[m]    = found_pre
    let held_slope[m]  = held_slope_now
    let noise_guard[m] = guard_needed
    let pre_slope[m]   = (cache_pre[end_high - 1] - cache_pre[end_low - 1])/(high - low)
    if abs(anchor_fe - found_fe) > 10*cell
      let pre_slope[m] = (anchor_pre - found_pre)/(anchor_fe - found_fe)
    end
    let trip_ok[m] = 1
  else
    let shift    = abs(found_held - trip_held[m])
    let shift_mv = 1000*shift
    echo "step $&jump V at common mode $&common V: trip moves $&shift_mv mV"
    if shift > shift_worst
      let shift_worst = shift
    end
  end
  let job = job + 1
end

* ------------------------------------------------------------------------------
* Decisions at 1 mV overdrive, both directions
* ------------------------------------------------------------------------------

* first trigger far from the trip, second 1 mV past it on the other side
alterparam move = {t_compare + 11n}

let m = 0
while (m < 3) & (searches_ok > 0)
  let common = common_modes[m]
  alterparam ref_level = $&common
  let turn = 0
  while turn < 2
    let polarity = direction[turn]
    let first    = trip_fe[m] - polarity*0.1
    let second   = trip_fe[m] + polarity*0.001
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
* Figures
* ------------------------------------------------------------------------------

if searches_ok > 0
  let m = 0
  while m < 3
    let common    = common_modes[m]
    let offset    = 1000*(trip_held[m] - common)
    let pedestal  = 1000*(trip_held[m] - trip_fe[m])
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

  let offset_mv = 1000*(trip_held[1] - 1.2)
  echo "offset_mv = $&offset_mv"

  let trip_shift_mv = 1000*shift_worst
  echo "trip_shift_mv = $&trip_shift_mv"
else
  echo "error: a trip was not bracketed, no figure printed"
end
.endc

.end
