.subckt sawgrass_top clk ch_en0 ch_en1 ch_en2 ch_en3 ch_en4 ch_en5 ch_en6 ch_en7 ch_en8 ch_en9 ch_en10 ch_en11 ch_en12 ch_en13 ch_en14 ch_en15 ch_en16 ch_en17 ch_en18 ch_en19 ch_en20 ch_en21 ch_en22 ch_en23 ch_en24 ch_en25 ch_en26 ch_en27 ch_en28 ch_en29 ch_en30 ch_en31 chr_en test t0 t1 t2 t3 t4 t5 resp vdd vss

* comparator, th on test; its clock from clk_dly (last below)
xcmp v1 v2 clkd t0 t1 t2 t3 t4 t5 test outp outn vdd vss cmp_core

* array
xarray ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 ch16 ch17 ch18 ch19 ch20 ch21 ch22 ch23 ch24 ch25 ch26 ch27 ch28 ch29 ch30 ch31 chr chr_en tgb fl test v1 v2 vdd vss puf_array

* challenge drivers
xch0 ch_en0 ch0 vdd vss ch_drv
xch1 ch_en1 ch1 vdd vss ch_drv
xch2 ch_en2 ch2 vdd vss ch_drv
xch3 ch_en3 ch3 vdd vss ch_drv
xch4 ch_en4 ch4 vdd vss ch_drv
xch5 ch_en5 ch5 vdd vss ch_drv
xch6 ch_en6 ch6 vdd vss ch_drv
xch7 ch_en7 ch7 vdd vss ch_drv
xch8 ch_en8 ch8 vdd vss ch_drv
xch9 ch_en9 ch9 vdd vss ch_drv
xch10 ch_en10 ch10 vdd vss ch_drv
xch11 ch_en11 ch11 vdd vss ch_drv
xch12 ch_en12 ch12 vdd vss ch_drv
xch13 ch_en13 ch13 vdd vss ch_drv
xch14 ch_en14 ch14 vdd vss ch_drv
xch15 ch_en15 ch15 vdd vss ch_drv
xch16 ch_en16 ch16 vdd vss ch_drv
xch17 ch_en17 ch17 vdd vss ch_drv
xch18 ch_en18 ch18 vdd vss ch_drv
xch19 ch_en19 ch19 vdd vss ch_drv
xch20 ch_en20 ch20 vdd vss ch_drv
xch21 ch_en21 ch21 vdd vss ch_drv
xch22 ch_en22 ch22 vdd vss ch_drv
xch23 ch_en23 ch23 vdd vss ch_drv
xch24 ch_en24 ch24 vdd vss ch_drv
xch25 ch_en25 ch25 vdd vss ch_drv
xch26 ch_en26 ch26 vdd vss ch_drv
xch27 ch_en27 ch27 vdd vss ch_drv
xch28 ch_en28 ch28 vdd vss ch_drv
xch29 ch_en29 ch29 vdd vss ch_drv
xch30 ch_en30 ch30 vdd vss ch_drv
xch31 ch_en31 ch31 vdd vss ch_drv
xchr chr_en chr vdd vss ch_drv


* flush driver
xfl clk outp outn fl vdd vss fl_drv

* response latch
xsr outp outn resp respb vdd vss sr_latch

* the latch's clock, fired once the lines have fallen: placed last, after the architecture's
* fixed order, so every deck that holds a prefix of this order draws the same die
xdly clk clkd ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 ch16 ch17 ch18 ch19 ch20 ch21 ch22 ch23 ch24 ch25 ch26 ch27 ch28 ch29 ch30 ch31 chr tgb fl vdd vss clk_dly
.ends
