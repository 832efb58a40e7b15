* proquad LO limiting buffer, one per I and Q path

.subckt lo_buffer vdd vss in_p in_n out_p out_n ngm nswing pwrdn

* tail bias filters
* The gain stages run from the constant-gm line, so gm times the poly load holds over
* the corners. The last stage runs from the vdd/R line, so its limited swing I R holds.
* When the LO starts, the limiting tails t5 and t6 rise by 0.1 to 0.25 V and kick both sink
* gate nodes through the sinks' Cgd. Three times the capacitance behind a third of the
* resistance keeps the filter corner and cuts that kick threefold. The added capacitance is
* NMOS gate, in inversion at the line's Vgs, so it takes about 40% of a MIM's charge at turn-on.
xrgm ngm sink_gm vss sky130_fd_pr__res_high_po w=0.35 l=6.83 ; 6.7 kohm, corner near 2 MHz
xcgm sink_gm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
xmgm vss sink_gm vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=25 mult=25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1000 um2, about 8 pF, with 3 pF of sink gates
xrsw nswing sink_sw vss sky130_fd_pr__res_high_po w=0.35 l=6.83 ; 6.7 kohm
xcsw sink_sw vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
xmsw vss sink_sw vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 640 um2, about 5 pF, with 1.7 pF of sink gates

* gate bias of stages 1 to 5 at 0.76 vdd
* The first tail needs 0.25 V at ss_cold, where the input pair Vgs reaches 0.93 V. The
* divider recharges the coupling capacitors with a time constant near 35 ns at turn-on.
xhd bias1_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; divider header, a few percent of xrtop
xrtop bias1_top bias1 vss sky130_fd_pr__res_high_po w=0.35 l=12 ; 12 kohm with the header, 36 uA divider
xrbot bias1 vss vss sky130_fd_pr__res_high_po w=0.35 l=40.3 ; 38 kohm
xcb1 bias1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF keeps the gate bias quiet

* Every stage but the last is AC-coupled to bias1. DC-coupled, a stage's tail sits one
* load drop lower, which puts it in triode where the constant-gm current is highest
* (ss, 1.62 V, 85 C, low passives), and offsets would add up into the limiters.

* input coupling
xccp in_p g1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 130 fF, about four times the gate load behind it
xccn in_n g1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 130 fF
xrgp bias1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm, high-pass corner near 15 MHz
xrgn bias1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm

* stage 1, 0.66 mA
* The chain delivers as little as 40 mV peak differential here, so stages 1 to 4 are
* linear gain and only stages 5 and 6 limit.
xm1p x1n g1p t1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3 ; 15 um, gain near 3.7 into the 15 um of stage 2
xm1n x1p g1n t1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3 ; 15 um
xs1 t1 sink_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=33 m=33 ; 33 units
xr1p1 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=18 ; four 6.2 kohm segments make 1.56 kohm
xr1p2 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr1p3 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr1p4 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr1n1 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr1n2 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr1n3 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr1n4 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment

* stage 2 coupling
xc2p x1p g2p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF, about eight times the stage 2 input
xc2n x1n g2n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF
xrg2p bias1 g2p vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm, high-pass corner near 15 MHz
xrg2n bias1 g2n vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm

* stage 2, 0.66 mA
xm2p x2n g2p t2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3 ; 15 um, as stage 1
xm2n x2p g2n t2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3 ; 15 um
xs2 t2 sink_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=33 m=33 ; 33 units
xr2p1 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=18 ; four 6.2 kohm segments make 1.56 kohm
xr2p2 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr2p3 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr2p4 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr2n1 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr2n2 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr2n3 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr2n4 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment

* stage 3 coupling
xc3p x2p g3p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF, about eight times the stage 3 input
xc3n x2n g3n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF
xrg3p bias1 g3p vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm, high-pass corner near 15 MHz
xrg3n bias1 g3n vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm

* stage 3, 0.66 mA
xm3p x3n g3p t3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3 ; 15 um, as stage 1
xm3n x3p g3n t3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3 ; 15 um
xs3 t3 sink_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=33 m=33 ; 33 units
xr3p1 vdd x3p vss sky130_fd_pr__res_high_po w=1 l=18 ; four 6.2 kohm segments make 1.56 kohm
xr3p2 vdd x3p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr3p3 vdd x3p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr3p4 vdd x3p vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr3n1 vdd x3n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr3n2 vdd x3n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr3n3 vdd x3n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment
xr3n4 vdd x3n vss sky130_fd_pr__res_high_po w=1 l=18 ; matched segment

