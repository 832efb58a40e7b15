proquad sideband testbench
* Whole modulator, coherent transient: 30 ns settling, then one 50 ns record.
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param fbb=20e6
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
.param bb_peak=0.15
.param lo_open=0.632
.param lo_h3_dbc=-50

* supply and bench bias current
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ribias vdd ibias 1meg

* LO: 0 dBm available from 50 ohm, third harmonic at its limit and worst phase
vlo lo_gen lo_h3 sin(0 {lo_open} {flo})
vlo3 lo_h3 0 sin(0 {lo_open*pwr(10, lo_h3_dbc/20)} {3*flo} 0 0 {lo_h3_phase})
rlo lo_gen lo_in 50

* baseband: I leads Q by 90 degrees, 300 mV peak differential each, 50 ohm a side
vbip bip_gen 0 sin({bb_cm} {bb_peak} {fbb} 0 0 90)
vbin bin_gen 0 sin({bb_cm} {-bb_peak} {fbb} 0 0 90)
vbqp bqp_gen 0 sin({bb_cm} {bb_peak} {fbb} 0 0 0)
vbqn bqn_gen 0 sin({bb_cm} {-bb_peak} {fbb} 0 0 0)
rbip bip_gen bb_ip 50
rbin bin_gen bb_in 50
rbqp bqp_gen bb_qp 50
rbqn bqn_gen bb_qn 50

* band select, CMOS level through the pad driver's resistance
vband band_gen 0 {band*vdd}
rband band_gen band 1k

xdut vdd 0 lo_in bb_ip bb_in bb_qp bb_qn band out_p out_n ibias proquad

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p

.save v(out_p) v(out_n) i(vdd)
+ @m.xdut.xbias.xgm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsws.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmxs.msky130_fd_pr__pfet_01v8[id]
.csparam supply_volts={vdd}

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 80n 30n 4p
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
wrdata sideband.txt v(out_p) v(out_n)
.endc
.end
