proquad power-down and turn-on testbench
* LO and baseband run from the start with en low. The supply current is averaged once the
* power-down has settled, then en rises and the output is recorded until it has settled.
* A 20 ps step gave the same turn-on times as 10 ps (ss_cold and ff_hot, 1.8 GHz).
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
.param en_rise=300n

.include modulator_drive.inc

.save v(out_p) v(out_n) i(vpin)

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 5p 1.6u 0 20p
meas tran pd_supply_a avg i(vpin) from=200n to=300n
let pd_supply_ua = pd_supply_a*1e6
print pd_supply_ua
wrdata turnon.txt v(out_p) v(out_n)
.endc
.end
