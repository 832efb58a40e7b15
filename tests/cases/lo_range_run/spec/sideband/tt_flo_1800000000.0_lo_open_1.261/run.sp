proquad sideband testbench
.param vdd=1.8
.param flo=1800000000.0
.param lo_open=1.261
.param flo=1.8e9
.param lo_open=0.632
vlo lo_gen lo_h3 sin(0 {lo_open} {flo})
.param vdd=1.8
.param flo=1800000000.0
.param lo_open=1.261
.end
