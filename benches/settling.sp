proquad settling testbench
* The sideband bench run on: its record 30 ns after the LO starts, and a late one 400 ns
* after that, compared tone by tone by the post measurement. The time step is up to 8 ps,
* twice the sideband deck's, because both records share it and their difference moved by
* under 0.2 dB against 4 ps.
.option klu
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param fbb=20e6
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
.param bb_peak=0.15
.param lo_open=0.632
.param lo_h3_dbc=-50
.param en_rise=0

.include modulator_drive.inc

.save v(out_p) v(out_n)

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 480n 30n 8p
wrdata settling.txt v(out_p) v(out_n)
.endc
.end
