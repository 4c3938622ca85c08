.subckt puf_array ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 ch16 ch17 ch18 ch19 ch20 ch21 ch22 ch23 ch24 ch25 ch26 ch27 ch28 ch29 ch30 ch31 chr tg tgb fl test v1 v2 vdd vss

* cell pairs, a on v1, b on v2
xa0 ch0 v1 fl vss puf_cell
xb0 ch0 v2 fl vss puf_cell
xa1 ch1 v1 fl vss puf_cell
xb1 ch1 v2 fl vss puf_cell
xa2 ch2 v1 fl vss puf_cell
xb2 ch2 v2 fl vss puf_cell
xa3 ch3 v1 fl vss puf_cell
xb3 ch3 v2 fl vss puf_cell
xa4 ch4 v1 fl vss puf_cell
xb4 ch4 v2 fl vss puf_cell
xa5 ch5 v1 fl vss puf_cell
xb5 ch5 v2 fl vss puf_cell
xa6 ch6 v1 fl vss puf_cell
xb6 ch6 v2 fl vss puf_cell
xa7 ch7 v1 fl vss puf_cell
xb7 ch7 v2 fl vss puf_cell
xa8 ch8 v1 fl vss puf_cell
xb8 ch8 v2 fl vss puf_cell
xa9 ch9 v1 fl vss puf_cell
xb9 ch9 v2 fl vss puf_cell
xa10 ch10 v1 fl vss puf_cell
xb10 ch10 v2 fl vss puf_cell
xa11 ch11 v1 fl vss puf_cell
xb11 ch11 v2 fl vss puf_cell
xa12 ch12 v1 fl vss puf_cell
xb12 ch12 v2 fl vss puf_cell
xa13 ch13 v1 fl vss puf_cell
xb13 ch13 v2 fl vss puf_cell
xa14 ch14 v1 fl vss puf_cell
xb14 ch14 v2 fl vss puf_cell
xa15 ch15 v1 fl vss puf_cell
xb15 ch15 v2 fl vss puf_cell
xa16 ch16 v1 fl vss puf_cell
xb16 ch16 v2 fl vss puf_cell
xa17 ch17 v1 fl vss puf_cell
xb17 ch17 v2 fl vss puf_cell
xa18 ch18 v1 fl vss puf_cell
xb18 ch18 v2 fl vss puf_cell
xa19 ch19 v1 fl vss puf_cell
xb19 ch19 v2 fl vss puf_cell
xa20 ch20 v1 fl vss puf_cell
xb20 ch20 v2 fl vss puf_cell
xa21 ch21 v1 fl vss puf_cell
xb21 ch21 v2 fl vss puf_cell
xa22 ch22 v1 fl vss puf_cell
xb22 ch22 v2 fl vss puf_cell
xa23 ch23 v1 fl vss puf_cell
xb23 ch23 v2 fl vss puf_cell
xa24 ch24 v1 fl vss puf_cell
xb24 ch24 v2 fl vss puf_cell
xa25 ch25 v1 fl vss puf_cell
xb25 ch25 v2 fl vss puf_cell
xa26 ch26 v1 fl vss puf_cell
xb26 ch26 v2 fl vss puf_cell
xa27 ch27 v1 fl vss puf_cell
xb27 ch27 v2 fl vss puf_cell
xa28 ch28 v1 fl vss puf_cell
xb28 ch28 v2 fl vss puf_cell
xa29 ch29 v1 fl vss puf_cell
xb29 ch29 v2 fl vss puf_cell
xa30 ch30 v1 fl vss puf_cell
xb30 ch30 v2 fl vss puf_cell
xa31 ch31 v1 fl vss puf_cell
xb31 ch31 v2 fl vss puf_cell

* replica stack, one read's current a bus
xr1 chr vrep fl vss puf_cell
xr2 chr vrep fl vss puf_cell

