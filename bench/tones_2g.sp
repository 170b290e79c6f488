* Wanted sideband, image and LO feedthrough at 2 GHz LO, 200 MHz baseband, small signal
.include bench/fixture.spice
.include netlist/iq_upconverter.spice
.option num_threads=1 method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Xbb bb_ip bb_in bb_qp bb_qn baseband_source amp=0.01 fbb=200e6
Xlo lo_ip lo_in lo_qp lo_qn lo_source flo=2e9
Xiref iref iref_source
Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref vdd vdd vdd out_p out_n iq_upconverter
Xload out_p out_n output_load

* three baseband periods, the last two measured
.tran 2p 16n 0 5p

.control
run
let out = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata tones_2g.txt out
.endc
.end
