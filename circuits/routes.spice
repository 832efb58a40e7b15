* proquad estimated routes between blocks
* A block's own wires stay in its schematic until it is drawn, when its extraction replaces
* them. The routes that join two blocks belong to neither drawing, so their estimates live
* here, once, for the top level and for every bench that wires blocks itself.

* balun to the quadrature generator
.subckt route_lo vss lo_p lo_n
cwlp lo_p vss 30f      ; estimated wire load
cwln lo_n vss 30f      ; estimated wire load
.ends route_lo

* generator outputs to both LO buffers
.subckt route_quadrature vss li_p li_n lq_p lq_n
cwip li_p vss 5f       ; estimated wire load
cwin li_n vss 5f       ; estimated wire load
cwqp lq_p vss 5f       ; estimated wire load
cwqn lq_n vss 5f       ; estimated wire load
.ends route_quadrature

* LO buffers to the mixers' coupling capacitors
.subckt route_drive vss bi_p bi_n bq_p bq_n
cwip bi_p vss 30f      ; estimated wire load
cwin bi_n vss 30f      ; estimated wire load
cwqp bq_p vss 30f      ; estimated wire load
cwqn bq_n vss 30f      ; estimated wire load
.ends route_drive

* quad drains of both mixers to the shared load
.subckt route_if vss if_p if_n
cwip if_p vss 40f      ; estimated wire load, 20 fF from each mixer
cwin if_n vss 40f      ; estimated wire load, 20 fF from each mixer
.ends route_if

* bias lines from the bias block
.subckt route_bias vss nbias ngm nswing nmix sel_lo sel_hi pwrdn
cwnb nbias vss 100f    ; estimated wire load, across the macro
cwgm ngm vss 100f      ; estimated wire load, to both LO buffers
cwsw nswing vss 100f   ; estimated wire load, to both LO buffers
cwmx nmix vss 100f     ; estimated wire load, to both mixers
cwsl sel_lo vss 30f    ; estimated wire load, to the low band switches
cwsh sel_hi vss 30f    ; estimated wire load, to the high band switches
cwpd pwrdn vss 150f    ; estimated wire load, to every divider header
.ends route_bias
