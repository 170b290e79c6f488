* Whole chain with its LO held, responses of the mixer path, the pre-PA and the PA by .ac
.include bench/fixture.spice
.include bench/held_chain.spice
.include netlist/iq_upconverter.spice
.option num_threads=1

Vdd vdd 0 {vdd}
Xiref iref iref_source
Xlo lo_ip lo_in lo_qp lo_qn held_lo_source
Xbb bb_ip bb_in bb_qp bb_qn ac_baseband_source
Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref vdd vdd vdd vdd out_p out_n
+ rf_p rf_n rx_ip rx_in rx_qp rx_qn iq_upconverter
Xload out_p out_n output_load
Xrf rf_p rf_n receive_source amp=0
Xrx rx_ip rx_in rx_qp rx_qn baseband_load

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
set numdgt=16
wrdata held.txt mixer_re mixer_im prepa_re prepa_im pa_re pa_im
.endc
.end
