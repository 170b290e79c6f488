* Whole chain with its LO held, responses of the mixer path, the pre-PA and the PA by .ac
.include bench/fixture.spice
.include netlist/iq_upconverter.spice
.option num_threads=1

Vdd vdd 0 {vdd}
Xiref iref iref_source

* LO held through 50 ohm, so the I+ and Q+ switches conduct
Vlo_high lo_high 0 {vdd}
Vlo_low lo_low 0 {vdd-0.4}
Rlo_ip lo_high lo_ip 50
Rlo_in lo_low lo_in 50
Rlo_qp lo_high lo_qp 50
Rlo_qn lo_low lo_qn 50

* 1 V differential on each channel, Q inverted as the pre-PA sums it
Vbb_ip source_ip 0 dc 0.2 ac 0.5
Vbb_in source_in 0 dc 0.2 ac 0.5 180
Vbb_qp source_qp 0 dc 0.2 ac 0.5 180
Vbb_qn source_qn 0 dc 0.2 ac 0.5
Rbb_ip source_ip bb_ip 50
Rbb_in source_in bb_in 50
Rbb_qp source_qp bb_qp 50
Rbb_qn source_qn bb_qn 50

Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref vdd vdd vdd out_p out_n iq_upconverter
Xload out_p out_n output_load

.control
ac dec 40 1e7 1e10

* both channels at the pre-PA inputs, the summing node, the load
let pre = (v(xdut.pre_ip) - v(xdut.pre_in)) - (v(xdut.pre_qp) - v(xdut.pre_qn))
let sum = v(xdut.sum_p) - v(xdut.sum_n)
let out = v(out_p) - v(out_n)
let mixer = pre
let prepa = sum / pre
let pa = out / sum
let mixer_re = real(mixer)
let mixer_im = imag(mixer)
let prepa_re = real(prepa)
let prepa_im = imag(prepa)
let pa_re = real(pa)
let pa_im = imag(pa)
set wr_singlescale
set wr_vecnames
wrdata held.txt mixer_re mixer_im prepa_re prepa_im pa_re pa_im
.endc
.end
