dac_window -- DAC span and centre in both ranges
* ==============================================================================
* dac_window.sp -- DAC span and centre in both ranges
* ==============================================================================

.csparam vccd_value = {vccd}

.include $ROOT/benches/dac_harness.sp

* ------------------------------------------------------------------------------
* Code lines, set between operating points
* ------------------------------------------------------------------------------

VT0  lt0  0 0
VT1  lt1  0 0
VT2  lt2  0 0
VT3  lt3  0 0
VT4  lt4  0 0
VT5  lt5  0 0
VT6  lt6  0 0
VT7  lt7  0 0
VT8  lt8  0 0
VT9  lt9  0 0
VT10 lt10 0 0
VT11 lt11 0 0
VT12 lt12 0 0
VT13 lt13 0 0
VT14 lt14 0 0
VT15 lt15 0 0
VT16 lt16 0 0
VT17 lt17 0 0
VT18 lt18 0 0
VT19 lt19 0 0
VT20 lt20 0 0
VT21 lt21 0 0
VT22 lt22 0 0
VT23 lt23 0 0
VT24 lt24 0 0
VT25 lt25 0 0
VT26 lt26 0 0
VT27 lt27 0 0
VT28 lt28 0 0
VT29 lt29 0 0
VT30 lt30 0 0

VB0  lb0  0 0
VB1  lb1  0 0
VB2  lb2  0 0
VB3  lb3  0 0
VB4  lb4  0 0

.control
set vccd_level = $&vccd_value

* codes 0, 512 and 1023 in one range
let span_v = vector(2)
let mid_mv = vector(2)
let lo_v   = vector(2)
let hi_v   = vector(2)
let range  = 0
while range < 2
  if range = 1
    alter VVOFS dc = $&centre_b
  end

  foreach name vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vb0 vb1 vb2 vb3 vb4
    alter $name dc = 0
  end
  op
  let lo_v[range] = v(ref)

  alter vt15 dc = $vccd_level
  alter vt14 dc = $vccd_level
  alter vt13 dc = $vccd_level
  alter vt12 dc = $vccd_level
  alter vt11 dc = $vccd_level
  alter vt10 dc = $vccd_level
  alter vt9  dc = $vccd_level
  alter vt8  dc = $vccd_level
  alter vt7  dc = $vccd_level
  alter vt6  dc = $vccd_level
  alter vt5  dc = $vccd_level
  alter vt4  dc = $vccd_level
  alter vt3  dc = $vccd_level
  alter vt2  dc = $vccd_level
  alter vt1  dc = $vccd_level
  alter vt0  dc = $vccd_level
  op
  let mid_mv[range] = (v(ref) - v(vofs)) * 1000

  foreach name vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vb0 vb1 vb2 vb3 vb4
    alter $name dc = $vccd_level
  end
  op
  let hi_v[range] = v(ref)
  let span_v[range] = (hi_v[range] - lo_v[range]) * 1024 / 1023
  let range = range + 1
end

let span_a_v = span_v[0]
let span_b_v = span_v[1]
let mid_a_mv = mid_mv[0]
let mid_b_mv = mid_mv[1]
let window_lo_a_v = lo_v[0]
let window_hi_a_v = hi_v[0]
let window_lo_b_v = lo_v[1]
let window_hi_b_v = hi_v[1]
print span_a_v span_b_v mid_a_mv mid_b_mv
print window_lo_a_v window_hi_a_v window_lo_b_v window_hi_b_v
.endc

.end
