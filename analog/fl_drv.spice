.subckt fl_drv clk outp outn fl vdd vss

* fl = nor(clk, nd), nd = nor(outp, outn): fl rises once the latch has decided (dr-17)

* decided: nd falls as outp or outn rises
* hv nmos: needs a full output, not a partial rise; off under full vdd in standby
xpd1 nd1 outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xpd2 nd outn nd1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xnd1 nd outp vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xnd2 nd outn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* nor of clk and nd onto 66 flush gates
* fast pull-down on clk rise; lv pmos stacked, off in standby
xpf1 s1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xpf2 fl nd s1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xnf1 fl clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
xnf2 fl nd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
