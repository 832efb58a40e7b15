* Trim DAC switch lines of both mixers, as the register drives them: each line from a
* real-edged source through 1 kohm. Codes are sign and magnitude, -63 to 63, positive to
* the p side. code_i and code_q hold from the start, and code_i1 to code_i3 (code_q1 to
* code_q3) take over at code_t1 to code_t3 with code_edge edges, for the trim search.

.param code_i=0 code_q=0
.param code_i1=0 code_q1=0 code_i2=0 code_q2=0 code_i3=0 code_q3=0
.param code_t1=1 code_t2=2 code_t3=3 code_edge=100p

* switch line level of bit weight w for a code, on the p and the n side
.func trim_pbit(code, w) {code > 0 ? floor(code/w) - 2*floor(code/(2*w)) : 0}
.func trim_nbit(code, w) {code < 0 ? floor(-code/w) - 2*floor(-code/(2*w)) : 0}

* I path, p side
vtip0 tip0_gen 0 pwl(0 {vdd*trim_pbit(code_i, 1)} {code_t1} {vdd*trim_pbit(code_i, 1)} {code_t1+code_edge} {vdd*trim_pbit(code_i1, 1)} {code_t2} {vdd*trim_pbit(code_i1, 1)} {code_t2+code_edge} {vdd*trim_pbit(code_i2, 1)} {code_t3} {vdd*trim_pbit(code_i2, 1)} {code_t3+code_edge} {vdd*trim_pbit(code_i3, 1)})
rtip0 tip0_gen trim_ip0 1k
vtip1 tip1_gen 0 pwl(0 {vdd*trim_pbit(code_i, 2)} {code_t1} {vdd*trim_pbit(code_i, 2)} {code_t1+code_edge} {vdd*trim_pbit(code_i1, 2)} {code_t2} {vdd*trim_pbit(code_i1, 2)} {code_t2+code_edge} {vdd*trim_pbit(code_i2, 2)} {code_t3} {vdd*trim_pbit(code_i2, 2)} {code_t3+code_edge} {vdd*trim_pbit(code_i3, 2)})
rtip1 tip1_gen trim_ip1 1k
vtip2 tip2_gen 0 pwl(0 {vdd*trim_pbit(code_i, 4)} {code_t1} {vdd*trim_pbit(code_i, 4)} {code_t1+code_edge} {vdd*trim_pbit(code_i1, 4)} {code_t2} {vdd*trim_pbit(code_i1, 4)} {code_t2+code_edge} {vdd*trim_pbit(code_i2, 4)} {code_t3} {vdd*trim_pbit(code_i2, 4)} {code_t3+code_edge} {vdd*trim_pbit(code_i3, 4)})
rtip2 tip2_gen trim_ip2 1k
vtip3 tip3_gen 0 pwl(0 {vdd*trim_pbit(code_i, 8)} {code_t1} {vdd*trim_pbit(code_i, 8)} {code_t1+code_edge} {vdd*trim_pbit(code_i1, 8)} {code_t2} {vdd*trim_pbit(code_i1, 8)} {code_t2+code_edge} {vdd*trim_pbit(code_i2, 8)} {code_t3} {vdd*trim_pbit(code_i2, 8)} {code_t3+code_edge} {vdd*trim_pbit(code_i3, 8)})
rtip3 tip3_gen trim_ip3 1k
vtip4 tip4_gen 0 pwl(0 {vdd*trim_pbit(code_i, 16)} {code_t1} {vdd*trim_pbit(code_i, 16)} {code_t1+code_edge} {vdd*trim_pbit(code_i1, 16)} {code_t2} {vdd*trim_pbit(code_i1, 16)} {code_t2+code_edge} {vdd*trim_pbit(code_i2, 16)} {code_t3} {vdd*trim_pbit(code_i2, 16)} {code_t3+code_edge} {vdd*trim_pbit(code_i3, 16)})
rtip4 tip4_gen trim_ip4 1k
vtip5 tip5_gen 0 pwl(0 {vdd*trim_pbit(code_i, 32)} {code_t1} {vdd*trim_pbit(code_i, 32)} {code_t1+code_edge} {vdd*trim_pbit(code_i1, 32)} {code_t2} {vdd*trim_pbit(code_i1, 32)} {code_t2+code_edge} {vdd*trim_pbit(code_i2, 32)} {code_t3} {vdd*trim_pbit(code_i2, 32)} {code_t3+code_edge} {vdd*trim_pbit(code_i3, 32)})
rtip5 tip5_gen trim_ip5 1k

