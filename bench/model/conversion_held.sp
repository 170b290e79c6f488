* LO held so that the I+ and Q+ switches conduct, termination divider by .ac
.include bench/fixture.spice
.include bench/held_chain.spice
.include netlist/iq_upconverter.spice
.option num_threads=1
.param termination=50

Vdd vdd 0 {vdd}
Xiref iref iref_source
Xbias vdd 0 iref vdd vdd ib_loi ib_loq ib_pa ib_pre ib_rx bias_tree
Xlo lo_ip lo_in lo_qp lo_qn held_lo_source
Xlo_pair vdd 0 vdd vdd ib_loi ib_loq ib_rx lo_ip lo_in lo_qp lo_qn loi_p loi_n loq_p loq_n lo_pair
Xbb bb_ip bb_in bb_qp bb_qn ac_baseband_source

Xcore vdd 0 vdd ib_pre bb_ip bb_in bb_qp bb_qn loi_p loi_n loq_p loq_n
+ mix_ip mix_in mix_qp mix_qn cm cm cm cm sum_p sum_n tx_core
XLmix_ip mix_ip term_ip 0 inductor l_nh={l_mix}
XLmix_in mix_in term_in 0 inductor l_nh={l_mix}
XLmix_qp mix_qp term_qp 0 inductor l_nh={l_mix}
XLmix_qn mix_qn term_qn 0 inductor l_nh={l_mix}
Vcm cm 0 0.2
Rip term_ip cm {termination}
Rin term_in cm {termination}
Rqp term_qp cm {termination}
Rqn term_qn cm {termination}

.control
ac dec 40 1e7 1e10
let held = (v(term_ip) - v(term_in)) - (v(term_qp) - v(term_qn))
let held_re = real(held)
let held_im = imag(held)
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata conversion_held.txt held_re held_im
.endc
.end
