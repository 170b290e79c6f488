* Transmit core, passive IQ mixer and inverter pre-PA with their I and Q routes
.subckt tx_core vdd vss en ib bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn
+ mix_ip mix_in mix_qp mix_qn pre_ip pre_in pre_qp pre_qn sum_p sum_n

* mixer, the Q quad beside the I quad
XmixI bb_ip bb_in lo_ip lo_in mix_ip mix_in vss mixer_quad
XmixQ bb_qp bb_qn lo_qp lo_qn mix_qp mix_qn vss mixer_quad

* pre-PA enable and PMOS gate bias
Xbias vdd vss en enb ib prepa_bias

* coupling and bias of each inverter
XNip pre_ip gate_ip gatep_ip sum_p ib vss feedback_network
XNqn pre_qn gate_qn gatep_qn sum_p ib vss feedback_network
XNin pre_in gate_in gatep_in sum_n ib vss feedback_network
XNqp pre_qp gate_qp gatep_qp sum_n ib vss feedback_network

* Q inverters drive the opposite output, so the upper sideband adds
XAip gate_ip gatep_ip sum_p vdd vss en enb inverter_core
XAqn gate_qn gatep_qn sum_p vdd vss en enb inverter_core
XAin gate_in gatep_in sum_n vdd vss en enb inverter_core
XAqp gate_qp gatep_qp sum_n vdd vss en enb inverter_core
.ends tx_core

.subckt feedback_network in gate gatep out ib vss
* NMOS side, self-biased through the feedback resistor
* 3.75 pF is large against the NMOS input with Miller.
* 2 kohm sets the low-frequency gain near the 2 GHz gain at every corner.
XC in gate cap_cmim w=50u l=50u
XR gate out vss rppd w=0.5u l=3.8u b=0

* PMOS side, biased from the diode
* 3 kohm against 2.4 pF is a 7 ns time constant, and loads the input by under 5 %.
XCp in gatep cap_cmim w=40u l=40u
XRb ib gatep vss rppd w=0.5u l=5.7u b=0
.ends feedback_network

.subckt inverter_core gate gatep out vdd vss en enb
* The gates are split, so the PMOS current comes from the mirror and not from
* Vtn + abs(Vtp), which takes most of 1.08 V at slow and cold.
* Short channels, because the summing node is limited by capacitance at 2 GHz.
XN out gate vss vss sg13_lv_nmos w=50u l=0.2u ng=5
XP out gatep vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8

* power-down grounds the NMOS gate, and the output with it through the resistor
XDg gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XUp gatep en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends inverter_core

.subckt mixer_quad bb_p bb_n lo_p lo_n out_p out_n vss
* 32 um: about 30 ohm on at slow against the 50 ohm source
XS1 bb_p lo_p out_p vss sg13_lv_nmos w=32u l=0.13u ng=8
XS2 bb_n lo_p out_n vss sg13_lv_nmos w=32u l=0.13u ng=8
XS3 bb_p lo_n out_n vss sg13_lv_nmos w=32u l=0.13u ng=8
XS4 bb_n lo_n out_p vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends mixer_quad

.subckt prepa_bias vdd vss en enb ib
* enable
XEn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XEp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* PMOS gate bias, 450 uA from the bias tree
* The diode is 3:20 of an inverter PMOS, so each inverter carries about 3 mA (2.3 to
* 3.5 mA over the corners) whatever the thresholds do at 1.08 V. The capacitor keeps
* the four gate resistors from talking.
XD ib ib vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
XDu ib en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCd ib vdd cap_cmim w=20u l=20u
.ends prepa_bias
