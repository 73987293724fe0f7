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
save v(dout) v(clk) v(held) v(xcomp.pre_held) v(xcomp.pre_ref)
let vdd_half  = vdd_level/2
let vccd_half = vccd_level/2
let vccd_low  = 0.2*vccd_level
let vccd_high = 0.8*vccd_level

* every vector is made before any analysis, so it lives in the constant plot
let common         = 0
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
let pre_read       = 0
let aims           = 0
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
let t_worst        = 0
let offset_mv      = 0
let span           = 0.05
let offset_start   = -4e-3
let probe_limit    = 40
let direction      = vector(2)
let direction[0]   = 1
let direction[1]   = -1

let common_modes    = vector(3)
let common_modes[0] = 0.3
let common_modes[1] = 1.2
let common_modes[2] = 2.5
let trip_fe   = vector(3)
let trip_held = vector(3)
let trip_pre  = vector(3)
let pre_slope = vector(3)

* ------------------------------------------------------------------------------
* Static trip at three common modes
* ------------------------------------------------------------------------------

* Each search gives the result of a plain bisection of held over 0.1 V in 12
* halvings, with the same levels and arithmetic, but simulates only the
* halvings inside a band about the trip. A halving outside the band is decided
* by its side of the band. On either side of the result the band reaches one
* cell plus three times the scatter of held about a straight line, and the
* bisection is replayed, reusing every transient, whenever its result or that
* scatter leaves the band.
*
* The band is first centred on an aim. The first trip is aimed at 4 mV below
* ref, the others at the previous common mode's offset and then from the
* preamplifier's output difference at clk, which is linear in held near the
* trip, toward the latch's trip level at the previous common mode. A decision
* still unresolved when dout is read, or a search left unbracketed after
* probe_limit transients, fails the run.

let job = 0
while job < 3
  let m      = job
  let common = common_modes[m]
  alterparam ref_level = $&common

  * window and aim
  let base_low  = common - span
  let base_high = common + span
  let depth     = 12
  if m < 1
    let goal_held   = common + offset_start
    let use_pre     = 0
    let aims        = 2
    let guard_start = 6
  else
    let goal_held   = common + trip_held[m - 1] - common_modes[m - 1]
    let goal_pre    = trip_pre[m - 1]
    let slope_start = pre_slope[m - 1]
    let use_pre     = 1
    let aims        = 4
    let guard_start = 6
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
        let estimate = last_fe + goal_held - last_held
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
            let invalid = 1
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
          let held_slope_now = (root_held - anchor_held)/(root_fe - anchor_fe)
          if abs(anchor_fe - found_fe) > 10*cell
            let held_slope_now = (anchor_held - found_held)/(anchor_fe - found_fe)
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
      alterparam level_first  = $&probe_fe
      alterparam level_second = $&probe_fe
      reset
      tran 20p 10.2n
      meas tran level_read    find v(dout)           at=10n
      meas tran held_read     find v(held)           at=4n
      meas tran pre_held_read find v(xcomp.pre_held) at=4n
      meas tran pre_ref_read  find v(xcomp.pre_ref)  at=4n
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
      if abs(points - 2) < 0.5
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
    echo "error: trip at common mode $&common V not bracketed in $&points transients"
    break
  end
  let trip_fe[m]   = found_fe
  let trip_held[m] = found_held
  let trip_pre[m]  = found_pre
  let pre_slope[m] = (cache_pre[end_high - 1] - cache_pre[end_low - 1])/(high - low)
  if abs(anchor_fe - found_fe) > 10*cell
    let pre_slope[m] = (anchor_pre - found_pre)/(anchor_fe - found_fe)
  end
  let job = job + 1
end

* ------------------------------------------------------------------------------
* Decisions 1 mV past the trip, from the opposite state
* ------------------------------------------------------------------------------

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

if searches_ok * decide_ok > 0
  let t_dec_ns  = 1e9*t_worst
  let offset_mv = 1000*(trip_fe[1] - common_modes[1])
  echo "t_dec_ns = $&t_dec_ns"
  echo "offset_mv = $&offset_mv"
else
  echo "error: a trip was not bracketed or a 1 mV decision gave no dout edge"
end
.endc

.end
