* Chain with its switches held: mixer, pre-PA and PA driver figures from .op and .ac
.include bench/fixture.spice
.include netlist/iq_upconverter.spice
.option num_threads=1

Vdd vdd 0 {vdd}
Xiref iref iref_source
Xbias vdd 0 iref vdd ib_loi ib_loq ib_pa ib_pre bias_tree

* LO held through 50 ohm, so the real buffers turn the I+ and Q+ switches on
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

* baseband, 0.2 V common mode, 50 ohm a side, 1 V differential on I
* bb_qn is in phase with bb_ip because the Q inverters drive the opposite output,
* so both reach sum_p in phase, as the upper sideband does.
Vbb_ip source_ip 0 dc 0.2 ac 0.5
Vbb_in source_in 0 dc 0.2 ac 0.5 180
Vbb_qp source_qp 0 dc 0.2 ac 0.5 180
Vbb_qn source_qn 0 dc 0.2 ac 0.5
Rbb_ip source_ip bb_ip 50
Rbb_in source_in bb_in 50
Rbb_qp source_qp bb_qp 50
Rbb_qn source_qn bb_qn 50

* mixer
XmixI bb_ip bb_in loi_p loi_n mix_ip mix_in 0 mixer_quad
XmixQ bb_qp bb_qn loq_p loq_n mix_qp mix_qn 0 mixer_quad
XLmix_ip mix_ip pre_ip 0 inductor l_nh={l_mix}
XLmix_in mix_in pre_in 0 inductor l_nh={l_mix}
XLmix_qp mix_qp pre_qp 0 inductor l_nh={l_mix}
XLmix_qn mix_qn pre_qn 0 inductor l_nh={l_mix}

* pre-PA on a supply of its own, so that its current is read alone
Vdd_pre vdd_pre 0 {vdd}
Xpre_bias vdd_pre 0 vdd enb ib_pre prepa_bias
XNip pre_ip gate_ip gatep_ip sum_p ib_pre 0 feedback_network
XNqn pre_qn gate_qn gatep_qn sum_p ib_pre 0 feedback_network
XNin pre_in gate_in gatep_in sum_n ib_pre 0 feedback_network
XNqp pre_qp gate_qp gatep_qp sum_n ib_pre 0 feedback_network
XAip gate_ip gatep_ip sum_p vdd_pre 0 vdd enb inverter_core
XAqn gate_qn gatep_qn sum_p vdd_pre 0 vdd enb inverter_core
XAin gate_in gatep_in sum_n vdd_pre 0 vdd enb inverter_core
XAqp gate_qp gatep_qp sum_n vdd_pre 0 vdd enb inverter_core

* PA driver on a supply of its own, through its shunt peaking, into the load
XLpa_p sum_p pa_ip 0 inductor l_nh={l_pa_in}
XLpa_n sum_n pa_in 0 inductor l_nh={l_pa_in}
Vdd_pa vdd_pa 0 {vdd}
XLpk_p pk_pa_p vdd_pa 0 inductor l_nh={l_pa_peak}
XLpk_n pk_pa_n vdd_pa 0 inductor l_nh={l_pa_peak}
Xpa vdd 0 vdd ib_pa pa_ip pa_in out_p out_n pk_pa_p pk_pa_n pa_driver
Xload out_p out_n output_load

.control
op

* mixer switch held on and off
let gate_on_v = v(loi_p)
let gate_off_v = v(loi_n)
let ron_ohm = 1/@n.xmixi.xs1.nsg13_lv_nmos[gds]
let roff_kohm = 1e-3/@n.xmixi.xs3.nsg13_lv_nmos[gds]

* pre-PA, per inverter less the diode's share, and its output level
let i_inverter_ma = (-i(Vdd_pre) - @n.xpre_bias.xd.nsg13_lv_pmos[ids]) / 4 * 1e3
let sum_level_v = v(sum_p)

* PA bottom device, Vds less Vdsat on the worse side
let i_pa_ma = -i(Vdd_pa) * 1e3
let headroom_p_v = v(xpa.mid_p) - @n.xpa.xm1p.nsg13_lv_nmos[vdss]
let headroom_n_v = v(xpa.mid_n) - @n.xpa.xm1n.nsg13_lv_nmos[vdss]
let pa_headroom_mv = headroom_p_v * 1e3
if headroom_n_v < headroom_p_v
  let pa_headroom_mv = headroom_n_v * 1e3
end
print gate_on_v gate_off_v ron_ohm roff_kohm i_inverter_ma sum_level_v i_pa_ma pa_headroom_mv

* source to pre-PA input, inverter gates to summing node, PA gates to load
ac dec 50 1e7 1e10
let path = db(v(pre_ip) - v(pre_in))
let pre_gain = db((v(sum_p) - v(sum_n)) / (v(gate_ip) - v(gate_in)))
let pa_gain = db((v(out_p) - v(out_n)) / (v(pa_ip) - v(pa_in)))
meas ac mixer_path_2g_db find path at=2.2e9
meas ac pre_gain_100m_db find pre_gain at=1e8
meas ac pre_gain_2g_db find pre_gain at=2e9
meas ac pre_gain_5g_db find pre_gain at=5e9
meas ac pa_gain_2g_db find pa_gain at=2e9
.endc
.end
