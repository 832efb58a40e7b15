* proquad I/Q up-conversion modulator, top level
.subckt proquad vdd vss lo_in bb_ip bb_in bb_qp bb_qn band en out_p out_n ibias

xbias vdd vss ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn bias

xbalun vdd vss lo_in lo_p lo_n nbias pwrdn lo_balun

xqgen vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm qgen

xbufi vdd vss li_p li_n bi_p bi_n ngm nswing pwrdn lo_buffer
xbufq vdd vss lq_p lq_n bq_p bq_n ngm nswing pwrdn lo_buffer

xmixi vss bi_p bi_n bb_ip bb_in if_p if_n nmix qbias mixer
xmixq vss bq_p bq_n bb_qp bb_qn if_p if_n nmix qbias mixer

xout vdd vss if_p if_n out_p out_n nbias pwrdn out_buffer
.ends proquad
