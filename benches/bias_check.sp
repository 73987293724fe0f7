bias_check -- geode_bias output currents at the block pins
* ==============================================================================
* bias_check.sp -- geode_bias output currents at the block pins
* ==============================================================================
.include $ROOT/circuits/geode_bias.sp
vdd vdd 0 {vdd}
* ibias: 1.2 V across a kit res_high_po, mirrored in by a CCCS
vbg bg 0 1.2
XRREF bg rsense 0 sky130_fd_pr__res_high_po w=0.35 l=119
vsense rsense 0 0
fib vdd ibias vsense 1
xb ibias ib_buf ib_comp ib_dac vdd 0 geode_bias
vl1 vdd p1 1.2
vm1 p1 ib_buf 0
vm2 p1 ib_comp 0
vm3 p1 ib_dac 0
.control
op
let iref = i(vsense)*1e6
let ibuf = i(vm1)*1e6
echo "iref_ua = $&iref"
echo "ibuf_ua = $&ibuf"
print v(ibias) v(xb.ngate)
.endc
.end