* stage 4 coupling
xc4p x3p g4p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 500 fF, about eight times the stage 4 input
xc4n x3n g4n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 500 fF
xrg4p bias1 g4p vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm, high-pass corner near 7 MHz
xrg4n bias1 g4n vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm

* stage 4, 1.0 mA
xm4p x4n g4p t4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6 ; 30 um, drives the 500 fF coupling into stage 5
xm4n x4p g4n t4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6 ; 30 um
xs4 t4 sink_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=50 m=50 ; 50 units
xr4p1 vdd x4p vss sky130_fd_pr__res_high_po w=1 l=11.63 ; four 4.16 kohm segments make 1.04 kohm
xr4p2 vdd x4p vss sky130_fd_pr__res_high_po w=1 l=11.63 ; matched segment
xr4p3 vdd x4p vss sky130_fd_pr__res_high_po w=1 l=11.63 ; matched segment
xr4p4 vdd x4p vss sky130_fd_pr__res_high_po w=1 l=11.63 ; matched segment
xr4n1 vdd x4n vss sky130_fd_pr__res_high_po w=1 l=11.63 ; matched segment
xr4n2 vdd x4n vss sky130_fd_pr__res_high_po w=1 l=11.63 ; matched segment
xr4n3 vdd x4n vss sky130_fd_pr__res_high_po w=1 l=11.63 ; matched segment
xr4n4 vdd x4n vss sky130_fd_pr__res_high_po w=1 l=11.63 ; matched segment

* stage 5 coupling
xc5p x4p g5p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 500 fF, about eight times the stage 5 input
xc5n x4n g5n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 500 fF
xrg5p bias1 g5p vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm, high-pass corner near 7 MHz
xrg5n bias1 g5n vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm

* stage 5, 1.6 mA
* Low load resistance keeps this stage fast, because it is the one that
* passes from linear to limiting at the weak input and sets the AM-PM.
xm5p x5n g5p t5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 ; 40 um, limits from 0.4 V peak differential
xm5n x5p g5n t5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 ; 40 um
xs5 t5 sink_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=80 m=80 ; 80 units
xr5p1 vdd x5p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; four 1.44 kohm segments make 360 ohm
xr5p2 vdd x5p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr5p3 vdd x5p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr5p4 vdd x5p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr5n1 vdd x5n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr5n2 vdd x5n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr5n3 vdd x5n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr5n4 vdd x5n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment

* stage 6, 2.5 mA into the quad gates
xm6p out_n x5p t6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12 ; 60 um, switches fully on 0.6 V peak differential
xm6n out_p x5n t6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12 ; 60 um
xs6 t6 sink_sw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=125 m=125 ; 125 units
xr6p1 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; four 1.24 kohm segments make 310 ohm
xr6p2 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr6p3 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr6p4 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr6n1 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr6n2 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr6n3 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr6n4 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment

* cross-coupled neutralisation
* Stages 5 and 6 are over-neutralised about two times their Cgd. The input
* capacitance of a compressing stage then rises with swing, which cancels
* part of the delay the stage before loses as it starts to limit.
xcn1p g1p x1p sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 ; 3 fF, just under the 3.5 fF Cgd, so the input stays resistive
xcn1n g1n x1n sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 ; 3 fF
xcn2p g2p x2p sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 ; 3 fF, as stage 1
xcn2n g2n x2n sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 ; 3 fF
xcn3p g3p x3p sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 ; 3 fF, as stage 1
xcn3n g3n x3n sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 ; 3 fF
xcn4p g4p x4p sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 ; 6 fF, just under the 7 fF Cgd
xcn4n g4n x4n sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 ; 6 fF
xcn5p g5p x5p sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 ; 20 fF, twice the 10 fF Cgd
xcn5n g5n x5n sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 ; 20 fF
xcn6p x5p out_p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; 30 fF, twice the 15 fF Cgd
xcn6n x5n out_n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; 30 fF

* estimated wire load
cw1p x1p vss 8f
cw1n x1n vss 8f
cw2p x2p vss 8f
cw2n x2n vss 8f
cw3p x3p vss 8f
cw3n x3n vss 8f
cw4p x4p vss 10f
cw4n x4n vss 10f
cw5p x5p vss 15f
cw5n x5n vss 15f

.ends lo_buffer
