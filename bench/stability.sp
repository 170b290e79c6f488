* Pre-PA feedback loop gain, mixer switches held, Tian double injection at the summing node
.include bench/fixture.spice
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
Xmix 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn mix_ip mix_in mix_qp mix_qn iq_mixer
XLmix_ip mix_ip pre_ip 0 inductor l_nh=2
XLmix_in mix_in pre_in 0 inductor l_nh=2
XLmix_qp mix_qp pre_qp 0 inductor l_nh=2
XLmix_qn mix_qn pre_qn 0 inductor l_nh=2

* pre-PA as in its cell; the probe cuts both feedback networks of the positive output
* off the inverters, because at low frequency each inverter loads the other as a diode
XNip pre_ip gate_ip feedback_p 0 feedback_network
XNqn pre_qn gate_qn feedback_p 0 feedback_network
XNin pre_in gate_in sum_n 0 feedback_network
XNqp pre_qp gate_qp sum_n 0 feedback_network
Vprobe sum_p feedback_p dc 0 ac {vac}
Iprobe 0 sum_p dc 0 ac {iac}
XAip gate_ip sum_p vdd 0 vdd inverter_core
XAqn gate_qn sum_p vdd 0 vdd inverter_core
XAin gate_in sum_n vdd 0 vdd inverter_core
XAqp gate_qp sum_n vdd 0 vdd inverter_core
Cw_gate_ip gate_ip 0 10f
Cw_gate_qn gate_qn 0 10f
Cw_gate_in gate_in 0 10f
Cw_gate_qp gate_qp 0 10f
Cw_out_p sum_p 0 30f
Cw_out_n sum_n 0 30f

* PA load behind its series inductors
XLpa_p sum_p pa_ip 0 inductor l_nh=3
XLpa_n sum_n pa_in 0 inductor l_nh=3
Ipa vdd ib 200u
Xpa vdd 0 vdd ib pa_ip pa_in out_p out_n pk_p pk_n pa_driver
XLpk_p pk_p vdd 0 inductor l_nh=0.5
XLpk_n pk_n vdd 0 inductor l_nh=0.5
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
