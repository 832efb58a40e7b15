* proquad LO leakage trim DAC, one signed current a path
.subckt trim_dac vss nmix out_p out_n p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5

* gate filter
* The DAC sinks on one side only, so noise on its gate is differential at the mixer. Its own
* filter keeps that noise down and leaves the sinks' filter the same at every code.
xrg nmix gate vss sky130_fd_pr__res_high_po w=0.35 l=40       ; about 42 kohm
xcg gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22             ; 1 pF, with 2.4 pF of unit gates a corner near 1.1 MHz

* binary sinks, units of W 1 L 4.5 on the nmix gate
* A unit takes about 1 uA, 0.15 mV at the baseband input through the pair's 6.9 mS. Each bit
* is its own instance, so its mismatch draw is its own, scaled by mult to its area. The long
* unit keeps the carry into the 32-unit bit monotonic against its switch's larger drop.
xs0 s0 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.5 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; 1 unit, 2% sigma
xs1 s1 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; 2 units
xs2 s2 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; 4 units
xs3 s3 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; 8 units
xs4 s4 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 16 units
xs5 s5 gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.5 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 32 units, carry 0.16 unit sigma

* steering switches
* The register never raises both switches of a bit. At zero code all are open, the sinks carry
* nothing and the common sources see only the switches' drains, which share diffusion in pairs
* (half the drain area and perimeter each), because every femtofarad there moves CIM3.
xp0 out_p p0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; minimum, 1 uA
xn0 out_n n0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; matched
xp1 out_p p1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; minimum
xn1 out_n n1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; matched
xp2 out_p p2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; minimum
xn2 out_n n2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; matched
xp3 out_p p3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; minimum
xn3 out_n n3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; matched
xp4 out_p p4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; minimum
xn4 out_n n4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; matched
xp5 out_p p5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; minimum, 47 uA at ff_cold drops 0.12 V
xn5 out_n n5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42  ; matched

* The DAC is drawn inside the mixer cell, whose extraction gives its wire loads.
.ends trim_dac
