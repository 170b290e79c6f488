* Lumped on-chip inductor, Q of 8 at 5 GHz
.subckt inductor a b vss
.param l_nh=1

* series R sets Q = 8 at 5 GHz, lower below
L1 a mid {l_nh*1n}
R1 mid b {2*3.14159265*5e9*l_nh*1n/8}

* 5 fF per nH at each end
Ca a vss {l_nh*5f}
Cb b vss {l_nh*5f}
.ends inductor
