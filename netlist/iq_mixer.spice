* Double-balanced passive IQ mixer, voltage mode
.subckt iq_mixer vss bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn mix_ip mix_in mix_qp mix_qn

* I quad
* 32 um: about 30 ohm on at slow against the 50 ohm source
XI1 bb_ip lo_ip mix_ip vss sg13_lv_nmos w=32u l=0.13u ng=8
XI2 bb_in lo_ip mix_in vss sg13_lv_nmos w=32u l=0.13u ng=8
XI3 bb_ip lo_in mix_in vss sg13_lv_nmos w=32u l=0.13u ng=8
XI4 bb_in lo_in mix_ip vss sg13_lv_nmos w=32u l=0.13u ng=8

* Q quad
XQ1 bb_qp lo_qp mix_qp vss sg13_lv_nmos w=32u l=0.13u ng=8
XQ2 bb_qn lo_qp mix_qn vss sg13_lv_nmos w=32u l=0.13u ng=8
XQ3 bb_qp lo_qn mix_qn vss sg13_lv_nmos w=32u l=0.13u ng=8
XQ4 bb_qn lo_qn mix_qp vss sg13_lv_nmos w=32u l=0.13u ng=8

* estimated wire loads, removed once drawn
Cw_bb_ip bb_ip vss 20f
Cw_bb_in bb_in vss 20f
Cw_bb_qp bb_qp vss 20f
Cw_bb_qn bb_qn vss 20f
Cw_mix_ip mix_ip vss 15f
Cw_mix_in mix_in vss 15f
Cw_mix_qp mix_qp vss 15f
Cw_mix_qn mix_qn vss 15f
.ends iq_mixer
