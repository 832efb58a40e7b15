proquad bias testbench
* Each bias line drives a block-side filter and four units held at 0.5 V.
.include ../circuits/routes.spice

.param units=4
.param drain_v=0.5

* supply, and the bench current from its own source
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 100u
ribias bench ibias 1meg

* band select held low through the pad driver's resistance
vband band_gen 0 0
rband band_gen band 1k

* en held high through the pad driver's resistance
ven en_gen 0 {vdd}
ren en_gen en 1k

xdut vdd 0 ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn bias
xdut_routes 0 nbias ngm nswing nmix sel_lo sel_hi pwrdn route_bias

* block-side line filters and measuring units
xfnb nbias gate_nb 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcnb gate_nb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xunb drain_nb gate_nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vdnb drain_nb 0 {drain_v}

xfgm ngm gate_gm 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcgm gate_gm 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xugm drain_gm gate_gm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vdgm drain_gm 0 {drain_v}

xfsw nswing gate_sw 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcsw gate_sw 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xusw drain_sw gate_sw 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vdsw drain_sw 0 {drain_v}

xfmx nmix gate_mx 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcmx gate_mx 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xumx drain_mx gate_mx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
vdmx drain_mx 0 {drain_v}

* copy of the vdd/R resistor, sized as xswr in the bias block
* The law figures are the unit current times this resistance over vdd, constant if the line is vdd/R.
vrsense rsense 0 1
xrsense rsense 0 0 sky130_fd_pr__res_high_po w=1 l=81.5

.save i(vdd) i(vdnb) i(vdgm) i(vdsw) i(vdmx) i(vrsense) v(nbias) v(ngm) v(nswing) v(nmix)
.csparam units_n={units}
.csparam vdd_v={vdd}

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
tran 10n 6u
meas tran nbias_a avg i(vdnb) from=5u to=6u
meas tran ngm_a avg i(vdgm) from=5u to=6u
meas tran nswing_a avg i(vdsw) from=5u to=6u
meas tran nmix_a avg i(vdmx) from=5u to=6u
meas tran supply_a avg i(vdd) from=5u to=6u
meas tran rsense_a avg i(vrsense) from=5u to=6u
let nbias_ua = -nbias_a*1e6/units_n
let ngm_ua = -ngm_a*1e6/units_n
let nswing_ua = -nswing_a*1e6/units_n
let nmix_ua = -nmix_a*1e6/units_n
let supply_ua = -supply_a*1e6
let r_kohm = -1e-3/rsense_a
let nswing_law = nswing_ua*r_kohm*1e-3/vdd_v
let nmix_law = nmix_ua*r_kohm*1e-3/vdd_v
print nbias_ua ngm_ua nswing_ua nmix_ua supply_ua r_kohm nswing_law nmix_law
.endc
.end
