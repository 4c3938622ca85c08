# Design failures

Each failure met while building the macro, with its cause and the fix that was kept.

## Co-simulation stopped with 'timestep too small' after the trim search
The whole-circuit deck stopped at a clock edge shortly after the search ("trouble with node
vdd#branch"). d_cosim hands its outputs to ngspice up to its own delay late, and once the analog side
went quiet ngspice's steps grew past that delay, so the late output's breakpoint stalled the run. The
model now states `delay=1n` and the transient keeps a 0.5 ns maximum step. A finer Verilog timescale
alone, an output delay inside the wrapper and `maxord=2` did not help.

## Wide d_cosim ports were garbled
A 45-bit input port of the co-simulation wrapper arrived with its top 13 bits unknown and the nodes
rotated (Icarus through ivlng). The wrapper's ports are now split into words of at most 32 bits. The
first node of a list lands on the top bit of its port.

## The trim search ran twice as fast in co-simulation
An `adc_bridge` with `in_low` below `in_high` passes X while an edge is between the two, and Icarus
counted 0→X and X→1 as two rising clock edges. The bridges now have `in_low = in_high = vdd/2`.

## Logic outputs moved in whole nanoseconds
The d_cosim shim steps Icarus in the wrapper's time unit, so a 1 ns unit put every output up to 1 ns
behind the analog time. The wrapper has a `timescale` of 1 ps.

## The enrolment bench took 18 minutes a die
The first array deck read each condition in 2 minutes with a 0.5 ns step, `reltol=1e-4` and 32 stdcell
buffers on the select lines, so the nine conditions of one die took 18 minutes. The select lines are
now driven through 2 kΩ poly resistors, and the array deck runs at `reltol=1e-3` with a 1 ns maximum
step: V1 − V2 moved by under 0.05 mV on every pair checked, and a condition takes about 35 s.
Threshold bisections at code ± 7 are run at 27 °C and 1.2 V only, where they decide the mask.

## The latch's threshold depended on its previous answer
Between adjacent codes the threshold jumped by several millivolts (7 mV from code 24 to 25 on one
die). The SR latch loaded outp and outn with a capacitance that depends on the state it holds, so
each decision carried the last one. Two inverters now buffer each decision node inside sa_latch
before outp and outn, and the codes around the jump became monotonic.

## Decisions were random with a coarse time step
With a 50 ps maximum step and `reltol=1e-3` the latch's decisions near its threshold came out at
random, and a 100 ps step stopped 3 of 24 grid runs with 'timestep too small' on the clock node. The
decision transients keep a 20 ps step at the configuration's `reltol=1e-4`; a 50 ps step moved the
threshold by 57 µV at the slow corner, more than half the bisection's resolution.

## A weak tail left integration too slow
A 0.2/0.4 µm tail, meant to shrink the trim step, left the integration so slow that the raw offset
moved by 20 mV between conditions. The tail is back at 1/0.13 µm, and the step is set by MIM
integration capacitors on p and q.

## NMOS and PMOS DAC units doubled the node capacitance
Complementary units, meant to hold their capacitance at 1.08 V, doubled the load on p and q, and the
latch no longer decided within its window. The units are NMOS gate capacitors alone.

## A 4 ns decision window was too short at the slow corner
At ss and 1.08 V up to 37 of 44 decisions ended with the outputs only microvolts apart, which read as
a false −2.2 mV residual. The window is 12 ns, each transient stops as soon as one output passes
80 % of the supply, and a decision whose outputs differ by less than 0.5 V fails the run.

## The noise deck read the wrong operating point
A fixed clock level put p at 1.1 V at one corner and 0.04 V at another once the latch changed, and
`inoise_total` was taken as a power when ngspice already gives it in volts rms. The deck now searches
the clock level that puts p near 0.3 V at each corner and uses the figure as given.

## The cell netlist came out with its subcircuit line commented
xschem wrote `puf_cell` as a top-level netlist with the `.subckt` line commented out. The Makefile
passes `set top_is_subckt 1`.

## Hand-run decks showed no mismatch
Hand runs with the `mos_ss` library gave V1 = V2 to within 10 µV, because that section draws no
mismatch. Hand runs use the `mos_*_mismatch` sections, as signoff does.

## The settle transient would have run for an hour a die
Reading 32 pairs for 1 µs each with the maximum step left at the 0.1 ns print step was heading for
58 minutes a die. A 5 ns maximum step with PWL breakpoints at the reading times brings it to about
3.3 minutes.

## The flush line rose 33 ns after the clock at the slow corner
A 6 fF delay capacitor and a 3 µm weak PMOS in fl_drv delayed FL far past the 3 to 10 ns window. The
capacitor is gone and the PMOS is 2.6 µm long: FL rises 8.5 ns after the clock at slow and 3.4 ns at
fast.

## The flush kicked the buses below ground
When FL falls, charge from the 32 hv flush gates kicks each bus to about −0.35 V at the slow corner.
The first settle deck released the flush 40 ns before CH rose, unlike operation. The deck releases
it with CH as the circuit does; the kick is part of every read and is why the charging is
logarithmic from its start.

## Settling missed 2 mV at minimum cell length
At 0.15/0.13 µm the largest drift over 8 dies at the slow corner was 2.38 mV (die 6, pair 7). The
drift comes from the two sides charging with slightly different logarithmic slopes, times
ln(1 µs / 50 ns), rather than from the difference of their time constants. The stack is now
0.15/0.18 µm, which cut the largest drift to 1.36 mV on six dies and the pair σ by 5 to 15 %.

## The host of the whole-circuit transient could not be a set of sources
The trim code is only known during the transient, and the host must read it, reset the controller
and load it back before the reads. The host is a bench-only SystemVerilog module co-simulated beside
`puf_ctrl`, acting on the falling clock edge and printing each answer, which ngspice's log carries in
order.

## The enrolment noise run read the wrong plot
With nine noise analyses in one run, `setplot noise4` and on named plots that did not exist, since
`destroy all` restarts ngspice's plot numbering. Each analysis now ends with `destroy all`, so its
integrated noise is always `noise2`.

## The test switches were off at the fast corner's replica level
The hv NMOS switches (0.6/0.45 µm, gate at `test`) had 0.4 to 7 MΩ at the 0.7 to 0.8 V replica level of
ff, 85 °C, 1.32 V (DR-13), so in test mode the buses never reached vrep. They are now CMOS gates of lv
0.3/0.13 µm devices with their complement made by hv inverters inside puf_array, which gains a vdd
port (gated by `test` at first, now by `chr`: see the puf_array comment). A longer lv gate leaks more, not less (the halo lowers its threshold: 0.39 nA at 0.13 µm,
2.9 nA at 0.3 µm, ff, 85 °C, 0.8 V), so the gates stay at minimum length. In test mode the buses now
sit 0.45 to 1.34 mV below vrep at the sampling edge and V1 − V2 is −0.05 to −0.22 mV (fast die 1,
nine conditions).

## The off test gates leaked into a replica node below ground
While reading, the flush kicks vrep below ground and the idle replica stacks barely pull it back: at
ff, 85 °C, 1.32 V it sat at −38 mV at the sampling edge, where each off gate's lv NMOS leaks 1.1 nA
from its bus (2.6 nA at −70 mV), 2 % of the selected cell's current. An hv NMOS gated by the complement
of `test` now holds vrep at ground while reading; each gate then leaks 0.37 nA at the bus's 0.73 V,
0.6 % of the selected cell's 57 to 65 nA. The 31 idle cells on the same bus leak 0.57 nA each
(17.5 nA, about 30 %): DR-4's 1 % is missed by the idle cells, not by the gates.

## The flush fired before the latch had decided
FL rose a fixed 3.4 ns after the clock fell, while at ff, 85 °C the latch took up to 7.4 ns (DR-17).
fl_drv now makes FL = NOR(clk, NOR(outp, outn)): FL rises 0.45 to 0.83 ns after the first output
crosses half the supply, and still falls within 0.12 ns of the clock's rise through the same 2 µm
NMOS. The NOR on the outputs has hv NMOS, so a partial rise of both outputs does not release FL.

## With the flush on the decision, the operating point failed at slow
A deck whose clock starts low asks the operating point for a latch that is deciding, inside the loop
latch → FL → flush devices → buses → latch; at slow it did not converge ("timestep too small" at the
latch's tail). The generated decks (flush, power, standby, settle) and the array deck now start with
the clock high, as in standby, and the chip transient holds FL high for its operating point (`.ic`).

## The latch froze undecided in the array deck
Once the latch ran from the read clock, the array deck at ff, 85 °C, 1.32 V left 3 of 32 latches
undecided for the whole low phase (dp and dn at 0.53 and 0.51 V); with no decision there was no flush,
and the next pair started from the held buses and read 3 to 19 mV off. Gear at the deck's 1 ns maximum
step damped the regeneration: with 0.05 ns, or with trap, the same read decided in 6 ns, and at reltol
1e-4 with 1 ns one latch still froze. While the deck ran the latch it kept a 0.5 ns maximum step and checked
that FL rose after every cycle (the settle deck too); a die without it failed.

## Running the latch moved V1 − V2 at the sampling edge
Taken where the clock crosses half the supply, V1 − V2 held the start of the latch's kickback (its
tail already conducts there), which reltol 1e-3 resolved to within 1.3 mV of 1e-4. The array deck now
takes V1 − V2 as the clock starts to fall (90 % of the supply): there 1e-3 agrees with 1e-4 within
0.04 mV. Running the latch still moves V1 − V2 by −0.14 to −0.42 mV on fast die 1 (both decks at 1e-4)
and by −0.23 mV (−0.73 to +0.30) at 50 ns in the settle deck on slow die 1, since after each decision the
latch's tail starts the next evaluation at VDD rather than at its reset level, and the input pair's
charge reaches the buses. That is the circuit's own behaviour; the deck with the latch held in reset
missed it.

## The latch's decision outlasted the array deck's low phase
With the resized latch (input pair 2.4/1.5 µm) a decision at ff, 85 °C takes 10 to 35 ns as the inputs
go from 0.7 to 0.9 V (they rise to about 0.9 V after the edge), and a near-tie takes 20 ns in the flush
bench. The array deck's 20 ns, then 30 ns, low phase ended first at 85 °C: FL never rose, and every
later read started high and decided later still. The deck's low phase went to the operation's 50 ns,
until the deck held the latch in reset again (below).

## The latch was sized and trimmed at an input level that the array never gives
The first cut's latch was sized with its inputs at a fixed 0.25 V, while the replica stack gives
0.25, 0.40 and 0.55 V at ss, tt and ff at 27 °C and 1.2 V, and the pairs move from 0.13 V at slow
and cold to 0.72 V at fast, hot and high supply. At the real level the step was 0.85 mV at tt
and 0.80 mV at ff, the span ±26 mV, and σ of the raw offset 7.0 mV over eight dies. The trim bench
now searches at the die's replica level at 27 °C and 1.2 V and reads at the replica level of the
row's condition, both from one array deck of the same die, and prints the levels it used.

## The raw offset missed 3 mV σ, and the step 1.25 mV (three attempts)
Sizing runs of cmp_core alone at 27 °C and 1.2 V on seeds 1 to 8 (hand-run decks built from the
trim bench's own script, not kept) gave, against the first cut's 7.0 mV:
1. Input pair 4.8/0.5 µm, PMOS cross pair 2/0.5, NMOS cross pair 0.6/0.26, 2 × 2 µm MIM on p
   and q: σ 3.1 mV, step 0.91 mV at tt, the lower I/gm of the wide pair cutting the step. The
   cross pairs had carried about half the variance: the PMOS pair alone at 8× the area took
   σ from 7.0 to 5.4 mV, the NMOS pair at 8× only to 6.9 mV.
2. Input pair 2.4/1.5 µm (same area, W/L four times lower), cross pairs 3/0.6 and 1/0.3, the
   same MIM: σ 3.2 mV, step 1.26, 1.28 and 1.18 mV at ss, tt and ff. The latch then took 11.6 ns
   to decide at ff, 85 °C, 1.32 V with its inputs at 0.8 V, so the decision window of the latch
   benches went from 12 to 25 ns.
3. The first drawn core put 35 fF of wiring on p and q (20 fF once the DAC became shared strips)
   and 19 fF on dp and dn, and its extraction gave a step of 0.55 to 0.67 mV with 0.15/0.13 µm
   units. A re-drawn floorplan for 8 fF was not reached. The integration MIMs are gone, the wiring
   is the integration capacitance, and the DAC units are 0.15/0.19 µm: on the extraction the step
   is 1.31 to 1.34 mV (ss), 1.28 to 1.32 mV (tt) and 1.18 to 1.23 mV (ff) at the replica level
   (`signoff sim signoff/cmp_core.toml trim --corner tt,slow,fast --samples 2 --at vdd=1.2 --at
   temp=27`, 2026-12-24). A 1/0.4 µm tail, tried to bring ff's step up to tt's, left decisions
   at 85 °C over 19 ns, and the tail stays 1/0.13 µm. The step at ff stays 7 % under tt's.

## A 60 ps decision step, then 300 ps
The decision transients ran with a 20 ps maximum step. At 40 ps and 60 ps the thresholds at codes
0 and 63 of one die at ss, −25 °C, 1.08 V and at ff, 85 °C, 1.32 V came out equal to the 20 ps ones
at 0.1 mV resolution, in 44 to 67 % of the time (hand runs of the trim bench's own script), so the
benches used 60 ps. The decision window is the clock's 50 ns low phase, since a trial near the
threshold at ff, 85 °C takes over 25 ns.
At 60 ps the trim bench still cost about 45 s a run, and its row has 216 runs (DR-19). The trim
bench's own decks of 2026-12-24 (drawn core; ss and ff dies 1 and 2 at 27 °C, 1.2 V with the search,
codes 0 and 63, the raw offset and the trimmed offset; tt dies 1 and 2 at 85 °C, 1.32 V), re-run by
hand at 300 ps, gave every one of their decisions, so every threshold and search bit, as at 60 ps,
in 35 to 40 % of the time. At 1 ns the search of tt die 1 at 85 °C kept another code and the step of
ss die 2 moved by 0.4 mV at code 0, so 1 ns was not kept. The benches use 300 ps.

## The array and settle decks spent their time in the device models
An array deck at one condition took 65 s for 3561 time points at tt (18 ms a point, three Newton
iterations of about 6 ms: the kit's PSP devices, 254 of them in the extracted core held in reset).
With `.option klu` the same deck gave every pair's V1 − V2 and common mode to the last printed digit
in 52 s, and the replica deck its levels to 1 µV; a 2 ns maximum step saved as much but moved V1 − V2
by up to 0.4 mV, `trtol=20` 7 % at 6 µV and `method=trap` moved it by 0.19 mV, none kept. The array,
replica and settle decks use KLU (not `.noise`, which it breaks). The replica deck's second cycle in
test mode moved the level by under 20 µV at 1.08, 1.2 and 1.32 V, so it runs one.
Driving the select lines through 2 kΩ poly resistors in place of ch_drv moved the common mode by
9 mV and V1 − V2 by up to 0.19 mV (the cells start with the line, and ch_drv's hv stages delay and
slow its edge); keeping ch_drv's line stage and leaving out its input stage brought that to 6 µV at
tt and 31 µV at ss, −25 °C, but the array deck ran no faster (53 s against 50 s, the two run side by
side), so the array deck keeps the 33 whole drivers. The settle deck, which drove every line through
a stdcell buffer and a whole ch_drv, now holds the line stages alone: the worst drift of slow dies 1
and 2 moved from 1.797 and 1.268 mV to 1.809 and 1.234 mV, in 129 s against 231 s a die (hand runs
of the generated decks on the signoff run's header, 2026-12-24).

## The whole-circuit transient at reltol 1e-4
The chip transient took 20 to 33 minutes a die. At `reltol=1e-3` the same die at tt gave the same
trim code and all 96 answers in 21 minutes against 33 with both runs sharing the machine. A longer
maximum step with a longer co-simulation delay (1.5 ns, 2 ns) stopped the run with 'timestep too
small' at the clock node and was not kept.

## Running the latch made the array deck too slow for the enrolment
With the latch deciding in every cycle, a 100 ns period and a 0.5 ns step, one die's array deck at nine
conditions took about 26 minutes at tt (eight runs sharing the machine), and the enrolment bench ran
past its 30 minutes; 24 dies would have cost more than the whole CI's time. The array and settle decks
hold the latch in reset again, as its load, and a kit buffer holds fl_drv's decision input high, so
FL follows the clock's fall and the low phase is cut to 10 ns at a 1 ns step. The price is the
shift that the running latch puts on V1 − V2 (−0.14 to −0.42 mV on fast die 1, above), which the
enrolment judge and the chip bench's reference now leave out: a third of a step, inside the chip
bench's one-step guard band and small against the ±8.75 mV window. The decision-released flush itself
is shown by the flush bench and by the whole-circuit transient, which run the latch.

## At the fast corner the whole-circuit trim disagrees with the combined search (open)
In the sign-off run of 2026-12-23 the whole-circuit transient at ff, 85 °C and 1.32 V trimmed die 1
to code 38, while the combined benches' search of the same die at the replica level gave 23. The
reference's threshold at code 38 was then 10 to 14 mV above zero, its bisection at code − 7 ran
outside the 30 mV span and the chip bench stopped on both fast dies. At tt and slow both decks agree
within one code. The reference now centres its threshold bisections on its own search's code, so such a die is counted rather than stopping the bench: re-running the reference of fast die 1 against the transient's logged answers gave 3 errors (the code and two answers, hand run of tb/chip.py's reference on the sign-off run's files). The cause is not found yet; the difference between the two decks is the source
that the latch sees in test mode (the replica stack through the test switches in the transient,
poly resistors and MIM capacitors in the reference), so kickback onto the high-impedance replica at
the high common mode of the fast corner is the first suspect.

## The whole-circuit trim sat two codes from the combined search (attempts 2 and 3)
In the clean-clone run of 2026-12-24 (commit cc2309d) the transient trimmed tt dies 1 and 2 to 32 and
30 and fast die 1 to 34, two or three codes above the combined benches' search (30, 28, 31). In test
mode the gates to vrep open as CHR falls, up to a nanosecond after the latch's tail turns on, so part
of the latch's kickback was shared between the buses through vrep, while the bench opened its gates
on the latch's own edge.
Attempt 2: `clk_dly`, four hv inverters of ch_drv's kind on the latch's clock, so that the latch
fires after the test gates and the selected cells are off. The tail turned on 0.2 to 0.6 ns after
chrb crossed half the supply, with chr at ground and chrb at the supply, at the three processes and
the corners of supply and temperature (a test-mode copy of the flush deck). The transient then gave
28 and 28 at tt, 28 and 26 at slow and 33 and 29 at fast, against 30, 27, 28, 29, 31 and 27 from
the combined search: slow met, tt die 1 and both fast dies two codes off (`signoff sim
signoff/sawgrass.toml chip --corner tt,slow,fast --samples 2`, 2026-12-24). That delay also moved the
latch's reset 1 to 3 ns past clk's rise, after FL had let the buses go.
Attempt 3: `clk_dly` as clk or clk delayed by six hv stages, through an lv NOR and inverter: the latch
resets within 0.08 to 0.2 ns of clk's rise as FL falls, and fires 1.0 to 3.7 ns after clk's fall,
0.40 to 1.37 ns after chrb crosses half the supply, at every corner of process, supply and
temperature. The latch bench's own bus was 33.8 fF against the array's 30.7 fF (1 µA for 2 ns into a
bus at 0.4 V, cells off, latch in reset, tt), and 3 fF less moved tt die 1's search by one code; its
MIM is now 3.35 µm a side, 30.4 fF with the latch. The transient gave 29, 28, 28, 27, 32 and 30 (tt, slow, fast,
dies 1 and 2) against 30, 27, 30, 26, 31 and 27 from the combined search on the re-sized bench: both
tt dies, slow die 2 and fast die 1 met, slow die 1 and fast die 2 two and three codes off (tt die 2
from a run at a 0.4 ns step, next note). The remaining difference moves from die to
die in both directions, so it is not the bus capacitance; the test gates' own mismatch (their charge
as they open differs between the buses, and the bench's gates are bench devices with draws of their
own) and the replica level at the moment the latch fires are what the two decks still do not share.


## The whole-circuit transient of tt die 2 stopped with 'timestep too small'
With clk_dly's third form, the transient of tt die 2 stopped at 7.585 µs, 15 ns into the decision of
an idle cycle (no pair selected) as the enrolment turned from code + 7 to code − 7, with KLU, without
it and with `rshunt=1e12` alike: the same time to the last digit each time. At a 0.4 ns maximum step
in place of 0.5 ns the same die ran past that point and on (hand run of the bench's own deck,
2026-12-24), so the chip bench's transient steps at 0.4 ns at most.

## Two decision decks stopped with 'timestep too small' at the 300 ps step
In the clean-clone run of 2026-12-24 (commit 9463b49, 91 minutes on 8 cores) the trim deck of slow
die 7 at 27 °C, 1.2 V and the enrolment's threshold deck of slow die 1 stopped with 'timestep too
small' on the latch's dp node, 2.6 to 2.8 ns into a decision, as the latch fired through clk_dly's
fast lv edge; the other decks of that run, about 250, and every hand run before it, went through.
Such a stop is chaotic in the step sequence, so `tb/latch.py` runs a deck that stops so once more at
the 60 ps step, whose decisions the 300 ps step reproduced; a second stop still fails the run.
With it, both stopped decks of that run finished: the trim run of slow die 7 at 27 °C, 1.2 V gave
0.44 mV, and the enrolment of slow die 1 gave code 30, no flip and 25 % masked (`signoff sim
signoff/sawgrass.toml trim --corner slow --samples 7 --at vdd=1.2 --at temp=27` and `enrol --corner
slow --samples 2`, 2026-12-24); the whole sign-off run was not repeated with it.

## The test gates moved V1 − V2 as they turned off
The trim search through the die's own test path (`tb/search.py`: the whole die in test mode, chr_en
from a kit and2 cell) gave tt dies 1 and 2 codes 29 and 28, where the core's own search at the
replica level gave 30 and 27; the whole-circuit transient had given 29 and 28. A probe of die 1 at
code 29 found V1 − V2 at +0.09 mV at the sampling edge, −1.15 mV as CHR crossed half the supply,
−1.37 mV as chrb did and −2.0 mV as clkd did (hand run of the search deck, 2026-12-25). The gates took
chr and chrb, so they turned off while the replica stopped and vrep fell, and each bus followed vrep
through its own mismatched on-resistance. The gates now take tg, the input of chr's driver (test &
clk), two hv stages ahead of CHR, so they are off while the replica still holds vrep; chr's inverter
became tg's at the same place in the netlist, so no draw moved. V1 − V2 then stayed within 0.2 mV of
its value at the sampling edge until the latch's tail began to turn on, on both dies, and the test
path gave 30 and 28 against the core's 30 and 27 (`signoff sim signoff/sawgrass.toml trim --corner tt
--samples 2 --at vdd=1.2 --at temp=27`, 2026-12-25).

## The latch fired on a fixed delay that raced the logic
clk_dly fired the latch six hv inverter stages after clk's fall, while the lines it had to wait for
came from the logic through and2 cells and ch_drv. With a kit and2_1 forming the lines the latch
fired only 0.34 ns (ff, −25 °C, 1.32 V) to 1.2 ns after the test gates' control, and a buffer or
0.35 ns of routing would have made the chip trim on buses still tied to vrep. clk_dly now watches
the lines themselves: a clock-gated wide NOR (a weak lv PMOS pull-up gated by clk, one 0.15/0.13 µm
tap at the far end of each CH line, on CHR and on the test gates' tgb through an inverter, an NMOS
that holds the node low while clk is high), and clkd = clk OR NOT idle. The line-fire deck
(`tb/linefire.sp`, row line_fire) gives 0.97 to 3.26 ns from the last line to the fire at tt, slow
and fast at −25, 27 and 85 °C, with the logic on time and 1 ns late (`signoff sim
signoff/sawgrass.toml linefire --corner tt,slow,fast --at temp=-25,27,85`, 2026-12-25). The taps let
go when a falling line is still at 0.45 to 0.69 of the supply (DC sweep of clk_dly alone), not below
half of it; the margin is the idle node's charge through the weak pull-up, 1.2 to 2.5 ns.

## The flush bench started from an operating point found by the transient fallback
With the clock high at the operating point FL was low and both buses floated on leakage alone, so at
slow ngspice found the point only through its transient fallback, which can leave the latch
metastable. The generated flush, power and standby decks now hold the clock high through the first
high phase with `.ic v(xtop.fl)={vdd}`, and every corner converges by gmin stepping.

## The latch bench's trim moved with clk_dly's device count
With the new clk_dly the latch bench's trim of tt die 1 moved from code 30 to 29 and its raw offset
from 1.1 to 2.9 mV, though the clock's timing had not changed the decision: the bench's own gates,
resistors and capacitors came after clk_dly in the deck, and ngspice draws mismatch in netlist
order. clk_dly is now last in the latch bench as in sawgrass_top, and both clk_dly forms give the
same codes and offsets there.

## The latch decided too slowly at the top of the input range
The extracted core decided in up to 27.4 ns from clkd's fall at fast (85 °C, 1.32 V) and 26.3 ns at
the kit's fs corner, 2 mV from threshold at the die's replica level (0.63 to 0.72 V), against the
25 ns that leaves the low phase to the flush: the 2.4/1.5 µm input pair carries little current at
0.5 to 0.7 V of source-gate voltage, so p and q integrate slowly. The pair is now 4.8/0.75 µm, the
same area (so its 1.6 mV σ holds) at four times the W/L: 5.1 to 11.2 ns at tt, slow, fast and at fs
and sf at 85 °C/1.32 V and −25 °C/1.08 V (`signoff run signoff/cmp_core.toml`, 2026-12-25). The
wider pair's lower I/gm and its junctions on p and q cut the step to about 1.0 mV, so the DAC units
went from 0.15/0.18 to 0.15/0.21 µm: 1.22 to 1.31 mV at the replica level at 27 °C and 1.2 V at ss,
tt and ff, two dies each, all inside 1.25 mV ± 5 %.

## Half-grid DAC gates broke LVS
DAC units drawn at l = 0.205 µm put their gate edges on a half grid, and Magic rounded them
differently from one unit to the next, so LVS found 41 devices against 37. The units are now drawn
by one procedure at exactly the unit's length, mirrored about the core's centre line, at 0.21 µm,
which is on the grid.

## The drawing adds about 6 mV of raw offset (open)
The nominal die's raw offset is −2.4 mV on the schematic and +3.9 mV on the extraction of the drawn
core at tt, 27 °C and 1.2 V (`signoff sim signoff/cmp_core.toml trim --corner tt --samples 0`, with
and without `--schematic`, 2026-12-25). Copies of the extracted netlist with parts removed put it
down step by step: the extracted devices alone gave −1.6 mV, with the twin of the search unit on q
−0.9 mV, with every capacitance but the couplings moved to ground −0.4 mV, and the real couplings
brought it to +3.9 mV; the couplings among inp, inn and the tail alone carry about 4 mV. The tail
couples 0.38 fF to inn and 0.18 fF to inp: inn's join track is the top track of its channel, right
under the tail's track, and inn's riser runs 1 µm from the tail's. The tail jumps as clkd falls while
the buses float, so it kicks inn harder than inp. Setting the two couplings equal in the extracted
netlist of the first core moved its raw offset from +3.6 to +0.6 mV. Two layout trials (vdd as the top
track of both gate channels; both join tracks in one channel) gave +2.4 and +2.9 mV and were not
kept: the cross-quad is point-symmetric but the wiring around it is not, and a symmetric route of the
inputs past the tail is still to be drawn.

## A 5 ps d_cosim delay sent clock events back in time
With the co-simulated logic's delay cut from 1 ns to 5 ps, the Icarus shim printed "time reversal"
207 times in one tt transient, and a clock edge reached the logic 12 ps late. From d_cosim's source:
a clock event lands inside an analog step and the logic answers at the event's time; the step ends
more than the delay later, so d_cosim cuts it back to a third of the delay after the event, ngspice
rejects the cut step as well and goes back before the event, which the logic has already taken. At
1 ns and a 0.4 ns maximum step the cut never happened. The logic's inputs (clock and resp) now also
drive a dac_bridge with 1 ps edges onto nodes that nothing loads, so each input event ends an analog
step and the next step is 0.1 ps; the outputs then land 5 ps after the logic's input, with no
reversal.

## The CH edges were counted twice
The line-to-fire measure of the chip bench first found 171 CH falls where 96 reads had been made:
as the clock rises, the latch's reset kicks both buses to −0.49 V at tt through the input pair's
gate capacitance, and the selected CH line, rising, stalls at 0.52 to 0.60 V for about 1.5 ns and
dips back through half the supply. An edge now counts only where the line was on the other side of
half the supply 10 ns before.

## The whole-circuit transient stalled at its own reltol
The transient of tt die 2 at a 0.5 ns maximum step stopped at 7.58548 µs twice, with 'cause
unrecorded': in a read cycle the latch regenerated and its output inverter (outp, XB3/XB4) rose from 0
to 0.33 V within one step, after which no step converged. At the deck's reltol of 1e-3 the median
step through a regeneration was the 0.5 ns cap itself, with up to 0.65 V of an output edge inside one
step, so the cap's value decided by chance whether a decision went through. At the header's 1e-4 the
median step there is 96 ps and no step carries more than 0.31 V of an edge; the deck now runs at
1e-4 with the 0.4 ns cap, at about 1.6 times the cost. Dies 1 and 2 at tt then ran to their ends,
and dies of seeds 101 and 102 at fast had run to theirs at 1e-3 (hand runs of 2026-12-25); the fast
stop at 9.8 µs of an earlier die was not reproduced, since its seed was not recorded.

## The latch's reset kicked both buses below ground at the start of every read
FL fell with clk's rise itself, 0.03 to 0.1 ns before clkd rose, so the latch reset on floating
buses: as the tail turned off, the input pair's channel charge pulled both buses to −0.41 to
−0.56 V within a nanosecond (−0.5 V at tt), the idle cells and the flush devices conducted into
them, and the selected CH stalled near 0.55 V while its cells recharged the bus. The array, settle
and reference decks hold the latch in reset and never saw it. Releasing FL on the outputs' reset
would still have raced the pair's drain, which takes about 2 ns through the pair itself. FL is now
held by a latch of its own in `fl_drv` (FL = NOR(clk, x), x = NOR(outp, outn, FL)), set by the
decision and cleared by clk's rise, and `clk_dly` resets the latch once FL, tapped at the array's
far end by an hv device like the flush devices, has passed their threshold. The kick bench
(`tb/kick.py`, row kick) compares the macro with a deck of the same die whose latch is held in reset
and whose fl_drv replays the running decisions: the latch now adds −0.8 to −1.8 mV to a bus's
excursion at tt, slow, fast and the kit's fs (85 °C, 1.32 V) and sf (−25 °C, 1.08 V) corners
(`signoff sim signoff/sawgrass.toml kick`, nominal die, 2026-12-25). What remains is FL's own kick
through the flush devices' gate charge, −137 to −186 mV, deepest at fast.

## The reference search sat on a code boundary at its looser tolerance
The search through the test path ran at reltol 1e-3 and the whole-circuit transient at 1e-4. Fast
die 1 sits on a code boundary: the search gave 25 at 1e-3 and 26 at 1e-4, V1 − V2 at the sampling
edge being +0.103 mV in both, so the tolerance decided the reference code. The search now runs at
the header's 1e-4, as the transient does, for about half as much time again (31 s a search at
fast). After the change of the latch's reset both fast dies give 26 at 27 °C and 1.2 V
(`signoff sim signoff/sawgrass.toml trim --corner fast --samples 2 --at temp=27 --at vdd=1.2`,
2026-12-25).

## A run was stopped by the clock on the wall
`tb/spice.py` stopped every ngspice run after 30 minutes (the whole-circuit transient after 90),
and the Icarus and model runs did the same, so a figure depended on how loaded the machine was: two
enrolment dies of another seed, run at the lowest priority beside a sign-off run, were stopped at 30
minutes at slow and fast with no value. Runs now end by their own counts (the transient's length,
ngspice's iteration limits, a testbench's watchdog in simulated time), and the long benches' limit
in `signoff/sawgrass.toml` is CI's own two hours; a run that stops or fails is still a failure.

## The settle row was met on a start the circuit never gives (open)
The settle deck held fl_drv's decision input high, so FL followed its own clock, and drove the select
lines through 2 kΩ poly resistors, so CH rose before FL had fallen and FL's kick took the buses to
about −176 mV at tt. In the circuit CH comes from a kit and2 cell and a port buffer on the clock net,
FL falls about 1 ns before CH's half rise at slow, and the kick is −124 to −129 mV there. The deck now
starts as the circuit does (FL from fl_drv on a replayed decision, the lines from and2 cells), and the
largest drift of the eight slow dies is 2.37 mV (die 1, pair 28, |ΔV| near 94 mV), two dies above
2 mV, where the old deck gave 1.99 mV (`signoff sim signoff/sawgrass.toml settle --corner slow
--samples 8`, 2026-12-25, `docs/records/settle_drift.md`). The drift grows with |ΔV|, since the sides'
time constants differ most there; the cells, the bus and where the bus settles are to be sized
against it with the pair σ (`signoff/pending`, settle and pair_sigma).

## The benches' latch did not start as the circuit's (open)
The chip bench's transients missed where the benches judged them: slow die 1 trimmed to 26 where the
search through the test path gave 24, and fast die 1 answered 0 on read pair 5 (V1 − V2 +0.25 mV)
where the reference put the level at −2.86 mV, 2.6 steps away. Both references start the latch where
the circuit never does. The search reads each trial once from the operating point, where the latch's
tail has drained to its DC level; the latch decks decide from DC at their input level, the latch reset
with its inputs already there. In the circuit every read follows a read whose reset left the tail
0.33 to 0.43 V above the flushed buses (kick bench), and the buses then charge around it. Hand decks
of the two dies, made from the benches' own decks: the search with one discarded read before each
trial's counted one gives 26 on slow die 1, the transient's code; the latch deck started from flushed
buses charged to the level gives 26 on kit capacitors and 25 on the array's own buses on fast die 1,
where it gives 27 from DC and the path 25 (2026-12-25). The fix, a start like the circuit's in both,
costs the search about as much again on each of the trim bench's 216 runs and waits for the cost cut
(`signoff/pending`, bench_start).

## The array deck with the circuit's line drive cost 2.7 times as much
The array deck drove each select line through a 2 kΩ poly resistor, so CH rose 0.16 to 0.19 ns
earlier against FL's fall than in the circuit. Forming ch_en from kit and2 cells and port buffers on
the clock net, as the chip bench does, fixed the timing (within 0.045 ns at slow) but made a condition
2.7 times as long (38 s against 100 s at fast, hand runs of 2026-12-25), which the enrolment pays at
nine conditions on each of its 24 dies. The deck keeps the resistors and FL from fl_drv, and the
timing gap stays listed (`signoff/pending`, running_fl). A 0.4 ns cap in place of 1 ns brought fast
die 1's reads from 0.09 to 0.03 mV of the transient's for 1.35 times the time, and reltol 1e-4 moved
them by under 0.01 mV for 1.6 times.

## The noise bench on the array's buses broke the enrolment and the model at the skewed corners
A version of the noise bench took its level from the die's replica level, sat the latch on
puf_array's own buses and clocked it through clk_dly. In the clean-clone run of commit 1320e56 its
operating points needed ngspice's gmin stepping, and the note that ngspice prints for it on standard
error landed inside a line that the bench prints on standard output ("dens 4 x4 6.391E-10
9.0495ENote: Starting dynamic gmin stepping"), so the enrolment's noise estimate failed on 9 of 24
dies; the hd bench's model deck with it stopped with 'timestep too small' at the kit's fs (85 °C,
1.32 V) and sf (−25 °C, 1.08 V) corners, on a node of the latch. The bench is back to its earlier
version, whose level table, 22 fF bus and inverter clock stay listed (`signoff/pending`,
noise_level); a later version must read ngspice's standard error apart from its figures and start
from an operating point that converges at every corner.

## The FL decision's drive decided whether a deck's operating point converged
With the latch held in reset and FL low at the start, the array deck's buses float on leakage, and
ngspice's operating point then hangs on how fl_drv's decision input arrives. A pulse replayed after
each clock fall left the model parameters' timing deck unsolved at the kit's sf corner (−25 °C,
1.08 V; source stepping and the transient start both failed), and the clock's inverse through a kit
inverter left the array deck unsolved at slow on dies 3 and 4 (hand runs of 2026-12-25). Each deck
keeps the drive with which it converged at every corner run: the array deck the replayed pulse, the
timing deck the inverter; both set FL at the clock's fall and clear it at its rise through fl_drv's
own NOR, as the circuit does.

## The sign-off ran past CI's two hours
The clean-clone run of commit e27ab8a took 128 minutes on 8 cores and 996 core-minutes, and the
landing's CI of the same commit was stopped at its 120 minutes. Its decks were those of a run of 92
minutes and 718 core-minutes; the machine ran each bench 1.3 to 1.6 times as long, and the work,
about 125 minutes of 8 cores, left no margin. A quarter of it was the same simulation run again: the
trim bench ran the search through the test path at 27 °C and 1.2 V in each of a die's nine runs, one
a read condition, and the enrolment ran it once more, 240 searches of about a minute for 24 dies,
each run also ran a replica deck for its level, and the drawn core's trim ran the replica deck at
27 °C and 1.2 V in each of its 54 runs. A deck that several runs of one sign-off need for the same die
now runs once (`tb/spice.py`, run_once): the first run to reach it runs it under a lock in the folder
of the bench folders and leaves its log there, and the others wait on the lock and read that log. The
key is the deck's text with the text of every file that it includes, comment lines left out, so a run
folder's path and its header's first line do not count, and a seed, corner or netlist does. The trim
bench takes the die's search from the enrolment's run and its level at each condition from the
enrolment's array deck (the level after the deck's 32 reads in place of a flushed start, up to
0.33 mV higher, with every offset of tt dies 1 and 2 unchanged), and the chip bench its searches at
27 °C and 1.2 V from the same log. The trim bench's cells are listed in the enrolment's order, and
the array deck's header is that of its first condition (each condition sets its own supply and
temperature), so that the decks are the same text; the enrolment's 576 reads of tt dies 1 and 2 were
the same to the last printed digit with that header. The clean-clone run of commit 1289139 took 78
minutes and 611 core-minutes, the trim bench 31 core-minutes against 232; the same chip, enrolment and
settle simulations ran 1.25 to 1.36 times as long in the run of commit e27ab8a, so at that machine's
speed the run would take about 100 minutes (`signoff/pending`, ci_cost).

## A latch deck's operating point failed after a decided trial
In the clean-clone run of commit 15eee2a the trim deck of slow die 7 at −25 °C and 1.32 V stopped at
its sixth trial, 1.25 mV from the threshold: gmin stepping, source stepping and the transient start
all failed on the latch's dp node. ngspice starts each trial's operating point from the end of the
trial before it, where the latch had decided; the same trial run first in its deck converged. The read
level of that run had moved by 0.3 mV (the enrolment's array deck in place of a replica deck of its
own), enough to change the path. A latch deck whose operating point fails is now run once more with
gmin at 1e-11 S in place of 1e-12 S; that deck then gave the threshold of the run of commit e27ab8a
(−1.1875 mV, hand run of the failed deck, 2026-12-26). A deck that fails again fails its run.
