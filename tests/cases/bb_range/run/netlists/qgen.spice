* qgen, extracted by Magic
.subckt qgen vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm
.ends
