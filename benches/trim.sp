proquad trim leakage testbench
* Whole modulator with the baseband at its common mode, so its output at the LO is the
* leakage, while the DAC codes step through the schedule of trim_drive.inc. The baseband may
* start at bb_start for a record of the wanted sideband. proquad/trim_bench.py sets the
* schedule and the start, and moves the stop time to its last window.
.option klu
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param fbb=100e6
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
.param bb_peak=0.15
.param lo_open=0.632
.param lo_h3_dbc=-50
.param en_rise=0

.include modulator_drive.inc

* baseband held at its common mode for the whole run unless the bench starts it
.param bb_start=1

.save v(out_p) v(out_n)

* The analysis runs from the control block alone, because a .tran card would run it twice.
* An 8 ps step, because the records are judged against each other and to -60 dBc.
.control
set wr_singlescale
set wr_vecnames
tran 2p 40n 9n 8p
wrdata trim.txt v(out_p) v(out_n)
.endc
.end
