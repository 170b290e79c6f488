* LO buffer, CML pair with rppd loads up to the shunt-peaking pins
.subckt lo_buffer vdd vss en ib inp inn outp outn pkp pkn

* enable
XMinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small en pin load
XMinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; small en pin load
XMbufn enbuf enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; drives both tail switches
XMbufp enbuf enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; drives both tail switches

* input pair
XM1 outp inn tail vss sg13_lv_nmos w=60u l=0.13u ng=12 ; low on-side Vds
XM2 outn inp tail vss sg13_lv_nmos w=60u l=0.13u ng=12 ; low on-side Vds

* loads, about 150 ohm
* The loads sit above the planned 130 ohm because the DC-coupled input
* leaves the off side carrying 10 to 20 % of the tail at fast, and the
* low level must still reach 0.55 V there.
XR1 pkp outp vss rppd w=10u l=5.5u b=0 ; wide for 6 mA
XR2 pkn outn vss rppd w=10u l=5.5u b=0 ; wide for 6 mA

* tail, 17 fingers of 13 um on the 4 um diode, about 6.8 mA
* The tail carries about 68 times the diode's current, not 60, because it has only
* about 0.27 V across it at typical. Wide fingers carry more current per um than
* the narrow diode, so 221 um sets the LO levels that 68 fingers of 4 um gave.
XMt tail tgate tsw vss sg13_lv_nmos w=221u l=0.3u ng=17 ; longer L, less mismatch
XMts tsw enbuf vss vss sg13_lv_nmos w=221u l=0.13u ng=17 ; copy of diode switch
XMd tgate tgate dsw vss sg13_lv_nmos w=4u l=0.3u ng=1 ; one unit, 100 uA
XMds dsw enbuf vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; same drop as tail

* power-down
XMsw tgate enb ib vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; opens the ib path
XMpd tgate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; grounds tail gate
XMpu ib en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; parks ib at vdd
XMpt tail en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; parks tail at vdd
.ends lo_buffer
