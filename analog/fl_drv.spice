.subckt fl_drv clk outp outn fl vdd vss

* fl = nor(clk, x), x = nor(outp, outn, fl): set once the latch has decided (dr-17), then held by its own
* feedback through the latch's reset in the low phase (dr-30), cleared by clk's rise. a latch that never
* decides leaves fl low until the next read

* decided: x falls as outp or outn rises, and fl keeps it low once the outputs reset
* hv nmos: needs a full output, not a partial rise; off under full vdd in standby
xpd1 x1 outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xpd2 x2 outn x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xpd3 x fl x2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xnd1 x outp vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xnd2 x outn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xnd3 x fl vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* nor of clk and x onto 66 flush gates
* fast pull-down on clk rise; lv pmos stacked, off in standby
xpf1 s1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xpf2 fl x s1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xnf1 fl clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
xnf2 fl x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
