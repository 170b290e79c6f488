* Pseudo-differential cascode PA driver
.subckt pa_driver vdd vss en ib in_p in_n out_p out_n pk_p pk_n

* bias diode, 1:50 of the 200 uA from the bias tree
XD ib ib vss vss sg13_lv_nmos w=4u l=0.13u
XS ib en_b vss vss sg13_lv_nmos w=2u l=0.13u

* local enable inverter
XIn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XIp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* positive side
* 3.75 pF coupling, over 10x the gate; the 200 uA bias charges both in about 30 ns
XCp in_p gate_p cap_cmim w=50u l=50u
XRp ib gate_p vss rppd w=0.5u l=4.8u b=0
* 200 um at 10 mA, about 50 uA/um
* At 85 C and 1.08 V a 150 um device needed 0.76 V of gate for its 10 mA and
* lost its gm to the high overdrive. The cascode is twice as wide, so its lower
* Vgs leaves the bottom device saturated at slow and cold.
XM1p mid_p gate_p vss vss sg13_lv_nmos w=200u l=0.13u ng=20
XM2p out_p en mid_p vss sg13_lv_nmos w=400u l=0.13u ng=40
XLp out_p pk_p vss rppd w=10u l=1.4u b=0

* negative side
XCn in_n gate_n cap_cmim w=50u l=50u
XRn ib gate_n vss rppd w=0.5u l=4.8u b=0
XM1n mid_n gate_n vss vss sg13_lv_nmos w=200u l=0.13u ng=20
XM2n out_n en mid_n vss sg13_lv_nmos w=400u l=0.13u ng=40
XLn out_n pk_n vss rppd w=10u l=1.4u b=0

* cascode gate decoupling
XCc en vss cap_cmim w=20u l=20u
.ends pa_driver
