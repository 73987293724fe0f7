dac_settle -- ref after code steps at the trigger period
* ==============================================================================
* dac_settle.sp -- ref after code steps at the trigger period
* ==============================================================================

.include $ROOT/benches/dac_harness.sp

* ------------------------------------------------------------------------------
* Code sequence 0, 1023, 0, 480, 544, 480, one code a segment
* ------------------------------------------------------------------------------

* Codes 480 and 544 are 64 codes either side of midscale. Each line group
* follows the thermometer and binary bits of the sequence.
.param segment = 400n
.csparam segment_s = {segment}
.csparam settle_s  = {t_trigger - t_compare - 6n}

VGROUPLOW  group_low  0 PWL(0 0 {segment} 0 {segment+0.1n} {vccd}
+ {2*segment} {vccd} {2*segment+0.1n} 0 {3*segment} 0 {3*segment+0.1n} {vccd})
VGROUPMID  group_mid  0 PWL(0 0 {segment} 0 {segment+0.1n} {vccd}
+ {2*segment} {vccd} {2*segment+0.1n} 0 {4*segment} 0 {4*segment+0.1n} {vccd}
+ {5*segment} {vccd} {5*segment+0.1n} 0)
VGROUPHIGH group_high 0 PWL(0 0 {segment} 0 {segment+0.1n} {vccd}
+ {2*segment} {vccd} {2*segment+0.1n} 0)

VT0  lt0  group_low 0
VT1  lt1  group_low 0
VT2  lt2  group_low 0
VT3  lt3  group_low 0
VT4  lt4  group_low 0
VT5  lt5  group_low 0
VT6  lt6  group_low 0
VT7  lt7  group_low 0
VT8  lt8  group_low 0
VT9  lt9  group_low 0
VT10 lt10 group_low 0
VT11 lt11 group_low 0
VT12 lt12 group_low 0
VT13 lt13 group_low 0
VT14 lt14 group_low 0
VT15 lt15 group_mid 0
VT16 lt16 group_mid 0
VT17 lt17 group_high 0
VT18 lt18 group_high 0
VT19 lt19 group_high 0
VT20 lt20 group_high 0
VT21 lt21 group_high 0
VT22 lt22 group_high 0
VT23 lt23 group_high 0
VT24 lt24 group_high 0
VT25 lt25 group_high 0
VT26 lt26 group_high 0
VT27 lt27 group_high 0
VT28 lt28 group_high 0
VT29 lt29 group_high 0
VT30 lt30 group_high 0
VB0  lb0  group_high 0
VB1  lb1  group_high 0
VB2  lb2  group_high 0
VB3  lb3  group_high 0
VB4  lb4  group_high 0

.control
save v(ref)
let lsb    = 0.9/1024
let error  = vector(10)
let k      = 0
let range  = 0
let step   = 0
let at     = 0
let final  = 0
let stop   = 0

* ------------------------------------------------------------------------------
* ref one settle time after each step, against the end of its segment
* ------------------------------------------------------------------------------

while range < 2
  if range = 1
    alter VVOFS dc = $&centre_b
  end
  let stop = 6*segment_s
  tran 0.1n $&stop 0 0.5n
  let step = 1
  while step < 6
    let at    = step*segment_s + settle_s
    let final = (step + 1)*segment_s - 1e-9
    meas tran ref_settle find v(ref) at=$&at
    meas tran ref_final  find v(ref) at=$&final
    let error[5*range + step - 1] = (ref_settle - ref_final)/lsb
    let step = step + 1
  end
  let range = range + 1
end

print error
let settle_a_lsb = vecmax(abs(error[0,4]))
let settle_b_lsb = vecmax(abs(error[5,9]))
let settle_lsb   = max(settle_a_lsb, settle_b_lsb)
echo "settle_a_lsb = $&settle_a_lsb"
echo "settle_b_lsb = $&settle_b_lsb"
echo "settle_lsb = $&settle_lsb"
.endc

.end
