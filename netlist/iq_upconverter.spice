* IQ upconverter, analog top

* peaking inductors in nH, also read by the stability bench
.param l_lo_peak=1.5 l_mix=2 l_pa_in=2.5 l_pa_peak=1.2

.subckt iq_upconverter vdd vss bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref bias_en lo_en tx_en pa_en out_p out_n
+ rf_p rf_n rx_ip rx_in rx_qp rx_qn

* bias
Xbias vdd vss iref bias_en tx_en ib_loi ib_loq ib_pa ib_pre ib_rx bias_tree

* LO buffers
Xloi vdd vss lo_en ib_loi lo_ip lo_in loi_p loi_n pk_loi_p pk_loi_n lo_buffer
Xloq vdd vss lo_en ib_loq lo_qp lo_qn loq_p loq_n pk_loq_p pk_loq_n lo_buffer

* LO shunt peaking, largest 6 GHz swing with at most 5 % overshoot
XLloi_p pk_loi_p vdd vss inductor l_nh={l_lo_peak}
XLloi_n pk_loi_n vdd vss inductor l_nh={l_lo_peak}
XLloq_p pk_loq_p vdd vss inductor l_nh={l_lo_peak}
XLloq_n pk_loq_n vdd vss inductor l_nh={l_lo_peak}

* mixer and pre-PA, on with tx_en
Xcore vdd vss tx_en ib_pre bb_ip bb_in bb_qp bb_qn loi_p loi_n loq_p loq_n
+ mix_ip mix_in mix_qp mix_qn pre_ip pre_in pre_qp pre_qn sum_p sum_n tx_core

* mixer series peaking, Q near 0.7 against source, switch and pre-PA input
XLmix_ip mix_ip pre_ip vss inductor l_nh={l_mix}
XLmix_in mix_in pre_in vss inductor l_nh={l_mix}
XLmix_qp mix_qp pre_qp vss inductor l_nh={l_mix}
XLmix_qn mix_qn pre_qn vss inductor l_nh={l_mix}

* PA input series peaking, resonant with the 200 um PA gates near 5 GHz
XLpa_p sum_p pa_ip vss inductor l_nh={l_pa_in}
XLpa_n sum_n pa_in vss inductor l_nh={l_pa_in}

* receive mixer on the same LO lines, its common mode on with the bias
Xrx vdd vss bias_en ib_rx rf_p rf_n loi_p loi_n loq_p loq_n rx_ip rx_in rx_qp rx_qn rx_mixer

* PA driver
Xpa vdd vss pa_en ib_pa pa_ip pa_in out_p out_n pk_pa_p pk_pa_n pa_driver

* PA shunt peaking, which holds the 6 GHz gain at slow against the wider PA gates
XLpa_pk_p pk_pa_p vdd vss inductor l_nh={l_pa_peak}
XLpa_pk_n pk_pa_n vdd vss inductor l_nh={l_pa_peak}
.ends iq_upconverter
