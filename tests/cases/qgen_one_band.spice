* qgen without its high band
.subckt qgen vss lo_p lo_n sel_lo sel_hi li_p li_n lq_p lq_n vcm
xlow vss lo_p lo_n sel_lo li_p lq_p li_n lq_n vcm qgen_band rseg=3.13 side1=12 side2=7.98
.ends qgen
