* Wake-up sequencer RTL in d_cosim, with kit buffer cells at its pins

.subckt wake_sequencer_cosim vdd vss clk rst_n enable rx_only bias_en lo_en tx_en pa_en ready

* Input pins
* The clock buffer switches with clk while the sequencer idles, so this subcircuit draws
* 0.44 uA at typical and 0.64 uA at fast when idle, nearly all of it in that buffer.
* Power-down current must come from the synthesized cells instead.
xclk_buffer clk_buffered clk vdd vss sg13g2_buf_1
xreset_buffer reset_buffered rst_n vdd vss sg13g2_buf_1
xenable_buffer enable_buffered enable vdd vss sg13g2_buf_1
xmode_buffer mode_buffered rx_only vdd vss sg13g2_buf_1
ainputs [%vd clk_buffered vss %vd reset_buffered vss %vd enable_buffered vss
+ %vd mode_buffered vss] [clk_digital reset_digital enable_digital mode_digital] pin_reader

* Sequencer
asequencer [clk_digital reset_digital enable_digital mode_digital]
+ [bias_digital lo_digital tx_digital pa_digital ready_digital] sequencer_rtl

* Output pins
aoutputs [bias_digital lo_digital tx_digital pa_digital ready_digital]
+ [%vd bias_drive vss %vd lo_drive vss %vd tx_drive vss %vd pa_drive vss %vd ready_drive vss]
+ pin_driver

* buf_4 drives the switch gates of an enable with edges of about 0.65 ns into 300 fF
* at the slow corner, where buf_1 takes 2.5 ns.
xbias_buffer bias_en bias_drive vdd vss sg13g2_buf_4
xlo_buffer lo_en lo_drive vdd vss sg13g2_buf_4
xtx_buffer tx_en tx_drive vdd vss sg13g2_buf_4
xpa_buffer pa_en pa_drive vdd vss sg13g2_buf_4
xready_buffer ready ready_drive vdd vss sg13g2_buf_4

* Bridges
* XSPICE bridges and d_cosim default to 1 ns delays and edges, so every one is set here.
* The thresholds sit together at vdd/2, so a slow edge never reads as x.
.model pin_reader adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pin_driver dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* The sign-off tool replaces $ROOT with the project's root. ngspice lowers the case of
* this path, so a plain run needs a link named $root to the project's root in its folder.
.model sequencer_rtl d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

.ends wake_sequencer_cosim
