* Output 1 dB compression at 2 GHz LO, baseband amplitude stepped
.include bench/fixture.spice
.include netlist/iq_upconverter.spice
.option num_threads=1 method=gear reltol=1e-4

.param amp=0.01
Vdd vdd 0 {vdd}
Xbb bb_ip bb_in bb_qp bb_qn baseband_source amp={amp} fbb=200e6
Xlo lo_ip lo_in lo_qp lo_qn lo_source flo=2e9
Xiref iref iref_source
Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref vdd vdd vdd out_p out_n iq_upconverter
Xload out_p out_n output_load

* PA bottom device, for headroom at the 1 dB point
.save v(out_p) v(out_n) v(xdut.xpa.mid_p) @n.xdut.xpa.xm1p.nsg13_lv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
foreach level 0.01 0.02 0.05 0.1 0.15 0.2 0.3 0.4 0.6
  alterparam amp=$level
  reset
  tran 2p 16n 0 5p
  let out = v(out_p) - v(out_n)
  let vds = v(xdut.xpa.mid_p)
  let vdsat = @n.xdut.xpa.xm1p.nsg13_lv_nmos[vdss]
  wrdata compression_{$level}.txt out vds vdsat
end
.endc
.end
