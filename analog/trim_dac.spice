.subckt trim_dac p q t0 t1 t2 t3 t4 t5 th vdd vss
* local complements: bit high puts units on q, low puts twins on p
XN0A b0n t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP0A b0n t0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN0B b0q b0n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP0B b0q b0n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN1A b1n t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1A b1n t1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN1B b1q b1n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1B b1q b1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN2A b2n t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2A b2n t2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN2B b2q b2n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2B b2q b2n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN3A b3n t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP3A b3n t3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN3B b3q b3n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP3B b3q b3n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN4A b4n t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4A b4n t4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN4B b4q b4n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4B b4q b4n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN5A b5n t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP5A b5n t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN5B b5q b5n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP5B b5q b5n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNTA thn th vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPTA thn th vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNTB thp thn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPTB thp thn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* units: gate cap of an nmos, source and drain on the node; the gate high
* inverts the channel and adds w*l*cox, the gate low leaves overlap only.
* l = 0.21 sets the step near 1.25 mV against the input pair's i/gm and the
* nodes' wiring on the extraction, with the buses floating through the decision
* bit 0
XQ0_0 q b0q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR0_0 p b0n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
* bit 1
XQ1_0 q b1q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR1_0 p b1n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ1_1 q b1q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR1_1 p b1n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
* bit 2
XQ2_0 q b2q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR2_0 p b2n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ2_1 q b2q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR2_1 p b2n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ2_2 q b2q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR2_2 p b2n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ2_3 q b2q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR2_3 p b2n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
* bit 3
XQ3_0 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_0 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ3_1 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_1 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ3_2 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_2 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ3_3 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_3 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ3_4 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_4 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ3_5 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_5 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ3_6 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_6 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ3_7 q b3q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR3_7 p b3n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
* bit 4
XQ4_0 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_0 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_1 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_1 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_2 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_2 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_3 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_3 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_4 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_4 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_5 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_5 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_6 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_6 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_7 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_7 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_8 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_8 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_9 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_9 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_10 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_10 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_11 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_11 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_12 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_12 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_13 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_13 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_14 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_14 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ4_15 q b4q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR4_15 p b4n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
* bit 5
XQ5_0 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_0 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_1 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_1 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_2 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_2 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_3 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_3 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_4 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_4 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_5 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_5 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_6 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_6 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_7 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_7 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_8 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_8 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_9 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_9 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_10 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_10 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_11 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_11 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_12 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_12 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_13 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_13 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_14 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_14 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_15 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_15 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_16 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_16 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_17 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_17 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_18 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_18 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_19 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_19 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_20 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_20 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_21 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_21 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_22 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_22 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_23 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_23 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_24 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_24 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_25 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_25 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_26 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_26 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_27 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_27 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_28 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_28 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_29 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_29 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_30 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_30 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XQ5_31 q b5q q vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
XR5_31 p b5n p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
* search offset, one unit on p
XTH p thp p vss sg13_lv_nmos w=0.15u l=0.21u ng=1 m=1
.ends trim_dac
