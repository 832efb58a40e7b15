* proquad output buffer: shared mixer load and AC-coupled source followers
.subckt out_buffer vdd vss if_p if_n out_p out_n nbias pwrdn

* shared mixer load, four parallel segments a side
* About 148 ohm a side gives 0.59 V of drop at tt. The drop follows vdd, because the mixer
* sinks run from the vdd/R line. A larger one puts the quads in triode at the LO crossing.
xrlp1 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; 590 ohm segment, four in parallel
xrlp2 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; matched segment
xrlp3 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; matched segment
xrlp4 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; matched segment
xrln1 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; matched segment
xrln2 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; matched segment
xrln3 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; matched segment
xrln4 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.89   ; matched segment

* follower gate bias at 0.85 vdd
* The followers are AC-coupled so that the load drop is not tied to their gate level.
xhd gate_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; divider header, 2 to 4% of xrgt
xrgt gate_top gate_bias vss sky130_fd_pr__res_high_po w=0.69 l=12  ; 6 kohm top, 0.85 vdd
xrgb gate_bias vss vss sky130_fd_pr__res_high_po w=0.69 l=80  ; 40 kohm bottom
xcgb gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20        ; 0.8 pF divider bypass

* coupling
* The kit's MIM has its bottom plate on the second terminal, which goes to the low-impedance
* load side, so its substrate capacitance does not divide the follower's drive.
xccp gate_p if_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6      ; 2 pF, 1 pF lost 12% into the follower gate
xccn gate_n if_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6      ; matched
xrbp gate_bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kohm, high-pass near 8 MHz
xrbn gate_bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20 ; matched

* followers
xfp vdd gate_p out_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 240 um, wider loads the mixer more than it adds gm
xfn vdd gate_n out_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched

* sinks, 250 units of 20 uA each
xrnb nbias sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=5   ; 5 kohm, bias line filter, its noise is common to both followers
xcnb sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20         ; 0.8 pF
xsp out_p sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=250 mult=250 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; 5 mA, drains shared in pairs
xsn out_n sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=250 mult=250 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; matched

* estimated wire loads
cwip if_p vss 45f   ; estimated wire load, with the coupling capacitor's bottom plate
cwin if_n vss 45f   ; estimated wire load, with the coupling capacitor's bottom plate
cwop out_p vss 40f  ; estimated wire load, output route to the pad side
cwon out_n vss 40f  ; estimated wire load, output route to the pad side
.ends out_buffer