* I path, n side
vtin0 tin0_gen 0 pwl(0 {vdd*trim_nbit(code_i, 1)} {code_t1} {vdd*trim_nbit(code_i, 1)} {code_t1+code_edge} {vdd*trim_nbit(code_i1, 1)} {code_t2} {vdd*trim_nbit(code_i1, 1)} {code_t2+code_edge} {vdd*trim_nbit(code_i2, 1)} {code_t3} {vdd*trim_nbit(code_i2, 1)} {code_t3+code_edge} {vdd*trim_nbit(code_i3, 1)})
rtin0 tin0_gen trim_in0 1k
vtin1 tin1_gen 0 pwl(0 {vdd*trim_nbit(code_i, 2)} {code_t1} {vdd*trim_nbit(code_i, 2)} {code_t1+code_edge} {vdd*trim_nbit(code_i1, 2)} {code_t2} {vdd*trim_nbit(code_i1, 2)} {code_t2+code_edge} {vdd*trim_nbit(code_i2, 2)} {code_t3} {vdd*trim_nbit(code_i2, 2)} {code_t3+code_edge} {vdd*trim_nbit(code_i3, 2)})
rtin1 tin1_gen trim_in1 1k
vtin2 tin2_gen 0 pwl(0 {vdd*trim_nbit(code_i, 4)} {code_t1} {vdd*trim_nbit(code_i, 4)} {code_t1+code_edge} {vdd*trim_nbit(code_i1, 4)} {code_t2} {vdd*trim_nbit(code_i1, 4)} {code_t2+code_edge} {vdd*trim_nbit(code_i2, 4)} {code_t3} {vdd*trim_nbit(code_i2, 4)} {code_t3+code_edge} {vdd*trim_nbit(code_i3, 4)})
rtin2 tin2_gen trim_in2 1k
vtin3 tin3_gen 0 pwl(0 {vdd*trim_nbit(code_i, 8)} {code_t1} {vdd*trim_nbit(code_i, 8)} {code_t1+code_edge} {vdd*trim_nbit(code_i1, 8)} {code_t2} {vdd*trim_nbit(code_i1, 8)} {code_t2+code_edge} {vdd*trim_nbit(code_i2, 8)} {code_t3} {vdd*trim_nbit(code_i2, 8)} {code_t3+code_edge} {vdd*trim_nbit(code_i3, 8)})
rtin3 tin3_gen trim_in3 1k
vtin4 tin4_gen 0 pwl(0 {vdd*trim_nbit(code_i, 16)} {code_t1} {vdd*trim_nbit(code_i, 16)} {code_t1+code_edge} {vdd*trim_nbit(code_i1, 16)} {code_t2} {vdd*trim_nbit(code_i1, 16)} {code_t2+code_edge} {vdd*trim_nbit(code_i2, 16)} {code_t3} {vdd*trim_nbit(code_i2, 16)} {code_t3+code_edge} {vdd*trim_nbit(code_i3, 16)})
rtin4 tin4_gen trim_in4 1k
vtin5 tin5_gen 0 pwl(0 {vdd*trim_nbit(code_i, 32)} {code_t1} {vdd*trim_nbit(code_i, 32)} {code_t1+code_edge} {vdd*trim_nbit(code_i1, 32)} {code_t2} {vdd*trim_nbit(code_i1, 32)} {code_t2+code_edge} {vdd*trim_nbit(code_i2, 32)} {code_t3} {vdd*trim_nbit(code_i2, 32)} {code_t3+code_edge} {vdd*trim_nbit(code_i3, 32)})
rtin5 tin5_gen trim_in5 1k

