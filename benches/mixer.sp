proquad mixer testbench
* I and Q mixers on the shared load and output buffer, sine LO from the buffer's
* output resistance, quadrature baseband from 50 ohm. 30 ns settling, one 50 ns record.
.include ../circuits/proquad.spice

.param flo=1.8e9
.param fbb=20e6
.param bb_cm=1.13
.param bb_peak=0.15
.param lo_peak=0.45

* supply, bias reference and quad gate bias as the bias block makes them
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ribias vdd ibias 1meg
vband band 0 0
xbias vdd 0 ibias band nbias sel_lo sel_hi vcm qbias bias

* LO from the buffers' last stage, Q leading I by 90 degrees, 310 ohm a side
* Q starts three quarters of a period late, at its mean, so no coupling capacitor
* is charged to a crest by the operating point.
vlip lip_gen 0 sin(0 {lo_peak} {flo})
vlin lin_gen 0 sin(0 {-lo_peak} {flo})
vlqp lqp_gen 0 sin(0 {lo_peak} {flo} {0.75/flo})
vlqn lqn_gen 0 sin(0 {-lo_peak} {flo} {0.75/flo})
xrlip lip_gen lo_ip 0 sky130_fd_pr__res_high_po w=2.85 l=2.3
xrlin lin_gen lo_in 0 sky130_fd_pr__res_high_po w=2.85 l=2.3
xrlqp lqp_gen lo_qp 0 sky130_fd_pr__res_high_po w=2.85 l=2.3
xrlqn lqn_gen lo_qn 0 sky130_fd_pr__res_high_po w=2.85 l=2.3

* baseband: I leads Q by 90 degrees, 300 mV peak differential each, 50 ohm a side
vbip bip_gen 0 sin({bb_cm} {bb_peak} {fbb} 0 0 90)
vbin bin_gen 0 sin({bb_cm} {-bb_peak} {fbb} 0 0 90)
vbqp bqp_gen 0 sin({bb_cm} {bb_peak} {fbb} 0 0 0)
vbqn bqn_gen 0 sin({bb_cm} {-bb_peak} {fbb} 0 0 0)
rbip bip_gen bb_ip 50
rbin bin_gen bb_in 50
rbqp bqp_gen bb_qp 50
rbqn bqn_gen bb_qn 50

xmixi 0 lo_ip lo_in bb_ip bb_in if_p if_n nbias qbias mixer
xmixq 0 lo_qp lo_qn bb_qp bb_qn if_p if_n nbias qbias mixer
xout vdd 0 if_p if_n out_p out_n nbias out_buffer

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p

.save v(out_p) v(out_n)
+ @m.xmixi.xbp.msky130_fd_pr__nfet_01v8[id] @m.xmixi.xbn.msky130_fd_pr__nfet_01v8[id]
+ @m.xmixq.xbp.msky130_fd_pr__nfet_01v8[id] @m.xmixq.xbn.msky130_fd_pr__nfet_01v8[id]
+ @m.xmixi.xbp.msky130_fd_pr__nfet_01v8[vds] @m.xmixi.xbn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xmixq.xbp.msky130_fd_pr__nfet_01v8[vds] @m.xmixq.xbn.msky130_fd_pr__nfet_01v8[vds]
+ @m.xmixi.xbp.msky130_fd_pr__nfet_01v8[vdsat] @m.xmixi.xbn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmixq.xbp.msky130_fd_pr__nfet_01v8[vdsat] @m.xmixq.xbn.msky130_fd_pr__nfet_01v8[vdsat]

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 80n 30n 4p
let id_i_p = @m.xmixi.xbp.msky130_fd_pr__nfet_01v8[id]
let id_i_n = @m.xmixi.xbn.msky130_fd_pr__nfet_01v8[id]
let id_q_p = @m.xmixq.xbp.msky130_fd_pr__nfet_01v8[id]
let id_q_n = @m.xmixq.xbn.msky130_fd_pr__nfet_01v8[id]
let vds_i_p = @m.xmixi.xbp.msky130_fd_pr__nfet_01v8[vds]
let vds_i_n = @m.xmixi.xbn.msky130_fd_pr__nfet_01v8[vds]
let vds_q_p = @m.xmixq.xbp.msky130_fd_pr__nfet_01v8[vds]
let vds_q_n = @m.xmixq.xbn.msky130_fd_pr__nfet_01v8[vds]
let vdsat_i_p = @m.xmixi.xbp.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_i_n = @m.xmixi.xbn.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_q_p = @m.xmixq.xbp.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_q_n = @m.xmixq.xbn.msky130_fd_pr__nfet_01v8[vdsat]
wrdata mixer.txt v(out_p) v(out_n) id_i_p id_i_n id_q_p id_q_n vds_i_p vds_i_n vds_q_p vds_q_n vdsat_i_p vdsat_i_n vdsat_q_p vdsat_q_n
.endc
.end
