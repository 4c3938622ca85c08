.subckt sa_latch inp inn clk outp outn p q vdd vss
* tail, off while clk is high
XMT tail clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* input pair
* 3.6 um2 each: 1.6 mV sigma for the pair. w/l 6.4, four times that of 2.4/1.5,
* so that p and q charge in time at the top of the input range (dr-22: fs and ff
* at 85 c, 1.32 v, inputs at 0.65-0.8 v). the trim step is i/gm times the dac unit
* over the node's capacitance, mostly its wiring in the drawn core (about 20 fF)
XM1 p inp tail vdd sg13_lv_pmos w=4.8u l=0.75u ng=1 m=1
XM2 q inn tail vdd sg13_lv_pmos w=4.8u l=0.75u ng=1 m=1
* pmos cross pair on p, q
* at 0.6/0.13 this pair set half the raw offset variance
XM3 dn dp p vdd sg13_lv_pmos w=3u l=0.6u ng=1 m=1
XM4 dp dn q vdd sg13_lv_pmos w=3u l=0.6u ng=1 m=1
* nmos cross pair
XM5 dn dp vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XM6 dp dn vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
* resets
XM7 dp clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM8 dn clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM9 p clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM10 q clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* output buffers: the sr latch loads its inputs by its own state, which moved
* the threshold by several mV from one answer to the next; two stages hide it
XB1 dpb dp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XB2 dpb dp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XB3 outp dpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XB4 outp dpb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XB5 dnb dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XB6 dnb dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XB7 outn dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XB8 outn dnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends sa_latch
