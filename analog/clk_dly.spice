.subckt clk_dly clk clkd vdd vss

* the latch's clock: it resets with clk but fires late, so that it decides on floating
* buses in both modes (dr-13). clkd = clk or clk delayed by six stages: a selected
* cell's ch and the test gates' chr fall through ch_drv's two hv stages, and chrb
* through a third; six hv stages of the same kind, then the gate, follow them over
* process, supply and temperature. the reset stays on clk's rise, while fl still
* holds the buses, as without the delay. the delay is hv: off under full vdd in standby

* delay: six hv inverters as ch_drv's input stage, 0.3/0.45; with four the latch
* fired 0.08 ns after chrb crossed half the supply at fast (flush bench, test mode)
xp1 n1 clk vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xn1 n1 clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xp2 n2 n1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xn2 n2 n1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xp3 n3 n2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xn3 n3 n2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xp4 n4 n3 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xn4 n4 n3 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xp5 n5 n4 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xn5 n5 n4 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xp6 n6 n5 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xn6 n6 n5 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* nor of clk and the delayed clk, then the output, lv: the reset follows clk's rise
* within about 0.15 ns, as fl falls; series pmos 0.6/0.13 each
xpa s clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xpb nb n6 s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xna nb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnb nb n6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* output onto the latch's clock: tail 1/0.13, four reset devices 0.15/0.13, about
* 3 ff of wiring; in standby (clk high) only its 0.5 um nmos is off: a few na at ff, 85 c
xpo clkd nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xno clkd nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* wire load: clkd 30 um metal2 to the core (n1-n6, s, nb: 5 um of metal1 each, under 0.5 ff)
xcwd clkd vss cap_cmim w=1.15u l=1.15u
.ends
