proquad LO chain testbench
* Whole modulator with the baseband at its common mode, so the buffers drive the real
* quad gates. 30 ns settling, then a 20 ns record of whole LO periods.
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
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

* baseband held at the common mode through 50 ohm
vbb bb_gen 0 {bb_cm}
rbip bb_gen bb_ip 50
rbin bb_gen bb_in 50
rbqp bb_gen bb_qp 50
rbqn bb_gen bb_qn 50

* band select
vband band_gen 0 {band*vdd}
rband band_gen band 1k

xdut vdd 0 lo_in bb_ip bb_in bb_qp bb_qn band out_p out_n ibias proquad

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p

.save v(xdut.lo_p) v(xdut.lo_n) v(xdut.vcm)
+ v(xdut.xmixi.gate_p) v(xdut.xmixi.gate_n) v(xdut.xmixq.gate_p) v(xdut.xmixq.gate_n)
+ v(xdut.xqgen.xlow.s0) v(xdut.xqgen.xlow.a0) v(xdut.xqgen.xhigh.s0) v(xdut.xqgen.xhigh.a0)

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 50n 30n 4p
let lo_d = v(xdut.lo_p) - v(xdut.lo_n)
let quad_i = v(xdut.xmixi.gate_p) - v(xdut.xmixi.gate_n)
let quad_q = v(xdut.xmixq.gate_p) - v(xdut.xmixq.gate_n)
let sw_low = v(xdut.xqgen.xlow.s0) - v(xdut.xqgen.xlow.a0)
let in_low = v(xdut.xqgen.xlow.a0) - v(xdut.vcm)
let sw_high = v(xdut.xqgen.xhigh.s0) - v(xdut.xqgen.xhigh.a0)
let in_high = v(xdut.xqgen.xhigh.a0) - v(xdut.vcm)
wrdata lo_chain.txt lo_d quad_i quad_q sw_low in_low sw_high in_high
.endc
.end
