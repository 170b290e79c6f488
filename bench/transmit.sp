* Whole transmit chain with its sequencer, 1 GHz LO, 20 MHz baseband, enable at 20 ns
.include bench/fixture.spice
.include bench/wake_sequencer_cosim.spice
.include netlist/iq_upconverter.spice
.option num_threads=1 method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Xbb bb_ip bb_in bb_qp bb_qn baseband_source amp=0.01 fbb=20e6
Xlo lo_ip lo_in lo_qp lo_qn lo_source flo=1e9
Xiref iref iref_source

Xclk clk clock_source
Xrst rst_n reset_source

* enable 1 ns after the rising clk edge at 19 ns
Ven enable_source 0 pulse(0 {vdd} 19.95n 100p 100p 1 2)
Ren enable_source enable 50

Xseq vdd 0 clk rst_n enable bias_en lo_en pa_en ready wake_sequencer_cosim
Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref bias_en lo_en pa_en out_p out_n iq_upconverter
Xload out_p out_n output_load

* ready is read at half the supply
Bhalf half 0 V=v(vdd)/2

.tran 5p 400n 0 10p

.control
run
let out = v(out_p) - v(out_n)
let bias = v(bias_en)
let lo = v(lo_en)
let pa = v(pa_en)
let flag = v(ready)
set wr_singlescale
set wr_vecnames
wrdata transmit.txt out bias lo pa flag
meas tran ready_time when v(ready)=v(half) rise=1
let ready_ns = (ready_time - 20n) * 1e9
print ready_ns
.endc
.end
