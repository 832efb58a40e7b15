proquad mixer testbench
* Both LO buffers, both mixers on the shared load and the output buffer. The buffers are
* driven at the weakest level the filter delivers, Q at 0.67 dB above I, so the quad gates
* see the LO that the chain delivers at this corner and its compression shows as I/Q balance.
* 30 ns settling, then one 50 ns record.
.option klu
.include ../circuits/proquad.spice
* The other blocks' schematics, for a configuration that lists the mixer alone. Where a block
* is a listed cell, signoff drops this copy for its own.
.include ../circuits/bias.spice
.include ../circuits/lo_buffer.spice
.include ../circuits/out_buffer.spice

.param flo=1.8e9
.param fbb=20e6
.param bb_cm=1.13
.param bb_peak=0.15
.param lo_weak=0.028
.param lo_step_db=0.67
* -1 turns the Q baseband over, so the lower sideband is wanted. The model tells the two
* paths apart from a run of each sign.
.param bb_q=1

* supply and bias as the bias block makes them
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ribias vdd ibias 1meg
vband band 0 0
ven en 0 {vdd}
xbias vdd 0 ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn bias

* LO at the filter outputs: four phases at the filter common mode from the filter's
* output resistance (two 1 kohm segments and the output switch), Q leading I by 90 degrees.
* Q starts three quarters of a period late, at its mean, so no coupling capacitor
* is charged to a crest by the operating point.
vlip lip_gen 0 sin(0.15 {lo_weak/2} {flo})
vlin lin_gen 0 sin(0.15 {-lo_weak/2} {flo})
vlqp lqp_gen 0 sin(0.15 {lo_weak/2*pwr(10, lo_step_db/20)} {flo} {0.75/flo})
vlqn lqn_gen 0 sin(0.15 {-lo_weak/2*pwr(10, lo_step_db/20)} {flo} {0.75/flo})
xrlip lip_gen li_p 0 sky130_fd_pr__res_high_po w=1.41 l=3.13 m=2 mult=2
xrlin lin_gen li_n 0 sky130_fd_pr__res_high_po w=1.41 l=3.13 m=2 mult=2
xrlqp lqp_gen lq_p 0 sky130_fd_pr__res_high_po w=1.41 l=3.13 m=2 mult=2
xrlqn lqn_gen lq_n 0 sky130_fd_pr__res_high_po w=1.41 l=3.13 m=2 mult=2

* baseband: I leads Q by 90 degrees, 300 mV peak differential each, 50 ohm a side
vbip bip_gen 0 sin({bb_cm} {bb_peak} {fbb} 0 0 90)
vbin bin_gen 0 sin({bb_cm} {-bb_peak} {fbb} 0 0 90)
vbqp bqp_gen 0 sin({bb_cm} {bb_q*bb_peak} {fbb} 0 0 0)
vbqn bqn_gen 0 sin({bb_cm} {-bb_q*bb_peak} {fbb} 0 0 0)
rbip bip_gen bb_ip 50
rbin bin_gen bb_in 50
rbqp bqp_gen bb_qp 50
rbqn bqn_gen bb_qn 50

* trim DAC switch lines at zero code
.include trim_drive.inc

xbufi vdd 0 li_p li_n bi_p bi_n ngm nswing pwrdn lo_buffer
xbufq vdd 0 lq_p lq_n bq_p bq_n ngm nswing pwrdn lo_buffer
xmixi 0 bi_p bi_n bb_ip bb_in if_p if_n nmix qbias
+ trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 mixer
xmixq 0 bq_p bq_n bb_qp bb_qn if_p if_n nmix qbias
+ trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5 mixer
xout vdd 0 if_p if_n out_p out_n nbias pwrdn out_buffer
xrquad 0 li_p li_n lq_p lq_n route_quadrature
xrdrive 0 bi_p bi_n bq_p bq_n route_drive
xrif 0 if_p if_n route_if
xrbias 0 nbias ngm nswing nmix sel_lo sel_hi pwrdn route_bias

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p

* device probes
* Extracted devices are renumbered, so the mixers' own devices cannot be probed. Each probe is
* one finger of a mixer device whose terminals copy the labelled nets through unity
* controlled sources, which load nothing. Its vds and vdsat are the finger's own, and its
* current times the finger count is the device's.
.subckt mixer_probe vss com_p com_n src_p src_n gate_p gate_n sink_gate bb_p bb_n if_p if_n
ecp c_com_p vss com_p vss 1
ecn c_com_n vss com_n vss 1
esp c_src_p vss src_p vss 1
esn c_src_n vss src_n vss 1
egp c_gate_p vss gate_p vss 1
egn c_gate_n vss gate_n vss 1
esg c_sink_gate vss sink_gate vss 1
ebp c_bb_p vss bb_p vss 1
ebn c_bb_n vss bb_n vss 1
eip c_if_p vss if_p vss 1
ein c_if_n vss if_n vss 1
xbp c_com_p c_bb_p c_src_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbn c_com_n c_bb_n c_src_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq1 c_if_p c_gate_p c_com_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq2 c_if_n c_gate_n c_com_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq3 c_if_p c_gate_n c_com_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq4 c_if_n c_gate_p c_com_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp c_src_p c_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn c_src_n c_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mixer_probe
xprobei 0 xmixi.com_p xmixi.com_n xmixi.src_p xmixi.src_n xmixi.gate_p xmixi.gate_n xmixi.sink_gate
+ bb_ip bb_in if_p if_n mixer_probe
xprobeq 0 xmixq.com_p xmixq.com_n xmixq.src_p xmixq.src_n xmixq.gate_p xmixq.gate_n xmixq.sink_gate
+ bb_qp bb_qn if_p if_n mixer_probe

