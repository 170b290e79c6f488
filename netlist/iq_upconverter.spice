* IQ upconverter, analog top
.subckt iq_upconverter vdd vss bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref bias_en lo_en pa_en out_p out_n

* bias
Xbias vdd vss iref bias_en ib_loi ib_loq ib_pa bias_tree

* LO buffers
Xloi vdd vss lo_en ib_loi lo_ip lo_in loi_p loi_n pk_loi_p pk_loi_n lo_buffer
Xloq vdd vss lo_en ib_loq lo_qp lo_qn loq_p loq_n pk_loq_p pk_loq_n lo_buffer

* LO shunt peaking, largest 6 GHz swing with at most 5 % overshoot
XLloi_p pk_loi_p vdd vss inductor l_nh=1.5
XLloi_n pk_loi_n vdd vss inductor l_nh=1.5
XLloq_p pk_loq_p vdd vss inductor l_nh=1.5
XLloq_n pk_loq_n vdd vss inductor l_nh=1.5

* mixer
Xmix vss bb_ip bb_in bb_qp bb_qn loi_p loi_n loq_p loq_n mix_ip mix_in mix_qp mix_qn iq_mixer

* mixer series peaking, Q near 0.7 against source, switch and pre-PA input
XLmix_ip mix_ip pre_ip vss inductor l_nh=2
XLmix_in mix_in pre_in vss inductor l_nh=2
XLmix_qp mix_qp pre_qp vss inductor l_nh=2
XLmix_qn mix_qn pre_qn vss inductor l_nh=2

* pre-PA, on with the bias
Xpre vdd vss bias_en pre_ip pre_in pre_qp pre_qn sum_p sum_n pre_pa

* PA input series peaking, resonant with the PA gates near 5 GHz
XLpa_p sum_p pa_ip vss inductor l_nh=3
XLpa_n sum_n pa_in vss inductor l_nh=3

* PA driver
Xpa vdd vss pa_en ib_pa pa_ip pa_in out_p out_n pk_pa_p pk_pa_n pa_driver

* PA shunt peaking
XLpa_pk_p pk_pa_p vdd vss inductor l_nh=0.5
XLpa_pk_n pk_pa_n vdd vss inductor l_nh=0.5
.ends iq_upconverter
