* Self-biased inverter pre-PA, I and Q summed at the outputs
.subckt pre_pa vdd vss en in_ip in_in in_qp in_qn out_p out_n

* coupling and self-bias feedback
XNip in_ip gate_ip out_p vss feedback_network
XNqn in_qn gate_qn out_p vss feedback_network
XNin in_in gate_in out_n vss feedback_network
XNqp in_qp gate_qp out_n vss feedback_network

* Q inverters drive the opposite output, so the upper sideband adds
XAip gate_ip out_p vdd vss en inverter_core
XAqn gate_qn out_p vdd vss en inverter_core
XAin gate_in out_n vdd vss en inverter_core
XAqp gate_qp out_n vdd vss en inverter_core

* estimated wire loads, removed once drawn
Cw_gate_ip gate_ip vss 10f
Cw_gate_qn gate_qn vss 10f
Cw_gate_in gate_in vss 10f
Cw_gate_qp gate_qp vss 10f
Cw_out_p out_p vss 30f
Cw_out_n out_n vss 30f
.ends pre_pa

.subckt feedback_network in gate out vss
* about 8x the inverter input with Miller
XC in gate cap_cmim w=70u l=70u
* 1 kohm: low enough to flatten 0.1 to 5 GHz, the trip point still sets the bias
XR gate out vss rppd w=0.5u l=1.9u b=0
.ends feedback_network

.subckt inverter_core gate out vdd vss en
* Vtn + |Vtp| is 0.85 V at slow and -40 C with these lengths (0.89 V with both at 0.2 um).
* The NMOS takes the longer channel, where its threshold falls most, and the wider
* PMOS the shorter one, where its capacitance costs most.
XN out gate src vss sg13_lv_nmos w=80u l=0.3u ng=8
XP out gate vdd vdd sg13_lv_pmos w=120u l=0.2u ng=12

* footer, 20 ohm at slow where the current is least
XF src en vss vss sg13_lv_nmos w=40u l=0.13u ng=4

* power-down holds gate and output at vdd, so the feedback R carries nothing
XUg gate en vdd vdd sg13_lv_pmos w=1u l=0.13u
XUo out en vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter_core
