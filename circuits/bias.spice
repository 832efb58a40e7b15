* proquad bias: bench mirror, constant-gm and vdd/R references, common mode, quad gate bias, band gate drive, power-down
.subckt bias vdd vss ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn

* power-down control
* pwrdn is high while en is low. It gates the PMOS headers of every divider in the macro and the
* pull-downs of the bias lines, and en_on releases the PMOS pull-ups of the references.
xenn pwrdn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives about 2 pF of header and pull-down gates
xenp pwrdn en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x for equal edges
xonn en_on pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; drives the reference pull-ups only
xonp en_on pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 2x for equal edges
* weak pull-down, five long devices in series: an open en powers the macro down, and a
* driven high en sinks 1 to 3 uA (ss_cold to ff_cold, operating point)
xenpd1 en vdd en_pd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; 40 um of channel in all
xenpd2 en_pd1 vdd en_pd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; series segment
xenpd3 en_pd2 vdd en_pd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; series segment
xenpd4 en_pd3 vdd en_pd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; series segment
xenpd5 en_pd4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; series segment

* bench current mirror, 20 uA a unit
* Every tail in the macro is a whole number of these W=4 L=0.5 units.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 uA from the bench, Vgs about 0.75 V
xrnb ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=2.5   ; 2.5 kohm, isolates the pin from the bias line, and takes the bench current into xpdnb in power-down
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          ; 1.8 pF
xpdnb nbias pwrdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes the bench current through xrnb in power-down

* constant-gm reference
* The core runs in strong inversion (Vov 0.2 to 0.45 V), where its current follows
* 1/(mu Cox R^2) as the gain stages' does, and a PMOS copy feeds the line diode.
xgm1 gm_gate gm_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L = 2, strong inversion at 20 uA
xgm2 gm_drain gm_gate gm_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K = 4
xgmr gm_source vss vss sky130_fd_pr__res_high_po w=1 l=16.6 ; sets the core gm to about 1/R
xgmpd gm_drain gm_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low density, so xgm2 keeps its Vds at 1.62 V and -40 C
xgmpm gm_gate gm_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xgmpd
xgmpo ngm gm_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=12 mult=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; four times the core current, charges the buffers' sink filters at turn-on
xgmd ngm ngm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; line diode, four units
xgmc ngm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF line decoupling
xpdgm gm_gate pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; core off in power-down
xpugm gm_drain en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; PMOS mirror off in power-down
xpdngm ngm pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; line at zero in power-down

* start-up
* A weak pull-up holds start_gate high while the core is off, so zero current is no
* operating point. In power-down the pull-up is off and start_gate is held low. xsu pulls
* the PMOS diode alone, because injecting into gm_gate would stack a PMOS and an NMOS
* diode, which do not conduct at 1.62 V and -40 C.
xsupull start_gate pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; 2.4 uA at most, at ff_cold
xsuoff start_gate gm_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, far stronger than the pull-up
xsu gm_drain start_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long and narrow, a kick of tens of uA
xpdsu start_gate pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; no kick in power-down

* vdd/R reference for the swing stages
* The amplifier drives the PMOS gate directly, because a PMOS diode above the resistor
* leaves no headroom at 1.62 V and -40 C. Its tail is mirrored from the bench current, so
* the loop needs no start-up. xswa senses the resistor on the diode side of the load, so
* the loop is negative.
xswhd swing_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; divider header, under 1% of the divider
xswtop1 swing_top swing_div1 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; five equal segments, reference at 0.6 vdd
xswtop2 swing_div1 swing_ref vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswbot1 swing_ref swing_div2 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswbot2 swing_div2 swing_div3 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswbot3 swing_div3 vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xswtail swing_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 20 uA, slews the PMOS gates down from vdd in some 300 ns at turn-on
xswa swing_mirror swing_sense swing_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; moderate inversion at 10 uA, low Vgs keeps the tail saturated at ss_cold
xswb swing_gate swing_ref swing_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xswa
xswla swing_mirror swing_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; amplifier load, wide so xswa keeps its Vds at ss_cold
xswlb swing_gate swing_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xswla
xsws swing_sense swing_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 40 uA into the resistor, short so the amplifier slews a small gate at turn-on
xswr swing_sense vss vss sky130_fd_pr__res_high_po w=1 l=81.5 ; 27 kohm, the R of vdd/R
xswcc swing_gate swing_zero sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF Miller
xswrz swing_zero swing_sense vss sky130_fd_pr__res_high_po w=1 l=8 ; 3 kohm, moves the zero into the left half plane
xswc nswing swing_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; twice xsws, 80 uA charges the sink filters at turn-on
xswd nswing nswing vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; line diode, four units
xswlc nswing vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF line decoupling
xswpu swing_gate en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; PMOS off in power-down
xswpd nswing pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; line at zero in power-down

* vdd/R reference for the mixer sinks, a copy of the swing one
xmxhd mix_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; divider header, under 1% of the divider
xmxtop1 mix_top mix_div1 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; five equal segments, reference at 0.6 vdd
xmxtop2 mix_div1 mix_ref vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxbot1 mix_ref mix_div2 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxbot2 mix_div2 mix_div3 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxbot3 mix_div3 vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; equal segment
xmxtail mix_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xswtail
xmxa mix_mirror mix_sense mix_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xswa
xmxb mix_gate mix_ref mix_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmxa
xmxla mix_mirror mix_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; amplifier load, as xswla
xmxlb mix_gate mix_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xmxla
xmxs mix_sense mix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 40 uA into the resistor, short so the amplifier slews a small gate at turn-on
xmxr mix_sense vss vss sky130_fd_pr__res_high_po w=1 l=81.5 ; 27 kohm
xmxcc mix_gate mix_zero sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF Miller
xmxrz mix_zero mix_sense vss sky130_fd_pr__res_high_po w=1 l=8 ; 3 kohm
xmxc nmix mix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; twice xmxs, 80 uA charges the sink filters at turn-on
xmxd nmix nmix vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; line diode, four units
xmxlc nmix vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF line decoupling
xmxpu mix_gate en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; PMOS off in power-down
xmxpd nmix pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; line at zero in power-down

* filter common mode, 1/12 of vdd
xvchd vcm_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; divider header, 1 to 2% of xrvt
xrvt vcm_top vcm vss sky130_fd_pr__res_high_po w=0.69 l=22.2     ; 11 kohm
xrvb vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13     ; 1 kohm, 150 uA divider
xcvc vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40            ; 3.2 pF

* quad gate bias, 0.88 vdd plus 0.12 of an NMOS Vgs
* The quad margin at the LO crossing goes as Vth - (qbias - if) while the baseband pair needs
* qbias high at 1.62 V, so qbias rises with vdd more slowly than vdd and follows Vth.
xqbhd qbias_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; divider header, about 55 ohm
xrqt qbias_top qbias vss sky130_fd_pr__res_high_po w=0.69 l=4.28   ; 2.6 kohm with the header
xrqb qbias qbias_diode vss sky130_fd_pr__res_high_po w=0.69 l=39.3   ; 18.7 kohm, 50 uA divider
xqbd qbias_diode qbias_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units, the Vgs of the bias lines
xcqb qbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40          ; 3.2 pF

* band gate drive, two static inverters
* band low selects 0.6 to 1.05 GHz, band high selects 1.05 to 1.8 GHz.
xin1 sel_lo band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; drives only gate resistors
xip1 sel_lo band vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 2x for equal edges
xin2 sel_hi sel_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives only gate resistors
xip2 sel_hi sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2x for equal edges

.ends bias
