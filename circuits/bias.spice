* proquad bias: bench mirror, constant-gm and vdd/R references, common mode, quad gate bias, band gate drive
.subckt bias vdd vss ibias band nbias ngm nswing nmix sel_lo sel_hi vcm qbias

* bench current mirror, 20 uA a unit
* Every tail in the macro is a whole number of these W=4 L=0.5 units.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 uA from the bench, Vgs about 0.75 V
xrnb ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=10   ; 10 kohm, isolates the pin from the bias line
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          ; 1.8 pF

* constant-gm reference
* The core runs in strong inversion (Vov 0.2 to 0.45 V), where its current follows
* 1/(mu Cox R^2) as the gain stages' does, and a PMOS copy feeds the line diode.
xgm1 gm_gate gm_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L = 2, strong inversion at 20 uA
xgm2 gm_drain gm_gate gm_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K = 4
xgmr gm_source vss vss sky130_fd_pr__res_high_po w=1 l=16.6 ; sets the core gm to about 1/R
xgmpd gm_drain gm_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low density, so xgm2 keeps its Vds at 1.62 V and -40 C
xgmpm gm_gate gm_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xgmpd
xgmpo ngm gm_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; twice the core current
xgmd ngm ngm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; line diode, two units
xgmc ngm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF line decoupling

* start-up
* A weak pull-up holds start_gate high while the core is off, so zero current is no
* operating point. xsu pulls the PMOS diode alone, because injecting into gm_gate would
* stack a PMOS and an NMOS diode, which do not conduct at 1.62 V and -40 C.
xsupull start_gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; 2.4 uA at most, at ff_cold
xsuoff start_gate gm_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, far stronger than the pull-up
xsu gm_drain start_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long and narrow, a kick of tens of uA

* vdd/R reference for the swing stages
* The amplifier drives the PMOS gate directly, because a PMOS diode above the resistor
* leaves no headroom at 1.62 V and -40 C. Its tail is mirrored from the bench current, so
* the loop needs no start-up. xswa senses the resistor on the diode side of the load, so
* the loop is negative.
xswtop1 vdd swing_div1 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; five equal segments, reference at 0.6 vdd
xswtop2 swing_div1 swing_ref vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswbot1 swing_ref swing_div2 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswbot2 swing_div2 swing_div3 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswbot3 swing_div3 vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswtail swing_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 4 uA, low gm for a small Miller capacitor
xswa swing_mirror swing_sense swing_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, keeps the tail saturated at ss_cold
xswb swing_gate swing_ref swing_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xswa
xswla swing_mirror swing_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; amplifier load
xswlb swing_gate swing_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xswla
xsws swing_sense swing_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 uA into the resistor
xswr swing_sense vss vss sky130_fd_pr__res_high_po w=1 l=81.5 ; 27 kohm, the R of vdd/R
xswcc swing_gate swing_zero sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF Miller
xswrz swing_zero swing_sense vss sky130_fd_pr__res_high_po w=1 l=8 ; 3 kohm, moves the zero into the left half plane
xswc nswing swing_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xsws
xswd nswing nswing vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; line diode, two units
xswlc nswing vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF line decoupling

* vdd/R reference for the mixer sinks, a copy of the swing one
xmxtop1 vdd mix_div1 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; five equal segments, reference at 0.6 vdd
xmxtop2 mix_div1 mix_ref vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxbot1 mix_ref mix_div2 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxbot2 mix_div2 mix_div3 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxbot3 mix_div3 vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxtail mix_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 4 uA
xmxa mix_mirror mix_sense mix_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xswa
xmxb mix_gate mix_ref mix_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmxa
xmxla mix_mirror mix_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; amplifier load
xmxlb mix_gate mix_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmxla
xmxs mix_sense mix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 uA into the resistor
xmxr mix_sense vss vss sky130_fd_pr__res_high_po w=1 l=81.5 ; 27 kohm
xmxcc mix_gate mix_zero sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF Miller
xmxrz mix_zero mix_sense vss sky130_fd_pr__res_high_po w=1 l=8 ; 3 kohm
xmxc nmix mix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xmxs
xmxd nmix nmix vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; line diode, two units
xmxlc nmix vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF line decoupling

* filter common mode, 1/12 of vdd
xrvt vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=22.2     ; 11 kohm
xrvb vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13     ; 1 kohm, 150 uA divider
xcvc vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40            ; 3.2 pF

* quad gate bias, 0.94 of vdd
xrqt vdd qbias vss sky130_fd_pr__res_high_po w=0.69 l=3.58   ; 2.2 kohm, splits the stack margin between quads and baseband pairs
xrqb qbias vss vss sky130_fd_pr__res_high_po w=0.69 l=72.3   ; 34.6 kohm, 50 uA divider
xcqb qbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40          ; 3.2 pF

* band gate drive, two static inverters
* band low selects 0.6 to 1.05 GHz, band high selects 1.05 to 1.8 GHz.
xin1 sel_lo band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; drives only gate resistors
xip1 sel_lo band vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 2x for equal edges
xin2 sel_hi sel_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives only gate resistors
xip2 sel_hi sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2x for equal edges

* estimated wire loads
cwnb nbias vss 100f  ; estimated wire load, bias line across the macro
cwgm ngm vss 100f    ; estimated wire load, to both LO buffers
cwsw nswing vss 100f ; estimated wire load, to both LO buffers
cwmx nmix vss 100f   ; estimated wire load, to both mixers
cwsl sel_lo vss 30f  ; estimated wire load, to the low band switches
cwsh sel_hi vss 30f  ; estimated wire load, to the high band switches
.ends bias
