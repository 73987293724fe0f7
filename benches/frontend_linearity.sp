frontend_linearity -- held against probe across both ranges
* ==============================================================================
* frontend_linearity.sp -- end-point fit of held against probe
* ==============================================================================

.include $ROOT/benches/bench_common.sp
.include $ROOT/circuits/geode_bias.sp
.include $ROOT/circuits/geode_buffer.sp
.include $ROOT/circuits/geode_th.sp
.include $ROOT/circuits/geode_comp.sp

.param level     = 1.75
.param ref_level = 2.2
.param edge      = 5n

* ------------------------------------------------------------------------------
* Supplies, bias and front end
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VCCD vccd 0 {vccd}

XBIAS ibias ib_buf ib_comp ib_dac vdd 0 geode_bias
VDAC  vdd ib_dac 1.2

VPROBE probe_source 0 {level}
RPROBE probe_source probe 50

XBUFFER probe fe ib_buf vdd 0 geode_buffer
XTH     fe held strobe vdd 0 geode_th
XCOMP   held ref clk dout ib_comp vdd vccd 0 geode_comp
VREF    ref 0 {ref_level}

* strobe as in the channel, clk held low so held is read before any comparison
VSTROBE strobe_source 0 pwl(0 0 {edge} 0 {edge+0.1n} {vdd})
RSTROBE strobe_source strobe 50
VCLK    clk_source 0 0
RCLK    clk_source clk 50

.nodeset v(xcomp.decision)=0
.options reltol=1e-5 vntol=1e-7

.control
set noaskquit
save v(held) v(fe)

* every vector is made before any analysis, so it lives in the constant plot
let probe_a = vector(5)
let probe_a[0] = 1.4
let probe_a[1] = 1.575
let probe_a[2] = 1.75
let probe_a[3] = 1.925
let probe_a[4] = 2.1
let probe_b = probe_a - 1.5
let held_a   = vector(5)
let held_b   = vector(5)
let pedestal = vector(10)
let level    = 0
let ref_now  = 0
let k        = 0
let range    = 0
let lsb      = 0.9/1024
let read_at  = 5e-9 + compare_time - 0.5e-9
let before   = 5e-9 - 0.05e-9
let stop_at  = read_at + 0.2e-9

* ------------------------------------------------------------------------------
* Held level just before the comparison, at each probe level
* ------------------------------------------------------------------------------

while range < 2
  let k = 0
  while k < 5
    if range = 0
      let level = probe_a[k]
    else
      let level = probe_b[k]
    end
    let ref_now = level + 0.45
    alterparam level     = $&level
    alterparam ref_level = $&ref_now
    reset
    tran 20p $&stop_at 0 50p
    meas tran held_read find v(held) at=$&read_at
    meas tran fe_read   find v(fe)   at=$&before
    if range = 0
      let held_a[k] = held_read
    else
      let held_b[k] = held_read
    end
    let pedestal[5*range + k] = 1000*(held_read - fe_read)
    let k = k + 1
  end
  let range = range + 1
end

* ------------------------------------------------------------------------------
* End-point fit in codes of 0.9 V / 1024
* ------------------------------------------------------------------------------

let line_a = held_a[0] + (held_a[4] - held_a[0])*(probe_a - probe_a[0])/(probe_a[4] - probe_a[0])
let line_b = held_b[0] + (held_b[4] - held_b[0])*(probe_b - probe_b[0])/(probe_b[4] - probe_b[0])
let bow_a = (held_a - line_a)/lsb
let bow_b = (held_b - line_b)/lsb
let nonlinearity_a_codes = vecmax(abs(bow_a))
let nonlinearity_b_codes = vecmax(abs(bow_b))
let nonlinearity_codes = max(nonlinearity_a_codes, nonlinearity_b_codes)
let gain_a = (held_a[4] - held_a[0])/(probe_a[4] - probe_a[0])
let gain_b = (held_b[4] - held_b[0])/(probe_b[4] - probe_b[0])
let shift_a_mv = 1000*(held_a[2] - probe_a[2])
let shift_b_mv = 1000*(held_b[2] - probe_b[2])
let pedestal_min_mv = vecmin(pedestal)
let pedestal_max_mv = vecmax(pedestal)
let held_a_lo_v = held_a[0]
let held_a_hi_v = held_a[4]
let held_b_lo_v = held_b[0]
let held_b_hi_v = held_b[4]
print bow_a bow_b pedestal
echo "nonlinearity_a_codes = $&nonlinearity_a_codes"
echo "nonlinearity_b_codes = $&nonlinearity_b_codes"
echo "nonlinearity_codes = $&nonlinearity_codes"
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "shift_a_mv = $&shift_a_mv"
echo "shift_b_mv = $&shift_b_mv"
echo "pedestal_min_mv = $&pedestal_min_mv"
echo "pedestal_max_mv = $&pedestal_max_mv"
echo "held_a_lo_v = $&held_a_lo_v"
echo "held_a_hi_v = $&held_a_hi_v"
echo "held_b_lo_v = $&held_b_lo_v"
echo "held_b_hi_v = $&held_b_hi_v"
.endc
.end
