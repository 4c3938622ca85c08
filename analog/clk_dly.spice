.subckt clk_dly clk clkd ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 ch16 ch17 ch18 ch19 ch20 ch21 ch22 ch23 ch24 ch25 ch26 ch27 ch28 ch29 ch30 ch31 chr tgb fl vdd vss

* the latch's clock, fired from the lines themselves (dr-21) and reset once fl holds the buses (dr-30):
* clkd = clk or not(idle) or fl, where idle rises only once clk is low, every ch line and chr have fallen
* and the test gates' tgb has risen. the fire waits for the lines, whatever the logic's delay; the reset
* waits for fl at the array's far end, so the input pair's channel drains onto flushed buses, and at
* clk's rise, with the latch already in reset, nothing in it moves. a latch that never decides sets no
* fl and is reset by clk's rise

* tgb, the test gates' pmos control, through an inverter of its own: its tap lets go once tgb is high
xrlp tgbl tgb vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xrln tgbl tgb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* idle: a clock-gated wide nor on the lines, one tap a line at its far end
* pull-up lv 0.15/0.5 against one lv 0.15/0.13 tap: with a line still high idle stays under 50 mv
* (dc, tt ss ff fs sf, 1.08-1.32 v, -25-85 c), far below busy's trip. a falling line lets go near the
* tap's threshold (0.45-0.69 of vdd, dc); idle's charge through the weak pull-up then puts the fire
* 1 to 3 ns after the line's half-supply crossing
xpu idle clk vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
* holds idle low while clk is high: no floating node in standby
xnh idle clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt0 idle ch0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt1 idle ch1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt2 idle ch2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt3 idle ch3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt4 idle ch4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt5 idle ch5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt6 idle ch6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt7 idle ch7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt8 idle ch8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt9 idle ch9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt10 idle ch10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt11 idle ch11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt12 idle ch12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt13 idle ch13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt14 idle ch14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt15 idle ch15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt16 idle ch16 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt17 idle ch17 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt18 idle ch18 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt19 idle ch19 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt20 idle ch20 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt21 idle ch21 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt22 idle ch22 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt23 idle ch23 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt24 idle ch24 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt25 idle ch25 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt26 idle ch26 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt27 idle ch27 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt28 idle ch28 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt29 idle ch29 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt30 idle ch30 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xt31 idle ch31 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtr idle chr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtg idle tgbl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* busy = not idle; hv: its nmos is off under full vdd in standby
xbp busy idle vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xbn busy idle vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* nor of clk, busy and fl, then the output
* clk and busy lv: the fire follows the last line; series pmos 0.6/0.13
xpa s clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xpb sf busy s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xna nb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnb nb busy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* fl's tap at the array's far end, hv as the flush devices: the reset starts only once fl has passed
* their threshold, and the hv pmos is off by then at every supply, so nb does not fight it
xpc nb fl sf vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xnc nb fl vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* output onto the latch's clock: tail 1/0.13, four reset devices 0.15/0.13, about
* 3 ff of wiring; in standby (clk high) its 0.5 um nmos and xpu's 0.15 um are the only lv
* devices off under full vdd: a few na at ff, 85 c
xpo clkd nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xno clkd nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* wire loads
* idle: 110 um metal2 along the lines' far ends at 0.09 ff/um, as fl
xcwi idle vss cap_cmim w=2.5u l=2.5u
* clkd: 30 um metal2 to the core
xcwd clkd vss cap_cmim w=1.15u l=1.15u
* taps: each line's tap is a gate under idle's metal2 at the line's end, the tgb inverter sits
* beside puf_array's test gates, fl's tap at its far end; like tgbl, busy, s, sf and nb, each under 0.5 ff
.ends
