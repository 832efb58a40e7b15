proquad quadrature generator testbench
* Whole modulator with the drawn qgen, baseband held at its common mode, so the generator
* sees the balun's drive and both LO buffers' inputs. The other blocks are their schematics.
* 30 ns settling, then a 20 ns record of whole LO periods.
.include ../circuits/bias.spice
.include ../circuits/lo_balun.spice
.include ../circuits/lo_buffer.spice
.include ../circuits/mixer.spice
.include ../circuits/out_buffer.spice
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

.save v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n)

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 50n 30n 4p
let li_d = v(xdut.li_p) - v(xdut.li_n)
let lq_d = v(xdut.lq_p) - v(xdut.lq_n)
wrdata qgen.txt li_d lq_d
.endc
.end
