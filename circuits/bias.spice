* proquad bias: current reference, filter common mode, quad gate bias, band gate drive
.subckt bias vdd vss ibias band nbias sel_lo sel_hi vcm qbias

* reference diode, 20 uA a unit
* Every tail in the macro is a whole number of these W=4 L=0.5 units.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 uA from the bench, Vgs about 0.75 V
xrnb ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=10   ; 10 kohm, isolates the pin from the bias line
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          ; 1.8 pF

* filter common mode, 1/12 of vdd
xrvt vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=22.2     ; 11 kohm
xrvb vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13     ; 1 kohm, 150 uA divider
xcvc vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40            ; 3.2 pF

* quad gate bias, 0.96 of vdd
xrqt vdd qbias vss sky130_fd_pr__res_high_po w=0.69 l=1.94   ; 1.44 kohm, quad Vgs with body effect is about 1 V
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
cwsl sel_lo vss 30f  ; estimated wire load, to the low band switches
cwsh sel_hi vss 30f  ; estimated wire load, to the high band switches
.ends bias
