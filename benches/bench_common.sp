* ==============================================================================
* bench_common.sp -- bench current, window centres and comparison time
* ==============================================================================

* window centres, the midpoint of each range's held ends at tt (frontend_linearity)
.param vofs_a = 2.176
.param vofs_b = 0.727

* Every comparison is made t_compare after the strobe's rising edge, so that
* ref and the preamplifier recover from the held input's last move. The
* trigger period leaves ref 49 ns to settle after the controller's sclk edge
* at t_compare + 6 ns. The co-simulation wrapper takes both values from here.
.param    t_compare    = 25n
.param    t_trigger    = 80n
.csparam compare_time = {t_compare}

* bench current, 1.2 V across a kit res_high_po, mirrored in
VBANDGAP bandgap 0 1.2
XRSENSE  bandgap sense 0 sky130_fd_pr__res_high_po w=0.35 l=119
VSENSE   sense 0 0
FBIAS    vdd ibias VSENSE 1
