* proquad LO limiting buffer, one per I and Q path

.subckt lo_buffer vdd vss in_p in_n out_p out_n nbias

* tail bias filter
xrnb nbias sink vss sky130_fd_pr__res_high_po w=0.35 l=20.5 ; 20 kohm, corner near 1 MHz with the sink gates
xcnb sink vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, the sink gates add some 4 pF

* first stage gate bias at 0.76 vdd
* The first tail needs 0.25 V at ss_cold, where the input pair Vgs reaches 0.93 V.
xrtop vdd bias1 vss sky130_fd_pr__res_high_po w=0.35 l=50.6 ; 48 kohm, 8 uA divider
xrbot bias1 vss vss sky130_fd_pr__res_high_po w=0.35 l=162.2 ; 152 kohm
xcb1 bias1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF keeps the gate bias quiet

* input coupling
xccp in_p g1p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF, about four times the gate load behind it
xccn in_n g1n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF
xrgp bias1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm, high-pass corner near 12 MHz
xrgn bias1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=42 ; 43 kohm

* stage 1, 1.3 mA
xm1p x1n g1p t1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6 ; 30 um, gain near 3 for 45 fF of input load
xm1n x1p g1n t1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6 ; 30 um
xs1 t1 sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=65 m=65 ; 65 units
xr1p1 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=5.6 ; four 2.2 kohm segments make 550 ohm
xr1p2 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=5.6 ; matched segment
xr1p3 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=5.6 ; matched segment
xr1p4 vdd x1p vss sky130_fd_pr__res_high_po w=1 l=5.6 ; matched segment
xr1n1 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=5.6 ; matched segment
xr1n2 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=5.6 ; matched segment
xr1n3 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=5.6 ; matched segment
xr1n4 vdd x1n vss sky130_fd_pr__res_high_po w=1 l=5.6 ; matched segment

* stage 2, 1.8 mA
* Low load resistance keeps this stage fast, because it is the one that
* passes from linear to limiting at the weak input and sets the AM-PM.
xm2p x2n x1p t2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 ; 40 um, limits from 0.4 V peak differential
xm2n x2p x1n t2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 ; 40 um
xs2 t2 sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=90 m=90 ; 90 units
xr2p1 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; four 1.44 kohm segments make 360 ohm
xr2p2 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr2p3 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr2p4 vdd x2p vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr2n1 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr2n2 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr2n3 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment
xr2n4 vdd x2n vss sky130_fd_pr__res_high_po w=1 l=3.26 ; matched segment

* stage 3, 2.9 mA into the quad gates
xm3p out_n x2p t3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12 ; 60 um, switches fully on 0.6 V peak differential
xm3n out_p x2n t3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12 ; 60 um
xs3 t3 sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=145 m=145 ; 145 units
xr3p1 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; four 1.24 kohm segments make 310 ohm
xr3p2 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr3p3 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr3p4 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr3n1 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr3n2 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr3n3 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment
xr3n4 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.64 ; matched segment

* cross-coupled neutralisation
* Stages 2 and 3 are over-neutralised about two times their Cgd. The input
* capacitance of a compressing stage then rises with swing, which cancels
* part of the delay the stage before loses as it starts to limit.
xcn1p g1p x1p sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 ; 6 fF, just under the 7 fF Cgd, so the input stays resistive
xcn1n g1n x1n sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 ; 6 fF
xcn2p x1p x2p sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 ; 20 fF, twice the 10 fF Cgd
xcn2n x1n x2n sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 ; 20 fF
xcn3p x2p out_p sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; 30 fF, twice the 15 fF Cgd
xcn3n x2n out_n sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 ; 30 fF

* estimated wire load
cwip in_p vss 5f
cwin in_n vss 5f
cw1p x1p vss 10f
cw1n x1n vss 10f
cw2p x2p vss 15f
cw2n x2n vss 15f
cw3p out_p vss 30f
cw3n out_n vss 30f

.ends lo_buffer
