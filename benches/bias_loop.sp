proquad bias loop stability testbench
* Return ratio of the two vdd/R loops from an AC current injected into each reference tap.
* The sensed resistor node follows the tap as H = T/(1 + T), so T = H/(1 - H).
.include ../circuits/routes.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 100u
ribias bench ibias 1meg
vband band_gen 0 0
rband band_gen band 1k

ven en_gen 0 {vdd}
ren en_gen en 1k

xdut vdd 0 ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn bias
xdut_routes 0 nbias ngm nswing nmix sel_lo sel_hi pwrdn route_bias

* line loads as the blocks present them
xfsw nswing gate_sw 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcsw gate_sw 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xfmx nmix gate_mx 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcmx gate_mx 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* injection into the reference taps
iswing 0 xdut.swing_ref dc 0 ac 1u
imix 0 xdut.mix_ref dc 0 ac 1u

.save v(xdut.swing_ref) v(xdut.swing_sense) v(xdut.mix_ref) v(xdut.mix_sense)

* The analysis runs from the control block alone.
.control
ac dec 100 1k 10g
let h_swing = v(xdut.swing_sense)/v(xdut.swing_ref)
let t_swing = h_swing/(1 - h_swing)
let mag_swing = mag(t_swing)
let ph_swing = 180/pi*cph(t_swing)
let h_mix = v(xdut.mix_sense)/v(xdut.mix_ref)
let t_mix = h_mix/(1 - h_mix)
let mag_mix = mag(t_mix)
let ph_mix = 180/pi*cph(t_mix)
meas ac swing_loop_db find vdb(t_swing) at=10k
meas ac swing_ugf_hz when mag_swing=1 fall=1
meas ac swing_phase find ph_swing when mag_swing=1 fall=1
meas ac mix_loop_db find vdb(t_mix) at=10k
meas ac mix_ugf_hz when mag_mix=1 fall=1
meas ac mix_phase find ph_mix when mag_mix=1 fall=1
let swing_pm_deg = 180 + swing_phase
let mix_pm_deg = 180 + mix_phase
let swing_ugf_mhz = swing_ugf_hz/1e6
let mix_ugf_mhz = mix_ugf_hz/1e6
print swing_pm_deg mix_pm_deg swing_ugf_mhz mix_ugf_mhz
.endc
.end
