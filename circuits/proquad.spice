* proquad I/Q up-conversion modulator, top level
.include routes.spice
.subckt proquad vdd vss lo_in bb_ip bb_in bb_qp bb_qn band en out_p out_n ibias
+ trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5

xbias vdd vss ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn bias

xbalun vdd vss lo_in lo_p lo_n nbias pwrdn lo_balun

xqgen vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm qgen

xbufi vdd vss li_p li_n bi_p bi_n ngm nswing pwrdn lo_buffer
xbufq vdd vss lq_p lq_n bq_p bq_n ngm nswing pwrdn lo_buffer

xmixi vss bi_p bi_n bb_ip bb_in if_p if_n nmix qbias
+ trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 mixer
xmixq vss bq_p bq_n bb_qp bb_qn if_p if_n nmix qbias
+ trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5 mixer

xout vdd vss if_p if_n out_p out_n nbias pwrdn out_buffer

* routes between the blocks
xrlo vss lo_p lo_n route_lo
xrquad vss li_p li_n lq_p lq_n route_quadrature
xrdrive vss bi_p bi_n bq_p bq_n route_drive
xrif vss if_p if_n route_if
xrbias vss nbias ngm nswing nmix sel_lo sel_hi pwrdn route_bias
.ends proquad
