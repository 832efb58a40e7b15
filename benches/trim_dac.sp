proquad trim DAC testbench
* Both mixers with their DACs on the shared load, LO off, baseband at its common mode from
* 50 ohm. A DC sweep of each path's code reads the DAC current as the differential voltage of
* the quad common sources, and a 1 mV baseband step gives the same for an input offset, so
* the post script refers every code to the baseband input.
.option klu
.include ../circuits/proquad.spice

.param bb_cm=1.13

* supply and bias as the bias block makes them
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ribias vdd ibias 1meg
vband band 0 0
ven en 0 {vdd}
xbias vdd 0 ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn bias

* LO inputs held, so the quads sit at qbias through their coupling
vlo lo 0 {vdd/2}

* baseband: common mode and a differential step on each path through 50 ohm
vstep_i step_i 0 0
vstep_q step_q 0 0
bbip bip_gen 0 v={bb_cm} + v(step_i)/2
bbin bin_gen 0 v={bb_cm} - v(step_i)/2
bbqp bqp_gen 0 v={bb_cm} + v(step_q)/2
bbqn bqn_gen 0 v={bb_cm} - v(step_q)/2
rbip bip_gen bb_ip 50
rbin bin_gen bb_in 50
rbqp bqp_gen bb_qp 50
rbqn bqn_gen bb_qn 50

* codes: each switch line at vdd or 0 from the code's sign and magnitude, through 1 kohm
vcode_i code_i 0 0
vcode_q code_q 0 0
.func trim_pbit(code, w) {code > 0.5 ? floor((code + 0.5)/w) - 2*floor((code + 0.5)/(2*w)) : 0}
.func trim_nbit(code, w) {code < -0.5 ? floor((0.5 - code)/w) - 2*floor((0.5 - code)/(2*w)) : 0}
btip0 tip0_gen 0 v={vdd}*trim_pbit(v(code_i), 1)
rtip0 tip0_gen trim_ip0 1k
btip1 tip1_gen 0 v={vdd}*trim_pbit(v(code_i), 2)
rtip1 tip1_gen trim_ip1 1k
btip2 tip2_gen 0 v={vdd}*trim_pbit(v(code_i), 4)
rtip2 tip2_gen trim_ip2 1k
btip3 tip3_gen 0 v={vdd}*trim_pbit(v(code_i), 8)
rtip3 tip3_gen trim_ip3 1k
btip4 tip4_gen 0 v={vdd}*trim_pbit(v(code_i), 16)
rtip4 tip4_gen trim_ip4 1k
btip5 tip5_gen 0 v={vdd}*trim_pbit(v(code_i), 32)
rtip5 tip5_gen trim_ip5 1k
btin0 tin0_gen 0 v={vdd}*trim_nbit(v(code_i), 1)
rtin0 tin0_gen trim_in0 1k
btin1 tin1_gen 0 v={vdd}*trim_nbit(v(code_i), 2)
rtin1 tin1_gen trim_in1 1k
btin2 tin2_gen 0 v={vdd}*trim_nbit(v(code_i), 4)
rtin2 tin2_gen trim_in2 1k
btin3 tin3_gen 0 v={vdd}*trim_nbit(v(code_i), 8)
rtin3 tin3_gen trim_in3 1k
btin4 tin4_gen 0 v={vdd}*trim_nbit(v(code_i), 16)
rtin4 tin4_gen trim_in4 1k
btin5 tin5_gen 0 v={vdd}*trim_nbit(v(code_i), 32)
rtin5 tin5_gen trim_in5 1k
btqp0 tqp0_gen 0 v={vdd}*trim_pbit(v(code_q), 1)
rtqp0 tqp0_gen trim_qp0 1k
btqp1 tqp1_gen 0 v={vdd}*trim_pbit(v(code_q), 2)
rtqp1 tqp1_gen trim_qp1 1k
btqp2 tqp2_gen 0 v={vdd}*trim_pbit(v(code_q), 4)
rtqp2 tqp2_gen trim_qp2 1k
btqp3 tqp3_gen 0 v={vdd}*trim_pbit(v(code_q), 8)
rtqp3 tqp3_gen trim_qp3 1k
btqp4 tqp4_gen 0 v={vdd}*trim_pbit(v(code_q), 16)
rtqp4 tqp4_gen trim_qp4 1k
btqp5 tqp5_gen 0 v={vdd}*trim_pbit(v(code_q), 32)
rtqp5 tqp5_gen trim_qp5 1k
btqn0 tqn0_gen 0 v={vdd}*trim_nbit(v(code_q), 1)
rtqn0 tqn0_gen trim_qn0 1k
btqn1 tqn1_gen 0 v={vdd}*trim_nbit(v(code_q), 2)
rtqn1 tqn1_gen trim_qn1 1k
btqn2 tqn2_gen 0 v={vdd}*trim_nbit(v(code_q), 4)
rtqn2 tqn2_gen trim_qn2 1k
btqn3 tqn3_gen 0 v={vdd}*trim_nbit(v(code_q), 8)
rtqn3 tqn3_gen trim_qn3 1k
btqn4 tqn4_gen 0 v={vdd}*trim_nbit(v(code_q), 16)
rtqn4 tqn4_gen trim_qn4 1k
btqn5 tqn5_gen 0 v={vdd}*trim_nbit(v(code_q), 32)
rtqn5 tqn5_gen trim_qn5 1k

xmixi 0 lo lo bb_ip bb_in if_p if_n nmix qbias
+ trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 mixer
xmixq 0 lo lo bb_qp bb_qn if_p if_n nmix qbias
+ trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5 mixer
xout vdd 0 if_p if_n out_p out_n nbias pwrdn out_buffer
xrif 0 if_p if_n route_if
xrbias 0 nbias ngm nswing nmix sel_lo sel_hi pwrdn route_bias

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p

.control
set wr_singlescale
set wr_vecnames
dc vcode_i -63 63 1
let dac_i = v(xmixi.com_p) - v(xmixi.com_n)
wrdata trim_dac_i.txt dac_i
dc vcode_q -63 63 1
let dac_q = v(xmixq.com_p) - v(xmixq.com_n)
wrdata trim_dac_q.txt dac_q
dc vstep_i -1m 1m 1m
let input_i = v(xmixi.com_p) - v(xmixi.com_n)
wrdata trim_dac_step_i.txt input_i
dc vstep_q -1m 1m 1m
let input_q = v(xmixq.com_p) - v(xmixq.com_n)
wrdata trim_dac_step_q.txt input_q
.endc
.end