* Q path, p side
vtqp0 tqp0_gen 0 pwl(0 {vdd*trim_pbit(code_q, 1)} {code_t1} {vdd*trim_pbit(code_q, 1)} {code_t1+code_edge} {vdd*trim_pbit(code_q1, 1)} {code_t2} {vdd*trim_pbit(code_q1, 1)} {code_t2+code_edge} {vdd*trim_pbit(code_q2, 1)} {code_t3} {vdd*trim_pbit(code_q2, 1)} {code_t3+code_edge} {vdd*trim_pbit(code_q3, 1)})
rtqp0 tqp0_gen trim_qp0 1k
vtqp1 tqp1_gen 0 pwl(0 {vdd*trim_pbit(code_q, 2)} {code_t1} {vdd*trim_pbit(code_q, 2)} {code_t1+code_edge} {vdd*trim_pbit(code_q1, 2)} {code_t2} {vdd*trim_pbit(code_q1, 2)} {code_t2+code_edge} {vdd*trim_pbit(code_q2, 2)} {code_t3} {vdd*trim_pbit(code_q2, 2)} {code_t3+code_edge} {vdd*trim_pbit(code_q3, 2)})
rtqp1 tqp1_gen trim_qp1 1k
vtqp2 tqp2_gen 0 pwl(0 {vdd*trim_pbit(code_q, 4)} {code_t1} {vdd*trim_pbit(code_q, 4)} {code_t1+code_edge} {vdd*trim_pbit(code_q1, 4)} {code_t2} {vdd*trim_pbit(code_q1, 4)} {code_t2+code_edge} {vdd*trim_pbit(code_q2, 4)} {code_t3} {vdd*trim_pbit(code_q2, 4)} {code_t3+code_edge} {vdd*trim_pbit(code_q3, 4)})
rtqp2 tqp2_gen trim_qp2 1k
vtqp3 tqp3_gen 0 pwl(0 {vdd*trim_pbit(code_q, 8)} {code_t1} {vdd*trim_pbit(code_q, 8)} {code_t1+code_edge} {vdd*trim_pbit(code_q1, 8)} {code_t2} {vdd*trim_pbit(code_q1, 8)} {code_t2+code_edge} {vdd*trim_pbit(code_q2, 8)} {code_t3} {vdd*trim_pbit(code_q2, 8)} {code_t3+code_edge} {vdd*trim_pbit(code_q3, 8)})
rtqp3 tqp3_gen trim_qp3 1k
vtqp4 tqp4_gen 0 pwl(0 {vdd*trim_pbit(code_q, 16)} {code_t1} {vdd*trim_pbit(code_q, 16)} {code_t1+code_edge} {vdd*trim_pbit(code_q1, 16)} {code_t2} {vdd*trim_pbit(code_q1, 16)} {code_t2+code_edge} {vdd*trim_pbit(code_q2, 16)} {code_t3} {vdd*trim_pbit(code_q2, 16)} {code_t3+code_edge} {vdd*trim_pbit(code_q3, 16)})
rtqp4 tqp4_gen trim_qp4 1k
vtqp5 tqp5_gen 0 pwl(0 {vdd*trim_pbit(code_q, 32)} {code_t1} {vdd*trim_pbit(code_q, 32)} {code_t1+code_edge} {vdd*trim_pbit(code_q1, 32)} {code_t2} {vdd*trim_pbit(code_q1, 32)} {code_t2+code_edge} {vdd*trim_pbit(code_q2, 32)} {code_t3} {vdd*trim_pbit(code_q2, 32)} {code_t3+code_edge} {vdd*trim_pbit(code_q3, 32)})
rtqp5 tqp5_gen trim_qp5 1k

