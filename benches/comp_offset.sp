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

.nodeset v(xcomp.decision)=0
.options reltol=1e-5

.control
set noaskquit
save v(dout) v(held)

* every vector is made before any analysis, so it lives in the constant plot
let vccd_low  = 0.2*vccd_level
let vccd_high = 0.8*vccd_level
let clk_at    = 2e-9 + compare_time
let read_at   = clk_at + 6.05e-9
let stop_at   = clk_at + 6.2e-9
let lsb       = 0.9/1024
let offset    = vector(10)
let reference = vector(10)
let bracketed = 1
let offset_now = 0
let common    = 0
let low       = 0
let high      = 0
let middle    = 0
let held_low  = 0
let held_high = 0
let seen_low  = 0
let seen_high = 0
let k         = 0
let m         = 0
let passes    = 14

* held levels at the ends and 1/4, 1/2, 3/4 of each range, about each centre
let m = 0
while m < 5
  let reference[m]     = centre_a - 0.35 + 0.175*m
  let reference[m + 5] = centre_b - 0.35 + 0.175*m
  let m = m + 1
end
let m = 0

* ------------------------------------------------------------------------------
* Trip by bisection of fe, read as held at the comparison
* ------------------------------------------------------------------------------

* The fe window is wide because the pedestal reaches 190 mV at the bottom of
* range B at ff_hot and -40 C. A decision still unresolved when dout is read
* ends the search once the window is under 0.5 mV, since the trip then lies
* inside it. A wider window with an unresolved decision fails the run.

while m < 10
  let common = reference[m]
  alterparam ref_level = $&common
  let low  = common - 0.3
  let high = common + 0.3
  let held_low  = 0
  let held_high = 0
  let seen_low  = 0
  let seen_high = 0
  let k = 0
  while k < passes
    let middle = (low + high)/2
    alterparam level_first  = $&middle
    alterparam level_second = $&middle
    reset
    tran 20p $&stop_at
    meas tran level_read find v(dout) at=$&read_at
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
          let bracketed = 0
        end
      end
    end
    let k = k + 1
  end
  let bracketed = bracketed * seen_low * seen_high
  let offset[m] = (held_low + held_high)/2 - common
  let offset_now = offset[m]
  echo "trip_point $&common $&offset_now"
  let m = m + 1
end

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
