* Supply current with enable low, clk, LO and baseband running
.include bench/fixture.spice
.include bench/wake_sequencer_cosim.spice
.include netlist/iq_upconverter.spice
.option num_threads=1 method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Xbb bb_ip bb_in bb_qp bb_qn baseband_source amp=0.01 fbb=20e6
Xlo lo_ip lo_in lo_qp lo_qn lo_source flo=1e9
Xiref iref iref_source

* clk running, enable held low
Xclk clk clock_source
Xrst rst_n reset_source
Ren 0 enable 50

* The sequencer stands in as d_cosim with kit buffers at its pins, on a supply of its own,
* so the figure covers the analog blocks only.
Vdd_sequencer vdd_sequencer 0 {vdd}
Xseq vdd_sequencer 0 clk rst_n enable bias_en lo_en pa_en ready wake_sequencer_cosim
Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref bias_en lo_en pa_en out_p out_n iq_upconverter
Xload out_p out_n output_load

.tran 5p 100n 0 20p

.control
run
meas tran idle_current avg i(Vdd) from=60n to=100n
let idd_ua = -idle_current * 1e6
print idd_ua
.endc
.end
