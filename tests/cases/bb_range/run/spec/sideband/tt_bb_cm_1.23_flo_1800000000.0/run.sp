proquad sideband testbench
.param vdd=1.8
.param bb_cm=1.23
.param flo=1800000000.0
.param flo=1.8e9
.param fbb=20e6
.param bb_cm=1.13
.param bb_peak=0.15
.param lo_open=0.632
vbip bip_gen 0 sin({bb_cm} {bb_peak} {fbb} 0 0 90)
.param vdd=1.8
.param bb_cm=1.23
.param flo=1800000000.0
.end
