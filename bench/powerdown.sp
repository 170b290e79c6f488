* Supply current with enable low, clk, LO and baseband running
.include bench/fixture.spice
.include build/rtl/wake_sequencer_cells.spice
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

* The synthesized sequencer (make sequencer-cells) runs as the kit's cells on vdd, so its
* leakage and any clock power count. buf_4 drives each analog enable, as in the chain.
Xseq clk rst_n enable bias_drive lo_drive pa_drive ready_drive vdd 0 wake_sequencer
Xbias_buffer bias_en bias_drive vdd 0 sg13g2_buf_4
Xlo_buffer lo_en lo_drive vdd 0 sg13g2_buf_4
Xpa_buffer pa_en pa_drive vdd 0 sg13g2_buf_4
Xready_buffer ready ready_drive vdd 0 sg13g2_buf_4

Xdut vdd 0 bb_ip bb_in bb_qp bb_qn lo_ip lo_in lo_qp lo_qn iref bias_en lo_en pa_en out_p out_n iq_upconverter
Xload out_p out_n output_load

.tran 5p 100n 0 20p

* two whole clk periods after reset
.control
run
meas tran idle_current avg i(Vdd) from=60n to=100n
let idd_ua = -idle_current * 1e6
print idd_ua
.endc
.end
