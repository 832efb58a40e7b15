proquad trim register and DAC co-simulation testbench
* The register runs in Icarus under d_cosim, fed serial frames through an ADC bridge, and
* its 24 switch lines drive both DACs through DAC bridges with 200 ps edges. Each DAC sinks
* from a source at the quad common-source level, so its current reads directly.
.include ../circuits/proquad.spice

.include trim_cosim_stimulus.inc
.csparam cosim_stop={cosim_stop}

* supply and bias as the bias block makes them
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ribias vdd ibias 1meg
vband band 0 0
ven en 0 {vdd}
xbias vdd 0 ibias band en nbias ngm nswing nmix sel_lo sel_hi vcm qbias pwrdn bias
xbias_routes 0 nbias ngm nswing nmix sel_lo sel_hi pwrdn route_bias

* pins into the register, {rst_n csb sdi sclk} as the wrapper's pins[3:0]
* One threshold, because an unknown band between two turns each edge into two for the RTL.
.model pin_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2})
apins [rst_n csb sdi sclk] [d_rst_n d_csb d_sdi d_sclk] pin_bridge

* The first node of a vector is the Verilog vector's most significant bit.
.model register d_cosim(simulation="ivlng" sim_args=["trim_cosim"])
aregister [d_rst_n d_csb d_sdi d_sclk] [d_sdo d_ip5 d_ip4 d_ip3 d_ip2 d_ip1 d_ip0 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_qp5 d_qp4 d_qp3 d_qp2 d_qp1 d_qp0 d_qn5 d_qn4 d_qn3 d_qn2 d_qn1 d_qn0] null register

.model line_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
alines [d_sdo d_ip5 d_ip4 d_ip3 d_ip2 d_ip1 d_ip0 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_qp5 d_qp4 d_qp3 d_qp2 d_qp1 d_qp0 d_qn5 d_qn4 d_qn3 d_qn2 d_qn1 d_qn0] [sdo trim_ip5 trim_ip4 trim_ip3 trim_ip2 trim_ip1 trim_ip0 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_qp5 trim_qp4 trim_qp3 trim_qp2 trim_qp1 trim_qp0 trim_qn5 trim_qn4 trim_qn3 trim_qn2 trim_qn1 trim_qn0] line_bridge

* DACs into the common-source level
xdaci 0 nmix com_ip com_in trim_ip0 trim_ip1 trim_ip2 trim_ip3 trim_ip4 trim_ip5 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_dac
xdacq 0 nmix com_qp com_qn trim_qp0 trim_qp1 trim_qp2 trim_qp3 trim_qp4 trim_qp5 trim_qn0 trim_qn1 trim_qn2 trim_qn3 trim_qn4 trim_qn5 trim_dac
vcip com_ip 0 0.7
vcin com_in 0 0.7
vcqp com_qp 0 0.7
vcqn com_qn 0 0.7

.save v(sdo) i(vcip) i(vcin) i(vcqp) i(vcqn)

* The analysis runs from the control block alone, because a .tran card would run it twice.
.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&cosim_stop
let i_ip = -i(vcip)
let i_in = -i(vcin)
let i_qp = -i(vcqp)
let i_qn = -i(vcqn)
wrdata trim_cosim.txt i_ip i_in i_qp i_qn v(sdo)
.endc
.end
