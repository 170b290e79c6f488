* Pre-PA feedback loop gain, mixer switches held, Tian double injection at the summing node
.include bench/fixture.spice
.include bench/held_chain.spice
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

* bias tree into the pre-PA diode and the PA
Xiref iref iref_source
Xbias_tree vdd 0 iref vdd vdd ib_loi ib_loq ib_pa ib_pre ib_rx bias_tree

* the chain; the probe cuts both feedback resistors of the positive output off the
* inverters, because at low frequency each inverter loads the other as a diode
Xcore vdd vdd vdd 0 ib_pre ib_pa bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn
+ sum_p sum_n feedback_p out_p out_n held_core
Vprobe sum_p feedback_p dc 0 ac {vac}
Iprobe 0 sum_p dc 0 ac {iac}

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
