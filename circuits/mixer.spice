* proquad Gilbert up-conversion mixer
.subckt mixer vss lo_p lo_n bb_p bb_n if_p if_n nmix qbias
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5

* sink bias filter
xrnb nmix sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=20   ; about 21 kohm, keeps LO and baseband off the shared bias line
xcnb sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20          ; 0.8 pF, pole near 2 MHz with the sink gates

* baseband sinks, 100 units of 20 uA a side
* The units of one sink share a single mismatch draw, so mult scales that draw to the area of all 100.
xsp src_p sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 mA, same unit as the bias reference
xsn src_n sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched

* baseband pair
xbp com_p bb_p src_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=56 mult=56 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 70 um2 for offset, wide for a low Vdsat at the crest
xbn com_n bb_n src_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=56 mult=56 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched

* bridged degeneration
xrd1 src_p src_n vss sky130_fd_pr__res_high_po w=4 l=7.85  ; about 740 ohm, four in parallel hold m under 0.65 at ff_cold
xrd2 src_p src_n vss sky130_fd_pr__res_high_po w=4 l=7.85  ; parallel segment
xrd3 src_p src_n vss sky130_fd_pr__res_high_po w=4 l=7.85  ; parallel segment
xrd4 src_p src_n vss sky130_fd_pr__res_high_po w=4 l=7.85  ; parallel segment

* quad gate coupling and bias
xccp lo_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22          ; 1 pF, over 90% of the LO reaches the gates
xccn lo_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22          ; matched
xrgp qbias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20    ; about 21 kohm, high-pass near 7 MHz
xrgn qbias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20    ; matched

* quad
* Wider quads raise the common source but load if_p/if_n, and at 1.8 GHz the drain capacitance costs more gain than the headroom buys.
xq1 if_p gate_p com_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 40 um, balances pair headroom against load capacitance
xq2 if_n gate_n com_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched
xq3 if_p gate_n com_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched
xq4 if_n gate_p com_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched

* Wire loads inside the cell come from the layout's extraction (layout/mixer.tcl).

* offset trim DAC at the quad common sources, where the pair's offset current acts
xdac vss nmix com_p com_n trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_dac
.ends mixer
