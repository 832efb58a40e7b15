* proquad driven by the LO alone: supply, bench current, LO from 50 ohm with its third
* harmonic, baseband held at its common mode, band select, and the PA driver load.
* Shared by the LO chain and quadrature generator benches, which set the parameters.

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

* en held high through the pad driver's resistance
ven en_gen 0 {vdd}
ren en_gen en 1k

* trim DAC switch lines at zero code
.include trim_drive.inc

xdut vdd 0 lo_in bb_ip bb_in bb_qp bb_qn band en out_p out_n ibias
+ trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5 proquad

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p
