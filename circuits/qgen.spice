* proquad quadrature generator: two switched two-stage RC polyphase filters
* The first stage of each filter is driven in the RC-CR connection (lo_p and lo_n on
* opposite inputs, the other two inputs tied together at the common mode), so a clean
* sine leaves it at exactly 90 degrees at every RC corner and only amplitude error remains.
* Capacitors are built from the units drawn in layout/qgen.tcl. The drawn filter capacitors
* extract 4.6 to 4.9% above the model, so the units are that much smaller than the poles ask.

.subckt qgen vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm

* low band, 0.6 to 1.05 GHz, 500 ohm, 0.62 and 0.28 pF extracted
xlow vss lo_p lo_n sel_lo li_p lq_p li_n lq_n vcm switch_low filter_low qgen_band rseg=3.13 side1=12 side2=7.98

* high band, 1.05 to 1.8 GHz, 400 ohm, 0.44 and 0.20 pF extracted
xhigh vss lo_p lo_n sel_hi li_p lq_p li_n lq_n vcm switch_high filter_high qgen_band rseg=2.27 side1=10.16 side2=6.74

* output bias, so the shared outputs never float
xrop li_p vcm vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 20 kohm, light on the filter
xron li_n vcm vss sky130_fd_pr__res_high_po w=0.35 l=20   ; matched
xrqp lq_p vcm vss sky130_fd_pr__res_high_po w=0.35 l=20   ; matched
xrqn lq_n vcm vss sky130_fd_pr__res_high_po w=0.35 l=20   ; matched

* common mode bypass
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4 mult=4   ; 3.2 pF, CM return of both filters
.ends qgen


* One band, sized by its resistor segment length and capacitor unit sides.
* Phase order of the outputs: o0 (I+), o90 (Q+), o180 (I-), o270 (Q-).
* Each stage output n takes a resistor from input n and a capacitor from input n-1,
* so the sequence with Q leading I passes.
* Every capacitor has its top plate (first terminal) on the driving side, so the bottom
* plate's substrate capacitance lands alike on the four phases.
* The 0 degree input switch's two sides (s0, a0) come out as ports so that benches can
* probe them on the extracted layout, where nets of this inner level are renamed.
.subckt qgen_band vss lo_p lo_n sel o0 o90 o180 o270 vcm s0 a0 rseg=3.13 side1=12 side2=7.98

* coupling into the low common mode
xccp lo_p s0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2 mult=2     ; 2 pF, small against the filter input at 0.6 GHz
xccn lo_n s180 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2 mult=2   ; matched
xrbp s0 vcm vss sky130_fd_pr__res_high_po w=0.35 l=20      ; 20 kohm bias of the switch node
xrbn s180 vcm vss sky130_fd_pr__res_high_po w=0.35 l=20    ; matched

* input switches, under 10% of the filter resistor at the crest at ss_cold
xsi0 s0 gi0 a0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; 50 um, 29 ohm at the crest
xsi2 s180 gi2 a180 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched
xrgi0 sel gi0 vss sky130_fd_pr__res_high_po w=0.35 l=10    ; 10 kohm, gate rides with the channel
xrgi2 sel gi2 vss sky130_fd_pr__res_high_po w=0.35 l=10    ; matched

* stage 1, RC-CR, pole at 0.65 of the band centre
xr1a0 a0 b0 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}    ; two segments in parallel make the filter resistor
xr1b0 a0 b0 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}    ; matched segment
xr1a1 vcm b90 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}  ; matched segment
xr1b1 vcm b90 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}  ; matched segment
xr1a2 a180 b180 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xr1b2 a180 b180 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xr1a3 vcm b270 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xr1b3 vcm b270 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xc10 vcm b0 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1} m=2 mult=2     ; stage 1 capacitor, from the grounded 270 input
xc11 a0 b90 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1} m=2 mult=2     ; matched
xc12 vcm b180 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1} m=2 mult=2   ; matched
xc13 a180 b270 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1} m=2 mult=2  ; matched

* stage 2, pole at 1.45 of the band centre
xr2a0 b0 c0 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}     ; matched segment
xr2b0 b0 c0 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}     ; matched segment
xr2a1 b90 c90 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}   ; matched segment
xr2b1 b90 c90 vss sky130_fd_pr__res_high_po w=1.41 l={rseg}   ; matched segment
xr2a2 b180 c180 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xr2b2 b180 c180 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xr2a3 b270 c270 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xr2b3 b270 c270 vss sky130_fd_pr__res_high_po w=1.41 l={rseg} ; matched segment
xc20 b270 c0 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2} m=2 mult=2    ; stage 2 capacitor
xc21 b0 c90 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2} m=2 mult=2     ; matched
xc22 b90 c180 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2} m=2 mult=2   ; matched
xc23 b180 c270 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2} m=2 mult=2  ; matched

* output switches, in series with the buffer input only
xso0 c0 go0 o0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58       ; 20 um, about 90 ohm into 80 fF
xso1 c90 go1 o90 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; matched
xso2 c180 go2 o180 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; matched
xso3 c270 go3 o270 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; matched
xrgo0 sel go0 vss sky130_fd_pr__res_high_po w=0.35 l=10    ; 10 kohm gate resistor
xrgo1 sel go1 vss sky130_fd_pr__res_high_po w=0.35 l=10    ; matched
xrgo2 sel go2 vss sky130_fd_pr__res_high_po w=0.35 l=10    ; matched
xrgo3 sel go3 vss sky130_fd_pr__res_high_po w=0.35 l=10    ; matched
.ends qgen_band
