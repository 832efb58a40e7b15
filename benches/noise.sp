proquad output noise estimate
* ngspice has no periodic noise analysis, so the switching is taken from a transient and the
* noise from .noise at fixed states: LO off (the quads at their crossing) and the quads held
* at their crests through bench resistors. proquad/noise.py weights and sums the parts.
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param fbb=20e6
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
.param bb_peak=0.15
.param lo_open=0.632
.param lo_h3_dbc=-50
.param hold_ohm=310
.param gate_bias_ohm=21e3

* supply and bench bias current
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ribias vdd ibias 1meg

* LO: 0 dBm available from 50 ohm, third harmonic at its limit and worst phase
* The sources' DC value is zero, so every .noise operating point has the LO off.
vlo lo_gen lo_h3 sin(0 {lo_open} {flo})
vlo3 lo_h3 0 sin(0 {lo_open*pwr(10, lo_h3_dbc/20)} {3*flo} 0 0 {lo_h3_phase})
rlo lo_gen lo_in 50

* baseband: I leads Q by 90 degrees, 300 mV peak differential each, 50 ohm a side
vbip bip_gen 0 dc {bb_cm} ac 1 sin({bb_cm} {bb_peak} {fbb} 0 0 90)
vbin bin_gen 0 sin({bb_cm} {-bb_peak} {fbb} 0 0 90)
vbqp bqp_gen 0 sin({bb_cm} {bb_peak} {fbb} 0 0 0)
vbqn bqn_gen 0 sin({bb_cm} {-bb_peak} {fbb} 0 0 0)
rbip bip_gen bb_ip 50
rbin bin_gen bb_in 50
rbqp bqp_gen bb_qp 50
rbqn bqn_gen bb_qn 50

* band select, CMOS level through the pad driver's resistance
vband band_gen 0 {band*vdd}
rband band_gen band 1k
ven en_gen 0 {vdd}
ren en_gen en 1k

* trim DAC switch lines, zero code unless the run sets one
.include trim_drive.inc

xdut vdd 0 lo_in bb_ip bb_in bb_qp bb_qn band en out_p out_n ibias
+ trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5 proquad

* PA driver input
rload out_p out_n 100
cloadp out_p 0 0.3p
cloadn out_n 0 0.3p

* quad gate hold
* Open (1 Tohm) in the transient and at LO off. For a held state they drop to the last
* buffer stage's load resistance and their sources move to the crest levels of the record.
vhip hold_ip 0 {bb_cm}
vhin hold_in 0 {bb_cm}
vhqp hold_qp 0 {bb_cm}
vhqn hold_qn 0 {bb_cm}
rhip hold_ip xdut.xmixi.gate_p 1e12
rhin hold_in xdut.xmixi.gate_n 1e12
rhqp hold_qp xdut.xmixq.gate_p 1e12
rhqn hold_qn xdut.xmixq.gate_n 1e12

* poly noise check
* One segment of the shared mixer load, alone on a bench current, against 4kTR.
ichk 0 check dc 100u ac 1
xrchk check 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.89

.csparam flo={flo}
.csparam hold_ohm={hold_ohm}
.csparam gate_bias_ohm={gate_bias_ohm}

* The analyses run from the control block alone, because a .tran card would run twice.
* Each noise spectrum is one frequency with every device's contribution, printed as
* 'name = value' lines into its own file.
.control
set wr_singlescale
set wr_vecnames
set sqrnoise

* switching record
* The saves are dropped after the transient, because a save list also limits what
* .noise keeps, and the device contributions must all be kept.
save v(out_p) v(out_n) v(xdut.qbias) v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n)
+ v(xdut.xmixi.gate_p) v(xdut.xmixi.gate_n) v(xdut.xmixq.gate_p) v(xdut.xmixq.gate_n)
+ @m.xdut.xmixi.xq1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmixi.xq2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmixi.xq3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmixi.xq4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmixq.xq1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmixq.xq2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmixq.xq3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmixq.xq4.msky130_fd_pr__nfet_01v8[id]
tran 2p 80n 30n 4p
let quad_i_1 = @m.xdut.xmixi.xq1.msky130_fd_pr__nfet_01v8[id]
let quad_i_2 = @m.xdut.xmixi.xq2.msky130_fd_pr__nfet_01v8[id]
let quad_i_3 = @m.xdut.xmixi.xq3.msky130_fd_pr__nfet_01v8[id]
let quad_i_4 = @m.xdut.xmixi.xq4.msky130_fd_pr__nfet_01v8[id]
let quad_q_1 = @m.xdut.xmixq.xq1.msky130_fd_pr__nfet_01v8[id]
let quad_q_2 = @m.xdut.xmixq.xq2.msky130_fd_pr__nfet_01v8[id]
let quad_q_3 = @m.xdut.xmixq.xq3.msky130_fd_pr__nfet_01v8[id]
let quad_q_4 = @m.xdut.xmixq.xq4.msky130_fd_pr__nfet_01v8[id]
let gate_i_p = v(xdut.xmixi.gate_p)
let gate_i_n = v(xdut.xmixi.gate_n)
let gate_q_p = v(xdut.xmixq.gate_p)
let gate_q_n = v(xdut.xmixq.gate_n)
let buffer_i = v(xdut.li_p) - v(xdut.li_n)
let buffer_q = v(xdut.lq_p) - v(xdut.lq_n)
wrdata noise_record.txt v(out_p) v(out_n) gate_i_p gate_i_n gate_q_p gate_q_n buffer_i buffer_q
+ quad_i_1 quad_i_2 quad_i_3 quad_i_4 quad_q_1 quad_q_2 quad_q_3 quad_q_4

