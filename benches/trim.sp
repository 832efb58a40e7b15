proquad trim leakage testbench
* Whole modulator with the baseband at its common mode, so the output at the LO is the leakage.
* The DAC codes step through the schedule of benches/trim_drive.inc while the record runs.
* proquad/trim_bench.py sets the schedule and moves the stop time to its last window.
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param fbb=20e6
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
.param bb_peak=0
.param lo_open=0.632
.param lo_h3_dbc=-50
.param en_rise=0

.include modulator_drive.inc

.save v(out_p) v(out_n)

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 51n 30n 4p
wrdata trim.txt v(out_p) v(out_n)
.endc
.end
