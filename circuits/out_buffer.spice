* proquad output buffer: shared mixer load and AC-coupled source followers
.subckt out_buffer vdd vss if_p if_n out_p out_n nbias pwrdn

* shared mixer load, four parallel segments a side
* About 142 ohm a side gives 0.57 V of drop at tt. The drop follows vdd, because the mixer
* sinks run from the vdd/R line. A larger one puts the quads in triode at the LO crossing.
* The push-pull sinks below sharpen the load waveform at the LO crossing and take about
* 9 mV of quad margin, so the load is 3% lower than plain followers would allow.
xrlp1 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; about 570 ohm segment, four in parallel
xrlp2 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; matched segment
xrlp3 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; matched segment
xrlp4 vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; matched segment
xrln1 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; matched segment
xrln2 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; matched segment
xrln3 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; matched segment
xrln4 vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; matched segment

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
xrbp gate_bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kohm, high-pass near 4 MHz
xrbn gate_bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20 ; matched

* followers
xfp vdd gate_p out_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 240 um, wider loads the mixer more than it adds gm
xfn vdd gate_n out_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched

* push-pull sinks
* Each sink's gate is AC-coupled from the opposite side of the load, so the sink pulls
* against its follower and the stage gains where a plain follower loses 3.6 to 4 dB into
* 50 ohm. The small coupling capacitor drives the gate with 0.53 to 0.61 of the load swing,
* which keeps the sink's third-order term from undoing the counter-IM3 budget at ff_cold.
xcsp sink_gate_p if_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14    ; 0.4 pF, larger raises the output and CIM3 at ff_cold together
xcsn sink_gate_n if_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14    ; matched
xrsp sink_bias sink_gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kohm, high-pass near 11 MHz
xrsn sink_bias sink_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20 ; matched
xsp out_p sink_gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 160 um, short for little gate load on the mixer output, 4.8 mA by ratio
xsn out_n sink_gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched

* sink bias, a 1/32 replica
* The replica is a diode at Vgs while the sinks sit at the output level, so the sink current
* follows the output level around the ratio's 4.8 mA.
xbu replica_mirror nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; five units, 100 uA
xbpd replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; PMOS diode
xbpm sink_bias replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 6/4, 150 uA into the replica
xbr sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one sink finger
xcb sink_bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20         ; 0.8 pF

* estimated wire loads
cwip if_p vss 45f   ; estimated wire load, with the coupling capacitor's bottom plate
cwin if_n vss 45f   ; estimated wire load, with the coupling capacitor's bottom plate
cwop out_p vss 40f  ; estimated wire load, output route to the pad side
cwon out_n vss 40f  ; estimated wire load, output route to the pad side
cwxp if_p vss 15f   ; estimated wire load, cross route to the far sink's coupling capacitor, with its bottom plate
cwxn if_n vss 15f   ; estimated wire load, cross route to the far sink's coupling capacitor, with its bottom plate
cwsp sink_gate_p vss 10f ; estimated wire load, sink gate route
cwsn sink_gate_n vss 10f ; estimated wire load, sink gate route
.ends out_buffer