* Q path, n side
vtqn0 tqn0_gen 0 pwl(0 {vdd*trim_nbit(code_q, 1)} {code_t1} {vdd*trim_nbit(code_q, 1)} {code_t1+code_edge} {vdd*trim_nbit(code_q1, 1)} {code_t2} {vdd*trim_nbit(code_q1, 1)} {code_t2+code_edge} {vdd*trim_nbit(code_q2, 1)} {code_t3} {vdd*trim_nbit(code_q2, 1)} {code_t3+code_edge} {vdd*trim_nbit(code_q3, 1)})
rtqn0 tqn0_gen trim_qn0 1k
vtqn1 tqn1_gen 0 pwl(0 {vdd*trim_nbit(code_q, 2)} {code_t1} {vdd*trim_nbit(code_q, 2)} {code_t1+code_edge} {vdd*trim_nbit(code_q1, 2)} {code_t2} {vdd*trim_nbit(code_q1, 2)} {code_t2+code_edge} {vdd*trim_nbit(code_q2, 2)} {code_t3} {vdd*trim_nbit(code_q2, 2)} {code_t3+code_edge} {vdd*trim_nbit(code_q3, 2)})
rtqn1 tqn1_gen trim_qn1 1k
vtqn2 tqn2_gen 0 pwl(0 {vdd*trim_nbit(code_q, 4)} {code_t1} {vdd*trim_nbit(code_q, 4)} {code_t1+code_edge} {vdd*trim_nbit(code_q1, 4)} {code_t2} {vdd*trim_nbit(code_q1, 4)} {code_t2+code_edge} {vdd*trim_nbit(code_q2, 4)} {code_t3} {vdd*trim_nbit(code_q2, 4)} {code_t3+code_edge} {vdd*trim_nbit(code_q3, 4)})
rtqn2 tqn2_gen trim_qn2 1k
vtqn3 tqn3_gen 0 pwl(0 {vdd*trim_nbit(code_q, 8)} {code_t1} {vdd*trim_nbit(code_q, 8)} {code_t1+code_edge} {vdd*trim_nbit(code_q1, 8)} {code_t2} {vdd*trim_nbit(code_q1, 8)} {code_t2+code_edge} {vdd*trim_nbit(code_q2, 8)} {code_t3} {vdd*trim_nbit(code_q2, 8)} {code_t3+code_edge} {vdd*trim_nbit(code_q3, 8)})
rtqn3 tqn3_gen trim_qn3 1k
vtqn4 tqn4_gen 0 pwl(0 {vdd*trim_nbit(code_q, 16)} {code_t1} {vdd*trim_nbit(code_q, 16)} {code_t1+code_edge} {vdd*trim_nbit(code_q1, 16)} {code_t2} {vdd*trim_nbit(code_q1, 16)} {code_t2+code_edge} {vdd*trim_nbit(code_q2, 16)} {code_t3} {vdd*trim_nbit(code_q2, 16)} {code_t3+code_edge} {vdd*trim_nbit(code_q3, 16)})
rtqn4 tqn4_gen trim_qn4 1k
vtqn5 tqn5_gen 0 pwl(0 {vdd*trim_nbit(code_q, 32)} {code_t1} {vdd*trim_nbit(code_q, 32)} {code_t1+code_edge} {vdd*trim_nbit(code_q1, 32)} {code_t2} {vdd*trim_nbit(code_q1, 32)} {code_t2+code_edge} {vdd*trim_nbit(code_q2, 32)} {code_t3} {vdd*trim_nbit(code_q2, 32)} {code_t3+code_edge} {vdd*trim_nbit(code_q3, 32)})
rtqn5 tqn5_gen trim_qn5 1k
