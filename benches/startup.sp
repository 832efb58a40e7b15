proquad bias start-up testbench
* Two bias blocks, one on a 1 us supply ramp and one on a 1 ms ramp, with en tied to their
* supply. The first one's supply is also swept in DC. The bench current rises with each
* supply ramp. A third block at the corner's supply goes through an en cycle: on, off from
* 10 us and on again from 20 us, with the bench current applied throughout.
.include ../circuits/routes.spice

.param drain_v=0.5
.param units=4
.csparam units_n={units}
.csparam vdd_v={vdd}

* 1 us ramp
vfast vdd_fast 0 dc {vdd} pwl(0 0 1u {vdd})
ibfast vdd_fast ibias_fast dc 100u pwl(0 0 1u 100u)
rbfast vdd_fast ibias_fast 1meg
vbfast band_fast 0 0
renfast vdd_fast en_fast 1k
xfast vdd_fast 0 ibias_fast band_fast en_fast nbias_f ngm_f nswing_f nmix_f sel_lo_f sel_hi_f vcm_f qbias_f pwrdn_f bias
xfast_routes 0 nbias_f ngm_f nswing_f nmix_f sel_lo_f sel_hi_f pwrdn_f route_bias

* 1 ms ramp
vslow vdd_slow 0 dc {vdd} pwl(0 0 1m {vdd})
ibslow vdd_slow ibias_slow dc 100u pwl(0 0 1m 100u)
rbslow vdd_slow ibias_slow 1meg
vbslow band_slow 0 0
renslow vdd_slow en_slow 1k
xslow vdd_slow 0 ibias_slow band_slow en_slow nbias_s ngm_s nswing_s nmix_s sel_lo_s sel_hi_s vcm_s qbias_s pwrdn_s bias
xslow_routes 0 nbias_s ngm_s nswing_s nmix_s sel_lo_s sel_hi_s pwrdn_s route_bias

* en cycle, the bench current from its own source
vcycle vdd_cycle 0 {vdd}
vbcycle bench_cycle 0 {vdd}
ibcycle bench_cycle ibias_cycle 100u
rbcycle bench_cycle ibias_cycle 1meg
vbandcycle band_cycle 0 0
vencycle en_cycle_gen 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 20u 0 20.001u {vdd})
rencycle en_cycle_gen en_cycle 1k
xcycle vdd_cycle 0 ibias_cycle band_cycle en_cycle nbias_c ngm_c nswing_c nmix_c sel_lo_c sel_hi_c vcm_c qbias_c pwrdn_c bias
xcycle_routes 0 nbias_c ngm_c nswing_c nmix_c sel_lo_c sel_hi_c pwrdn_c route_bias

* block-side filters and measuring units
vdrain drain 0 {drain_v}
xfgf ngm_f gate_gf 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcgf gate_gf 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xugf drain_gf gate_gf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vgf drain drain_gf 0
xfsf nswing_f gate_sf 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcsf gate_sf 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xusf drain_sf gate_sf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vsf drain drain_sf 0
xfmf nmix_f gate_mf 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcmf gate_mf 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xumf drain_mf gate_mf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vmf drain drain_mf 0
xfgs ngm_s gate_gs 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcgs gate_gs 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xugs drain_gs gate_gs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vgs drain drain_gs 0
xfss nswing_s gate_ss 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcss gate_ss 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xuss drain_ss gate_ss 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vss drain drain_ss 0
xfms nmix_s gate_ms 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcms gate_ms 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xums drain_ms gate_ms 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vms drain drain_ms 0
xfgc ngm_c gate_gc 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcgc gate_gc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xugc drain_gc gate_gc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vgc drain drain_gc 0

.save i(vgf) i(vsf) i(vmf) i(vgs) i(vss) i(vms) i(vgc) i(vcycle) v(vdd_fast) v(vdd_slow)

* The analyses run from the control block alone, because a .tran card would run it twice.
.control

* DC sweep of the supply from 0 V: the currents at the corner's supply are the reference
* for every share below, so a reference stuck at zero in the transient shows as a share of 0.
dc vfast 0 1.98 0.01
meas dc gm_dc_a find i(vgf) at=$&vdd_v
meas dc sw_dc_a find i(vsf) at=$&vdd_v
meas dc mx_dc_a find i(vmf) at=$&vdd_v
let ngm_dc_ua = gm_dc_a*1e6/units_n
let nswing_dc_ua = sw_dc_a*1e6/units_n
let nmix_dc_ua = mx_dc_a*1e6/units_n
print ngm_dc_ua nswing_dc_ua nmix_dc_ua

* least share from 1.62 V up, and the lowest supply at which each line is within 10%
* The vdd/R lines are compared with their current scaled to the swept supply.
let ngm_share = i(vgf)/gm_dc_a
let nswing_share = i(vsf)/sw_dc_a*vdd_v/(v(vdd_fast)+1e-3)
let nmix_share = i(vmf)/mx_dc_a*vdd_v/(v(vdd_fast)+1e-3)
meas dc ngm_dc_share_min min ngm_share from=1.62 to=1.98
meas dc nswing_dc_share_min min nswing_share from=1.62 to=1.98
meas dc nmix_dc_share_min min nmix_share from=1.62 to=1.98
meas dc ngm_full_vdd when ngm_share=0.9 rise=1
meas dc nswing_full_vdd when nswing_share=0.9 rise=1
meas dc nmix_full_vdd when nmix_share=0.9 rise=1

* ramps: share of the DC current 1 us after the end of each ramp
tran 20n 1.002m 0 0.5u
meas tran gm_fast_a find i(vgf) at=2u
meas tran sw_fast_a find i(vsf) at=2u
meas tran mx_fast_a find i(vmf) at=2u
meas tran gm_slow_a find i(vgs) at=1.001m
meas tran sw_slow_a find i(vss) at=1.001m
meas tran mx_slow_a find i(vms) at=1.001m
let ngm_us_share = gm_fast_a/dc1.gm_dc_a
let nswing_us_share = sw_fast_a/dc1.sw_dc_a
let nmix_us_share = mx_fast_a/dc1.mx_dc_a
let ngm_ms_share = gm_slow_a/dc1.gm_dc_a
meas tran gm_cycle_off_a find i(vgc) at=19u
meas tran cycle_off_a avg i(vcycle) from=15u to=19u
meas tran gm_cycle_on_a find i(vgc) at=21u
let ngm_en_off_ua = gm_cycle_off_a*1e6/units_n
let bias_off_ua = -cycle_off_a*1e6
let ngm_en_share = gm_cycle_on_a/dc1.gm_dc_a
let nswing_ms_share = sw_slow_a/dc1.sw_dc_a
let nmix_ms_share = mx_slow_a/dc1.mx_dc_a
print ngm_us_share nswing_us_share nmix_us_share ngm_ms_share nswing_ms_share nmix_ms_share
print ngm_en_off_ua bias_off_ua ngm_en_share
.endc
.end
