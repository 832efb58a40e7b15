proquad quadrature generator testbench
* Whole modulator with the drawn qgen, baseband held at its common mode, so the generator
* sees the balun's drive and both LO buffers' inputs. The other blocks are their schematics.
* 30 ns settling, then a 20 ns record of whole LO periods.
.option klu
.include ../circuits/bias.spice
.include ../circuits/lo_balun.spice
.include ../circuits/lo_buffer.spice
.include ../circuits/mixer.spice
.include ../circuits/trim_dac.spice
.include ../circuits/out_buffer.spice
.include ../circuits/proquad.spice
.include lo_harmonic.inc

.param flo=1.8e9
.param band={flo >= 1.05e9 ? 1 : 0}
.param bb_cm=1.13
.param lo_open=0.632
.param lo_h3_dbc=-50

.include lo_drive.inc

.save v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n)

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 2p 50n 30n 4p
let li_d = v(xdut.li_p) - v(xdut.li_n)
let lq_d = v(xdut.lq_p) - v(xdut.lq_n)
wrdata qgen.txt li_d lq_d
.endc
.end
