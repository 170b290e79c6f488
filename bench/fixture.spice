* Bench sources and loads shared by the upconverter testbenches

* quadrature baseband, 0.2 V common mode, 50 ohm a side
* amp is the differential amplitude of one channel, I = cos and Q = sin
.subckt baseband_source bb_ip bb_in bb_qp bb_qn amp=0.01 fbb=200e6
Vip sip 0 sin(0.2 {amp/2} {fbb} 0 0 90)
Vin sin 0 sin(0.2 {-amp/2} {fbb} 0 0 90)
Vqp sqp 0 sin(0.2 {amp/2} {fbb} 0 0 0)
Vqn sqn 0 sin(0.2 {-amp/2} {fbb} 0 0 0)
Rip sip bb_ip 50
Rin sin bb_in 50
Rqp sqp bb_qp 50
Rqn sqn bb_qn 50
.ends baseband_source

* quadrature LO at CML levels, 30 ps edges, 50 ohm a side, Q lags I by 90 degrees
.subckt lo_source lo_ip lo_in lo_qp lo_qn flo=2e9
Vip sip 0 pulse({vdd-0.4} {vdd} 0 30p 30p {0.5/flo-30p} {1/flo})
Vin sin 0 pulse({vdd} {vdd-0.4} 0 30p 30p {0.5/flo-30p} {1/flo})
Vqp sqp 0 pulse({vdd-0.4} {vdd} {0.25/flo} 30p 30p {0.5/flo-30p} {1/flo})
Vqn sqn 0 pulse({vdd} {vdd-0.4} {0.25/flo} 30p 30p {0.5/flo-30p} {1/flo})
Rip sip lo_ip 50
Rin sin lo_in 50
Rqp sqp lo_qp 50
Rqn sqn lo_qn 50
.ends lo_source

* 50 uA reference sunk by the IP, from a bench supply of its own
* The source folds back as its 1.5 V compliance runs out, so an opened pin stays finite.
.subckt iref_source iref
Vsupply supply 0 1.5
Bref supply iref I=50u*(1-exp(-max(v(supply,iref),0)/0.05))
.ends iref_source

* pads and the 100 ohm differential load
.subckt output_load out_p out_n
Cp out_p 0 50f
Cn out_n 0 50f
Rload out_p out_n 100
.ends output_load

* 50 MHz clock through 50 ohm, rising edges at 19, 39, 59 ns and on
.subckt clock_source clk
Vclk source 0 pulse(0 {vdd} 18.95n 100p 100p 9.9n 20n)
Rclk source clk 50
.ends clock_source

* power-on reset, low from 1 to 5 ns, so the flops see an edge
.subckt reset_source rst_n
Vrst source 0 pulse({vdd} 0 1n 100p 100p 4n 1)
Rrst source rst_n 50
.ends reset_source

* receive input, 100 ohm differential source with no DC
* amp is the differential open-circuit amplitude
.subckt receive_source rf_p rf_n amp=0.01 frf=2.2e9
Vp sp 0 sin(0 {amp/2} {frf})
Vn sn 0 sin(0 {-amp/2} {frf})
Rp sp rf_p 50
Rn sn rf_n 50
.ends receive_source

* receive baseband load, 1 pF a pin and 20 kohm across each pair
.subckt baseband_load rx_ip rx_in rx_qp rx_qn
Cip rx_ip 0 1p
Cin rx_in 0 1p
Cqp rx_qp 0 1p
Cqn rx_qn 0 1p
Ri rx_ip rx_in 20k
Rq rx_qp rx_qn 20k
.ends baseband_load
