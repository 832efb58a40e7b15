* proquad in its application: supply, bench current, LO and the quadrature baseband from
* 50 ohm, band select and en through a pad driver's resistance, and the PA driver load.
* Shared by the sideband, settling and turn-on benches, which set the parameters. en is
* high from the start when en_rise is 0, and otherwise rises at en_rise with a 1 ns edge.

* supply and bench bias current
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ribias vdd ibias 1meg
* the macro's own supply pin, for its current alone
vpin vdd vdd_pin 0

* LO: 0 dBm available from 50 ohm, third harmonic at its limit and worst phase
vlo lo_gen lo_h3 sin(0 {lo_open} {flo})
vlo3 lo_h3 0 sin(0 {lo_open*pwr(10, lo_h3_dbc/20)} {3*flo} 0 0 {lo_h3_phase})
rlo lo_gen lo_in 50

* baseband: I leads Q by 90 degrees, 300 mV peak differential each, 50 ohm a side
* With bb_start set, the baseband holds its common mode until then and starts from zero
* crossings, I a quarter period ahead, because a sine source sits at its phase until its delay.
.param bb_start=0
.param bb_delay_i={bb_start > 0 ? bb_start - 0.25/fbb : 0}
.param bb_phase_i={bb_start > 0 ? 0 : 90}
vbip bip_gen 0 sin({bb_cm} {bb_peak} {fbb} {bb_delay_i} 0 {bb_phase_i})
vbin bin_gen 0 sin({bb_cm} {-bb_peak} {fbb} {bb_delay_i} 0 {bb_phase_i})
vbqp bqp_gen 0 sin({bb_cm} {bb_peak} {fbb} {bb_start} 0 0)
vbqn bqn_gen 0 sin({bb_cm} {-bb_peak} {fbb} {bb_start} 0 0)
rbip bip_gen bb_ip 50
rbin bin_gen bb_in 50
rbqp bqp_gen bb_qp 50
rbqn bqn_gen bb_qn 50

* band select and en, CMOS levels through the pad driver's resistance
vband band_gen 0 {band*vdd}
rband band_gen band 1k
ven en_gen 0 pwl(0 {en_rise > 0 ? 0 : vdd} {max(en_rise, 1n)} {en_rise > 0 ? 0 : vdd} {max(en_rise, 1n) + 1n} {vdd})
ren en_gen en 1k

* trim DAC switch lines, zero code unless the deck sets one
.include trim_drive.inc

xdut vdd_pin 0 lo_in bb_ip bb_in bb_qp bb_qn band en out_p out_n ibias
+ trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5 proquad

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p