* test switches: cmos gates, conduct at 0.13-0.8 v at every corner (dr-13)
* lv 0.3/0.13: <= 36 kohm where the level sits; minimum l leaks least (halo)
* gated by tg (chr's driver input, test & clk), not test: they turn off at the
* sampling edge, so the buses float through the decision as in a read and the
* trim sees the latch's kickback on them (tied together, the kick's mismatch never
* reached the trim). tg leads chr by ch_drv's two stages: the gates are off while
* the replica still holds vrep. gated by chr itself, they turned off as vrep fell,
* each bus following it through its own mismatched resistance, and the path moved
* v1 - v2 by 1.4 mV before the latch fired (tt die 1), a code of the search
xs1n v1 tg vrep vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs1p v1 tgb vrep vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs2n v2 tg vrep vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs2p v2 tgb vrep vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* complements of test and tg; hv: off under full vdd in standby
xtp testb test vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xtn testb test vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xcp tgb tg vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xcn tgb tg vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* vrep held at ground while reading: kicked below it, the off gates leak 1-3 nA
* a bus at ff/85 c; at 0, 0.38 nA. hv: no leakage in test mode
xcl vrep testb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* wire loads
* v1, v2: 100 um metal2 past 32 cells at 0.075 fF/um
xcw1 v1 vss cap_cmim w=2.2u l=2.2u
xcw2 v2 vss cap_cmim w=2.2u l=2.2u
* vrep: 25 um metal2
xcwr vrep vss cap_cmim w=1.15u l=1.15u
* fl: 110 um metal2 along the column at 0.09 fF/um
xcwf fl vss cap_cmim w=2.5u l=2.5u
* ch lines: 25 um metal3 each
xcwc0 ch0 vss cap_cmim w=1.15u l=1.15u
xcwc1 ch1 vss cap_cmim w=1.15u l=1.15u
xcwc2 ch2 vss cap_cmim w=1.15u l=1.15u
xcwc3 ch3 vss cap_cmim w=1.15u l=1.15u
xcwc4 ch4 vss cap_cmim w=1.15u l=1.15u
xcwc5 ch5 vss cap_cmim w=1.15u l=1.15u
xcwc6 ch6 vss cap_cmim w=1.15u l=1.15u
xcwc7 ch7 vss cap_cmim w=1.15u l=1.15u
xcwc8 ch8 vss cap_cmim w=1.15u l=1.15u
xcwc9 ch9 vss cap_cmim w=1.15u l=1.15u
xcwc10 ch10 vss cap_cmim w=1.15u l=1.15u
xcwc11 ch11 vss cap_cmim w=1.15u l=1.15u
xcwc12 ch12 vss cap_cmim w=1.15u l=1.15u
xcwc13 ch13 vss cap_cmim w=1.15u l=1.15u
xcwc14 ch14 vss cap_cmim w=1.15u l=1.15u
xcwc15 ch15 vss cap_cmim w=1.15u l=1.15u
xcwc16 ch16 vss cap_cmim w=1.15u l=1.15u
xcwc17 ch17 vss cap_cmim w=1.15u l=1.15u
xcwc18 ch18 vss cap_cmim w=1.15u l=1.15u
xcwc19 ch19 vss cap_cmim w=1.15u l=1.15u
xcwc20 ch20 vss cap_cmim w=1.15u l=1.15u
xcwc21 ch21 vss cap_cmim w=1.15u l=1.15u
xcwc22 ch22 vss cap_cmim w=1.15u l=1.15u
xcwc23 ch23 vss cap_cmim w=1.15u l=1.15u
xcwc24 ch24 vss cap_cmim w=1.15u l=1.15u
xcwc25 ch25 vss cap_cmim w=1.15u l=1.15u
xcwc26 ch26 vss cap_cmim w=1.15u l=1.15u
xcwc27 ch27 vss cap_cmim w=1.15u l=1.15u
xcwc28 ch28 vss cap_cmim w=1.15u l=1.15u
xcwc29 ch29 vss cap_cmim w=1.15u l=1.15u
xcwc30 ch30 vss cap_cmim w=1.15u l=1.15u
xcwc31 ch31 vss cap_cmim w=1.15u l=1.15u
xcwcr chr vss cap_cmim w=1.15u l=1.15u
* tg: 25 um metal2 from chr's driver to the gates
xcwtg tg vss cap_cmim w=1.15u l=1.15u
.ends
