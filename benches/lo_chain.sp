proquad LO chain testbench
* Whole modulator with the baseband at its common mode, so the buffers drive the real
* quad gates. 30 ns settling, then a 20 ns record of whole LO periods.
.option klu
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
.param lo_open=0.632
.param lo_h3_dbc=-50

.include lo_drive.inc

.save v(xdut.lo_p) v(xdut.lo_n) v(xdut.vcm)
+ v(xdut.xmixi.gate_p) v(xdut.xmixi.gate_n) v(xdut.xmixq.gate_p) v(xdut.xmixq.gate_n)
+ v(xdut.xqgen.switch_low) v(xdut.xqgen.filter_low) v(xdut.xqgen.switch_high) v(xdut.xqgen.filter_high)
+ v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n)
+ @m.xdut.xbias.xgm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsws.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmxs.msky130_fd_pr__pfet_01v8[id]

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
* An 8 ps step moved no LO chain row by more than 0.02 dB against 4 ps (design notes).
tran 2p 50n 30n 8p
* reference currents at the start of the record
meas tran ref_gm_a find @m.xdut.xbias.xgm1.msky130_fd_pr__nfet_01v8[id] at=30.1n
meas tran ref_swing_a find @m.xdut.xbias.xsws.msky130_fd_pr__pfet_01v8[id] at=30.1n
meas tran ref_mix_a find @m.xdut.xbias.xmxs.msky130_fd_pr__pfet_01v8[id] at=30.1n
let ref_gm_ua = ref_gm_a*1e6
let ref_swing_ua = ref_swing_a*1e6
let ref_mix_ua = ref_mix_a*1e6
print ref_gm_ua ref_swing_ua ref_mix_ua
let lo_d = v(xdut.lo_p) - v(xdut.lo_n)
let buffer_i = v(xdut.li_p) - v(xdut.li_n)
let buffer_q = v(xdut.lq_p) - v(xdut.lq_n)
let quad_i = v(xdut.xmixi.gate_p) - v(xdut.xmixi.gate_n)
let quad_q = v(xdut.xmixq.gate_p) - v(xdut.xmixq.gate_n)
let sw_low = v(xdut.xqgen.switch_low) - v(xdut.xqgen.filter_low)
let in_low = v(xdut.xqgen.filter_low) - v(xdut.vcm)
let sw_high = v(xdut.xqgen.switch_high) - v(xdut.xqgen.filter_high)
let in_high = v(xdut.xqgen.filter_high) - v(xdut.vcm)
wrdata lo_chain.txt lo_d buffer_i buffer_q quad_i quad_q sw_low in_low sw_high in_high
.endc
.end
