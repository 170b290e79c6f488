* LO held so that the I+ and Q+ switches conduct, termination divider by .ac
.include bench/fixture.spice
.include netlist/iq_upconverter.spice
.option num_threads=1
.param termination=50

Vdd vdd 0 {vdd}
Xiref iref iref_source
Xbias vdd 0 iref vdd ib_loi ib_loq ib_pa ib_pre bias_tree

* LO held through 50 ohm
Vlo_high lo_high 0 {vdd}
Vlo_low lo_low 0 {vdd-0.4}
Rlo_ip lo_high lo_ip 50
Rlo_in lo_low lo_in 50
Rlo_qp lo_high lo_qp 50
Rlo_qn lo_low lo_qn 50
Xloi vdd 0 vdd ib_loi lo_ip lo_in loi_p loi_n pk_loi_p pk_loi_n lo_buffer
Xloq vdd 0 vdd ib_loq lo_qp lo_qn loq_p loq_n pk_loq_p pk_loq_n lo_buffer
XLloi_p pk_loi_p vdd 0 inductor l_nh={l_lo_peak}
XLloi_n pk_loi_n vdd 0 inductor l_nh={l_lo_peak}
XLloq_p pk_loq_p vdd 0 inductor l_nh={l_lo_peak}
XLloq_n pk_loq_n vdd 0 inductor l_nh={l_lo_peak}

* 1 V differential on each channel, Q inverted as the pre-PA sums it
Vbb_ip source_ip 0 dc 0.2 ac 0.5
Vbb_in source_in 0 dc 0.2 ac 0.5 180
Vbb_qp source_qp 0 dc 0.2 ac 0.5 180
Vbb_qn source_qn 0 dc 0.2 ac 0.5
Rbb_ip source_ip bb_ip 50
Rbb_in source_in bb_in 50
Rbb_qp source_qp bb_qp 50
Rbb_qn source_qn bb_qn 50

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
wrdata conversion_held.txt held_re held_im
.endc
.end
