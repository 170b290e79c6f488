* Chain with its switches held: mixer, pre-PA and PA driver figures from .op and .ac
.include bench/fixture.spice
.include bench/held_chain.spice
.include netlist/iq_upconverter.spice
.option num_threads=1

Vdd vdd 0 {vdd}
Xbb bb_ip bb_in bb_qp bb_qn ac_baseband_source

* the pre-PA and the PA driver's peaking on supplies of their own, so that their
* currents are read alone
Vdd_pre vdd_pre 0 {vdd}
Vdd_pa vdd_pa 0 {vdd}
Xchain vdd vdd_pre vdd_pa 0 bb_ip bb_in bb_qp bb_qn sum_p sum_n sum_p out_p out_n held_chain

* The PA bottom devices' Vdsat is read on a replica of one finger of XM1p and XM1n (w/ng and l), each
* held at its side's gate and drain voltages, because the PA's extraction has no XM1p or XM1n to probe.
Ereplica_gate_p replica_gate_p 0 xchain.xcore.xpa.gate_p 0 1
Ereplica_drain_p replica_drain_p 0 xchain.xcore.xpa.mid_p 0 1
Xreplica_p replica_drain_p replica_gate_p 0 0 sg13_lv_nmos w=10u l=0.13u
Ereplica_gate_n replica_gate_n 0 xchain.xcore.xpa.gate_n 0 1
Ereplica_drain_n replica_drain_n 0 xchain.xcore.xpa.mid_n 0 1
Xreplica_n replica_drain_n replica_gate_n 0 0 sg13_lv_nmos w=10u l=0.13u

.control
op

* mixer switch held on and off
let gate_on_v = v(xchain.loi_p)
let gate_off_v = v(xchain.loi_n)
let ron_ohm = 1/@n.xchain.xcore.xmixi.xs1.nsg13_lv_nmos[gds]
let roff_kohm = 1e-3/@n.xchain.xcore.xmixi.xs3.nsg13_lv_nmos[gds]

* pre-PA, per inverter less the diode's share, and its output level
let i_inverter_ma = (-i(Vdd_pre) - @n.xchain.xcore.xpre_bias.xd.nsg13_lv_pmos[ids]) / 4 * 1e3
let sum_level_v = v(sum_p)

* PA bottom device, Vds less Vdsat on the worse side
let i_pa_ma = -i(Vdd_pa) * 1e3
let headroom_p_v = v(xchain.xcore.xpa.mid_p) - @n.xreplica_p.nsg13_lv_nmos[vdss]
let headroom_n_v = v(xchain.xcore.xpa.mid_n) - @n.xreplica_n.nsg13_lv_nmos[vdss]
let pa_headroom_mv = headroom_p_v * 1e3
if headroom_n_v < headroom_p_v
  let pa_headroom_mv = headroom_n_v * 1e3
end
print gate_on_v gate_off_v ron_ohm roff_kohm i_inverter_ma sum_level_v i_pa_ma pa_headroom_mv

* source to pre-PA input, inverter gates to summing node, PA gates to load
ac dec 50 1e7 1e10
let path = db(v(xchain.xcore.pre_ip) - v(xchain.xcore.pre_in))
let pre_gain = db((v(sum_p) - v(sum_n)) / (v(xchain.xcore.gate_ip) - v(xchain.xcore.gate_in)))
let pa_gain = db((v(out_p) - v(out_n)) / (v(xchain.xcore.pa_ip) - v(xchain.xcore.pa_in)))
meas ac mixer_path_2g_db find path at=2.2e9
meas ac pre_gain_100m_db find pre_gain at=1e8
meas ac pre_gain_2g_db find pre_gain at=2e9
meas ac pre_gain_5g_db find pre_gain at=5e9
meas ac pa_gain_2g_db find pa_gain at=2e9
.endc
.end
