* lo_balun: single-ended LO to differential filter drive
.subckt lo_balun vdd vss lo_in lo_p lo_n nbias pwrdn

* termination and input coupling
* The 50 ohm termination is split and the first pair takes its gate drive from the tap at
* 0.65 of the LO. This keeps the common-mode swing on the driven source node small, because
* the sink junctions there otherwise set the third harmonic.
xterm_top lo_in in_tap vss sky130_fd_pr__res_high_po w=10 l=0.32 m=3 mult=3   $ 17.5 ohm, short wide segments so the head sets the value
xterm_bottom in_tap vss vss sky130_fd_pr__res_high_po w=10 l=0.71 m=2 mult=2   $ 32.5 ohm, completes 50 ohm with the upper part
xcin in_tap gate1_p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF, far above the gate load down to 0.6 GHz
xrgate1 gate1_p bias1 vss sky130_fd_pr__res_high_po w=1 l=60.31   $ 20 kohm, negligible load on the tap

* first pair gate bias
xhd1 bias1_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ divider header, 2 to 3% of xrbias1_top
xrbias1_top bias1_top bias1 vss sky130_fd_pr__res_high_po w=1 l=24.65   $ 8.4 kohm, gate at 0.86 vdd keeps the sinks above 0.3 V
xrbias1_bottom bias1 vss vss sky130_fd_pr__res_high_po w=1 l=157.44   $ 51.6 kohm, 27 uA divider at 1.62 V
xcbias1 bias1 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6   $ 4 pF, AC ground for the reference gate

* first pair, 1 mA a side
xm1p out1_n gate1_p src1_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6   $ 30 um, 33 uA/um keeps the pair out of weak inversion
xm1n out1_p bias1 src1_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6   $ matches xm1p
xrdegen1 src1_p src1_n vss sky130_fd_pr__res_high_po w=2 l=7.38 m=2 mult=2   $ 700 ohm, about 3 times 2/gm
xcdegen1 src1_p src1_n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9   $ 130 fF, zero near 1.7 GHz offsets the stage pole
xrload1_p vdd out1_p vss sky130_fd_pr__res_high_po w=4 l=22.35 m=4 mult=4   $ 480 ohm, gain near 1 with the pair still saturated at 1.62 V
xrload1_n vdd out1_n vss sky130_fd_pr__res_high_po w=4 l=22.35 m=4 mult=4   $ matches xrload1_p
xsink1_p src1_p nbias_filt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50 mult=50   $ 50 units, 1 mA
xsink1_n src1_n nbias_filt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50 mult=50   $ 50 units, 1 mA

* common-mode cancellation
* The single-ended drive moves both first-pair sources, and the sinks return that as a
* common-mode current at out1 (conductive and capacitive parts). An equal current is fed
* into both drains from lo_in, so only common mode is injected and the gain is not touched.
xccancel_block lo_in cm_inject sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF, DC block, cm_inject sits at the out1 level
xccancel_p cm_inject out1_p sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9   $ 52 fF, matches the sink capacitance seen through the sources
xccancel_n cm_inject out1_n sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9   $ 52 fF, same
xrcancel_p cm_inject out1_p vss sky130_fd_pr__res_high_po w=1 l=26.50   $ 9 kohm, matches the sink output conductance
xrcancel_n cm_inject out1_n vss sky130_fd_pr__res_high_po w=1 l=26.50   $ 9 kohm, same

* interstage coupling and second pair gate bias
xccouple2_p out1_p gate2_p sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2   $ 1.5 pF, ten times the second pair input
xccouple2_n out1_n gate2_n sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2   $ matches xccouple2_p
xrgate2_p gate2_p bias2 vss sky130_fd_pr__res_high_po w=1 l=60.31   $ 20 kohm, negligible load on out1
xrgate2_n gate2_n bias2 vss sky130_fd_pr__res_high_po w=1 l=60.31   $ matches xrgate2_p
xhd2 bias2_top pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ divider header, 2 to 3% of xrbias2_top
xrbias2_top bias2_top bias2 vss sky130_fd_pr__res_high_po w=1 l=29.26   $ 9.9 kohm, gate at 0.835 vdd
xrbias2_bottom bias2 vss vss sky130_fd_pr__res_high_po w=1 l=152.83   $ 50.1 kohm, 27 uA divider at 1.62 V
xcbias2 bias2 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6   $ 4 pF, bias decoupling

* second pair, 2.92 mA a side
xm2p lo_n gate2_p src2_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12   $ 60 um, 49 uA/um, gm traded against the load it puts on out1
xm2n lo_p gate2_n src2_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12   $ matches xm2p
xrdegen2 src2_p src2_n vss sky130_fd_pr__res_high_po w=2 l=2.46 m=4 mult=4   $ 150 ohm, about 2/gm, sets the linear output swing
* The second pair has no degeneration capacitor. One that lifts 1.8 GHz also lifts the
* third harmonic of 1.05 GHz at the filter input, and the buffers have the gain to spare.
xrload2_p vdd lo_p vss sky130_fd_pr__res_high_po w=4 l=8.57 m=4 mult=4   $ 200 ohm, output resistance of the first filter stage
xrload2_n vdd lo_n vss sky130_fd_pr__res_high_po w=4 l=8.57 m=4 mult=4   $ matches xrload2_p
xsink2_p src2_p nbias_filt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=146 mult=146   $ 146 units, 2.92 mA
xsink2_n src2_n nbias_filt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=146 mult=146   $ 146 units, 2.92 mA

* Four small caps from the gates to both outputs cancel the common mode that the second
* sinks pass at 1.8 GHz. Each output sees one cap from each gate, so only common mode is injected.
xcx2_pp gate2_p lo_p sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ 20 fF, trims the 1.8 GHz amplitude balance
xcx2_pn gate2_p lo_n sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ 20 fF, same
xcx2_np gate2_n lo_p sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ 20 fF, same
xcx2_nn gate2_n lo_n sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ 20 fF, same

* bias filter
xrfilt nbias nbias_filt vss sky130_fd_pr__res_high_po w=1 l=15.1   $ 5 kohm, a 4 MHz pole with xcfilt and the sink gates
xcfilt nbias_filt vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF

* estimated wire load
cwire_lo_in lo_in vss 30f
cwire_out1_p out1_p vss 20f
cwire_out1_n out1_n vss 20f
cwire_src1_p src1_p vss 20f
cwire_src1_n src1_n vss 20f
cwire_src2_p src2_p vss 30f
cwire_src2_n src2_n vss 30f
cwire_nbias_filt nbias_filt vss 20f

.ends lo_balun
