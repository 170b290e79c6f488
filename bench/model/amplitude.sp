* Whole chain with its LO held, a tone at the 2 GHz sideband stepped in amplitude
.include bench/fixture.spice
.include netlist/iq_upconverter.spice
.option num_threads=1 method=gear reltol=1e-4
.param amp=0.01 frf=2.2e9

Vdd vdd 0 {vdd}
Xiref iref iref_source

* LO held through 50 ohm, so the I+ and Q+ switches conduct
Vlo_high lo_high 0 {vdd}
Vlo_low lo_low 0 {vdd-0.4}
Rlo_ip lo_high lo_ip 50
Rlo_in lo_low lo_in 50
Rlo_qp lo_high lo_qp 50
Rlo_qn lo_low lo_qn 50

* amp differential on each channel, Q inverted as the pre-PA sums it
Vbb_ip source_ip 0 sin(0.2 {amp/2} {frf})
Vbb_in source_in 0 sin(0.2 {-amp/2} {frf})
Vbb_qp source_qp 0 sin(0.2 {-amp/2} {frf})
Vbb_qn source_qn 0 sin(0.2 {amp/2} {frf})
Rbb_ip source_ip bb_ip 50
Rbb_in source_in bb_in 50
Rbb_qp source_qp bb_qp 50
Rbb_qn source_qn bb_qn 50

Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref vdd vdd vdd out_p out_n iq_upconverter
Xload out_p out_n output_load
.save v(out_p) v(out_n)

* The PA gate bias recovers from rectification in about 20 ns, so each step runs 30 ns.
.control
set wr_singlescale
set wr_vecnames
foreach level 0.002 0.02 0.05 0.08 0.1 0.12 0.15 0.2
  alterparam amp=$level
  reset
  tran 2p 30n 0 10p
  let out = v(out_p) - v(out_n)
  wrdata amplitude_{$level}.txt out
end
.endc
.end