* crest levels and the gate bias they swing about
meas tran high_i_p max gate_i_p from=30n to=80n
meas tran low_i_p min gate_i_p from=30n to=80n
meas tran high_i_n max gate_i_n from=30n to=80n
meas tran low_i_n min gate_i_n from=30n to=80n
meas tran high_q_p max gate_q_p from=30n to=80n
meas tran low_q_p min gate_q_p from=30n to=80n
meas tran high_q_n max gate_q_n from=30n to=80n
meas tran low_q_n min gate_q_n from=30n to=80n
meas tran qbias_v avg v(xdut.qbias) from=30n to=80n
delete all

* LO off: the quads at their crossing, the LO chain at the crossing's operating point
foreach offset 1e6 20e6 100e6
  let frequency = flo + $offset
  noise v(out_p, out_n) vbip lin 1 $&frequency $&frequency 1
  print all > noise_crossing_out_{$offset}.txt
  destroy
end
foreach harmonic 1 3 5 7
  let frequency = flo * $harmonic
  noise v(xdut.xmixi.gate_p, xdut.xmixi.gate_n) vbip lin 1 $&frequency $&frequency 1
  print all > noise_crossing_gate_i_{$harmonic}.txt
  destroy
  noise v(xdut.xmixq.gate_p, xdut.xmixq.gate_n) vbip lin 1 $&frequency $&frequency 1
  print all > noise_crossing_gate_q_{$harmonic}.txt
  destroy
end
noise v(xdut.li_p, xdut.li_n) vbip lin 1 $&flo $&flo 1
print all > noise_crossing_input_i.txt
destroy
noise v(xdut.lq_p, xdut.lq_n) vbip lin 1 $&flo $&flo 1
print all > noise_crossing_input_q.txt
destroy

* poly check at 20 MHz
noise v(check) ichk lin 1 20e6 20e6 1
print all > noise_check.txt
destroy
op
print v(check) > noise_check_op.txt
destroy

* held states
* State 1 holds each gate_p at its crest and gate_n at its trough, state 2 the reverse.
* Each source sits past its target by the drop across the hold resistor, which works
* against the 21 kohm gate bias resistor, so the gate lands on the crest.
alter rhip = $&hold_ohm
alter rhin = $&hold_ohm
alter rhqp = $&hold_ohm
alter rhqn = $&hold_ohm
foreach state 1 2
  setplot tran1
  let up = 2 - $state
  let down = $state - 1
  let target_i_p = up * high_i_p + down * low_i_p
  let target_i_n = up * low_i_n + down * high_i_n
  let target_q_p = up * high_q_p + down * low_q_p
  let target_q_n = up * low_q_n + down * high_q_n
  print target_i_p target_i_n target_q_p target_q_n > noise_held_{$state}_target.txt
  let lift = hold_ohm / gate_bias_ohm
  let source_i_p = target_i_p + (target_i_p - qbias_v) * lift
  let source_i_n = target_i_n + (target_i_n - qbias_v) * lift
  let source_q_p = target_q_p + (target_q_p - qbias_v) * lift
  let source_q_n = target_q_n + (target_q_n - qbias_v) * lift
  alter vhip dc = $&source_i_p
  alter vhin dc = $&source_i_n
  alter vhqp dc = $&source_q_p
  alter vhqn dc = $&source_q_n
  op
  print v(xdut.xmixi.gate_p) v(xdut.xmixi.gate_n) v(xdut.xmixq.gate_p) v(xdut.xmixq.gate_n) > noise_held_{$state}_gate.txt
  destroy
  foreach offset 1e6 20e6 100e6
    let frequency = flo + $offset
    noise v(out_p, out_n) vbip lin 1 $&frequency $&frequency 1
    print all > noise_held_{$state}_out_{$offset}.txt
    destroy
    noise v(xdut.if_p, xdut.if_n) vbip lin 1 $&frequency $&frequency 1
    print all > noise_held_{$state}_if_{$offset}.txt
    destroy
    noise v(xdut.if_p, xdut.if_n) vbip lin 1 $offset $offset 1
    print all > noise_held_{$state}_baseband_{$offset}.txt
    destroy
  end
end
.endc
.end