.save v(out_p) v(out_n)
+ v(xmixi.gate_p) v(xmixi.gate_n) v(xmixq.gate_p) v(xmixq.gate_n)
+ @m.xprobei.xbp.msky130_fd_pr__nfet_01v8[id] @m.xprobei.xbp.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xbp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobei.xbn.msky130_fd_pr__nfet_01v8[id] @m.xprobei.xbn.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xbn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobei.xq1.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xq1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobei.xq2.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xq2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobei.xq3.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xq3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobei.xq4.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xq4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobei.xsp.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xsp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobei.xsn.msky130_fd_pr__nfet_01v8[vds] @m.xprobei.xsn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xbp.msky130_fd_pr__nfet_01v8[id] @m.xprobeq.xbp.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xbp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xbn.msky130_fd_pr__nfet_01v8[id] @m.xprobeq.xbn.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xbn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xq1.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xq1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xq2.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xq2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xq3.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xq3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xq4.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xq4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xsp.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xsp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xprobeq.xsn.msky130_fd_pr__nfet_01v8[vds] @m.xprobeq.xsn.msky130_fd_pr__nfet_01v8[vdsat]

* The analysis runs from the control block alone, because a .tran card would run it twice.
* Device vectors are renamed into plain columns for the record.
.control
set wr_singlescale
set wr_vecnames
tran 2p 80n 30n 4p
let pair_fingers = 56
let gate_i = v(xmixi.gate_p) - v(xmixi.gate_n)
let gate_q = v(xmixq.gate_p) - v(xmixq.gate_n)
let id_i_p = pair_fingers * @m.xprobei.xbp.msky130_fd_pr__nfet_01v8[id]
let id_i_n = pair_fingers * @m.xprobei.xbn.msky130_fd_pr__nfet_01v8[id]
let id_q_p = pair_fingers * @m.xprobeq.xbp.msky130_fd_pr__nfet_01v8[id]
let id_q_n = pair_fingers * @m.xprobeq.xbn.msky130_fd_pr__nfet_01v8[id]
let pair_i_p = @m.xprobei.xbp.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xbp.msky130_fd_pr__nfet_01v8[vdsat]
let pair_i_n = @m.xprobei.xbn.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xbn.msky130_fd_pr__nfet_01v8[vdsat]
let pair_q_p = @m.xprobeq.xbp.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xbp.msky130_fd_pr__nfet_01v8[vdsat]
let pair_q_n = @m.xprobeq.xbn.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xbn.msky130_fd_pr__nfet_01v8[vdsat]
let quad_i_1 = @m.xprobei.xq1.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xq1.msky130_fd_pr__nfet_01v8[vdsat]
let quad_i_2 = @m.xprobei.xq2.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xq2.msky130_fd_pr__nfet_01v8[vdsat]
let quad_i_3 = @m.xprobei.xq3.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xq3.msky130_fd_pr__nfet_01v8[vdsat]
let quad_i_4 = @m.xprobei.xq4.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xq4.msky130_fd_pr__nfet_01v8[vdsat]
let quad_q_1 = @m.xprobeq.xq1.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xq1.msky130_fd_pr__nfet_01v8[vdsat]
let quad_q_2 = @m.xprobeq.xq2.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xq2.msky130_fd_pr__nfet_01v8[vdsat]
let quad_q_3 = @m.xprobeq.xq3.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xq3.msky130_fd_pr__nfet_01v8[vdsat]
let quad_q_4 = @m.xprobeq.xq4.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xq4.msky130_fd_pr__nfet_01v8[vdsat]
let sink_i_p = @m.xprobei.xsp.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_i_n = @m.xprobei.xsn.msky130_fd_pr__nfet_01v8[vds] - @m.xprobei.xsn.msky130_fd_pr__nfet_01v8[vdsat]
let sink_q_p = @m.xprobeq.xsp.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_q_n = @m.xprobeq.xsn.msky130_fd_pr__nfet_01v8[vds] - @m.xprobeq.xsn.msky130_fd_pr__nfet_01v8[vdsat]
wrdata mixer.txt v(out_p) v(out_n) gate_i gate_q id_i_p id_i_n id_q_p id_q_n
+ pair_i_p pair_i_n pair_q_p pair_q_n quad_i_1 quad_i_2 quad_i_3 quad_i_4
+ quad_q_1 quad_q_2 quad_q_3 quad_q_4 sink_i_p sink_i_n sink_q_p sink_q_n
.endc
.end
