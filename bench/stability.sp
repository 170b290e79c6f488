* Pre-PA feedback loop gain, mixer switches held, Tian double injection at the summing node
.include bench/fixture.spice
.include netlist/iq_upconverter.spice
.option num_threads=1

.param vac=1 iac=0
Vdd vdd 0 {vdd}

* baseband at its common mode, I+ and Q+ switches held on
Xbb bb_ip bb_in bb_qp bb_qn baseband_source amp=0 fbb=200e6
Vlo_on lo_on 0 {vdd}
Vlo_off lo_off 0 {vdd-0.8}
Rlo_ip lo_on lo_ip 130
Rlo_in lo_off lo_in 130
Rlo_qp lo_on lo_qp 130
Rlo_qn lo_off lo_qn 130
XmixI bb_ip bb_in lo_ip lo_in mix_ip mix_in 0 mixer_quad
XmixQ bb_qp bb_qn lo_qp lo_qn mix_qp mix_qn 0 mixer_quad
XLmix_ip mix_ip pre_ip 0 inductor l_nh={l_mix}
XLmix_in mix_in pre_in 0 inductor l_nh={l_mix}
XLmix_qp mix_qp pre_qp 0 inductor l_nh={l_mix}
XLmix_qn mix_qn pre_qn 0 inductor l_nh={l_mix}

* bias tree into the pre-PA diode and the PA
Xiref iref iref_source
Xbias_tree vdd 0 iref vdd ib_loi ib_loq ib_pa ib_pre bias_tree
Xbias vdd 0 vdd enb ib_pre prepa_bias

* pre-PA as in the core; the probe cuts both feedback resistors of the positive output
* off the inverters, because at low frequency each inverter loads the other as a diode
XNip pre_ip gate_ip gatep_ip feedback_p ib_pre 0 feedback_network
XNqn pre_qn gate_qn gatep_qn feedback_p ib_pre 0 feedback_network
XNin pre_in gate_in gatep_in sum_n ib_pre 0 feedback_network
XNqp pre_qp gate_qp gatep_qp sum_n ib_pre 0 feedback_network
Vprobe sum_p feedback_p dc 0 ac {vac}
Iprobe 0 sum_p dc 0 ac {iac}
XAip gate_ip gatep_ip sum_p vdd 0 vdd enb inverter_core
XAqn gate_qn gatep_qn sum_p vdd 0 vdd enb inverter_core
XAin gate_in gatep_in sum_n vdd 0 vdd enb inverter_core
XAqp gate_qp gatep_qp sum_n vdd 0 vdd enb inverter_core

* PA load behind its series inductors
XLpa_p sum_p pa_ip 0 inductor l_nh={l_pa_in}
XLpa_n sum_n pa_in 0 inductor l_nh={l_pa_in}
Xpa vdd 0 vdd ib_pa pa_ip pa_in out_p out_n pk_p pk_n pa_driver
XLpk_p pk_p vdd 0 inductor l_nh={l_pa_peak}
XLpk_n pk_n vdd 0 inductor l_nh={l_pa_peak}
Xload out_p out_n output_load

.control
ac dec 20 1e4 2e10
let av = v(sum_p)
let ai = i(Vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e4 2e10
let loop = -1/(1 - 1/(2*(ac1.ai*v(sum_p) - ac1.av*i(Vprobe)) + ac1.av + i(Vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossing_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg at=crossing_hz
let phase_margin_deg = 180 + phase_deg
print phase_margin_deg
.endc
.end
