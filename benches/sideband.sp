proquad sideband testbench
* Whole modulator, coherent transient: 30 ns settling, then one 50 ns record.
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

.save v(out_p) v(out_n) i(vdd)
+ @m.xdut.xbias.xgm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsws.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmxs.msky130_fd_pr__pfet_01v8[id]
.csparam supply_volts={vdd}

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 80n 30n 8p
* reference currents at the start of the record
meas tran ref_gm_a find @m.xdut.xbias.xgm1.msky130_fd_pr__nfet_01v8[id] at=30.1n
meas tran ref_swing_a find @m.xdut.xbias.xsws.msky130_fd_pr__pfet_01v8[id] at=30.1n
meas tran ref_mix_a find @m.xdut.xbias.xmxs.msky130_fd_pr__pfet_01v8[id] at=30.1n
let ref_gm_ua = ref_gm_a*1e6
let ref_swing_ua = ref_swing_a*1e6
let ref_mix_ua = ref_mix_a*1e6
print ref_gm_ua ref_swing_ua ref_mix_ua
meas tran supply_a avg i(vdd) from=30n to=80n
let power_mw = -supply_a*supply_volts*1000
print power_mw
* output common mode, for the PA driver's coupling
meas tran out_p_v avg v(out_p) from=30n to=80n
meas tran out_n_v avg v(out_n) from=30n to=80n
let out_cm_v = (out_p_v + out_n_v)/2
print out_cm_v
wrdata sideband.txt v(out_p) v(out_n)
.endc
.end
