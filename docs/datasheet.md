# sawgrass-key datasheet

sawgrass-key gives one response bit for each of its 32 cell pairs. A read raises the selected pair's
challenge line (CH) for the 50 ns high phase of the 10 MHz clock. Each cell is two sg13_lv NMOS
stages in series from CH, so its output charges the bus (V1 for cell A, V2 for cell B) towards CH
minus two thresholds, largely in subthreshold. On the falling clock edge the PMOS-input StrongARM
latch compares V1 − V2 with its threshold, CH falls so that the buses float through the decision,
and the flush line (FL) rises once an output of the latch has switched and discharges both buses
within a nanosecond. The latch's clock comes through `clk_dly`: it follows clk's rise within
0.2 ns, so the latch resets while FL still holds the buses, and clk's fall only after six hv
inverter stages of ch_drv's kind (1.0 to 3.7 ns), so the latch fires once CH, CHR and the test gates
are off, at every corner of process, supply and temperature. The SR latch holds the answer, and the
controller registers it at the next rising edge. A decision takes 5 to 20 ns, and up to 35 ns at ff, 85 °C, where the buses sit near
0.9 V after the latch's kickback; the 50 ns low phase covers it.

The latch's offset is trimmed by a 6-bit binary-weighted DAC of MOS gate capacitors on its
integration nodes p and q. Bit i puts 2^i units on q when it is 1 and their twins on p when it is 0,
so the threshold rises with the code. The units are 0.15/0.18 µm NMOS gates, and the wiring of p and
q (about 20 fF each in the drawn core) is the rest of the integration capacitance. In test mode
both buses are tied to the replica stack (two cells in parallel on CHR) by CMOS gates that open as
CHR falls, so the latch decides on floating buses as in a read, and the controller runs a
successive-approximation search from the MSB,
reading each trial code five times and keeping the bit on three answers of five. During the search
th adds half a step on p, so the residual is within half a step.

Enrolment is done at 27 °C and 1.2 V at each die's own process. Every pair is read at the trim code
plus seven steps and minus seven steps; a pair whose answers differ is masked, and the answer of the
others is their reference. The host stores the mask and the trim code (read from `trim_code`), and
restores the code after each reset with `trim_load`, since `rst_n` clears it.

## Ports of sawgrass_top

| port | direction | function |
|---|---|---|
| clk | in | 10 MHz clock; high phase evaluates, falling edge samples, clock stopped high in standby |
| ch_en0 … ch_en31 | in | pair select, `sel & clk` from the controller |
| chr_en | in | replica line, pulsed with the clock in test mode |
| test | in | test mode: V1 and V2 follow the replica while CHR is high, and th adds half a step |
| t0 … t5 | in | trim code, code ± 7 during enrolment |
| resp | out | answer of the last read, 1 when V1 − V2 is above the threshold |
| vdd, vss | supply | 1.08 to 1.32 V |

## Ports of puf_ctrl

| port | direction | function |
|---|---|---|
| chal[31:0] | in | one-hot challenge; all zero is idle, more than one bit raises `err` and selects nothing |
| trim_start | in | starts the trim search in test mode |
| margin[1:0] | in | 00 code, 01 code + 7, 10 code − 7, 11 code with `err` |
| trim_load, trim_in[5:0] | in | restore a stored trim code |
| clk, rst_n | in | clock; reset clears the code and `trim_done` |
| resp | in | from the SR latch |
| resp_q | out | registered answer |
| trim_done | out | search finished |
| trim_code[5:0] | out | the code, for the host to store with the mask |
| err, sat | out | bad challenge or margin; code ± 7 outside 0 to 63 |

## Figures

The figures of every row are in the README, with the state of the last sign-off run. The figures
below come from the drawn core's extraction, in the runs named beside them; the array, the drivers
and the SR latch are schematics with junction areas and estimated wire loads.

| quantity | figure | bench, corner and run |
|---|---|---|
| replica level at 27 °C, 1.2 V | 235 to 261 mV (ss), 387 to 411 mV (tt), 531 to 555 mV (ff) | trim, 2 dies a corner, `signoff sim signoff/cmp_core.toml trim --corner tt,slow,fast --samples 2 --at vdd=1.2 --at temp=27` and the same on `signoff/sawgrass.toml` (2026-12-24) |
| replica level at 85 °C, 1.32 V, fast | 700 to 719 mV | trim, `--corner fast --at vdd=1.32 --at temp=85` (2026-12-24) |
| trim step at the replica level, 27 °C, 1.2 V | 1.29 and 1.26 mV (ss), 1.23 and 1.17 mV (ff), dies 1 and 2 | trim, `signoff sim signoff/sawgrass.toml trim --corner slow,fast --samples 2 --at vdd=1.08,1.2,1.32 --at temp=-25,27,85` (2026-12-24, with clk_dly and the 30 fF bench bus) |
| span, half of thr63 − thr0 | 38.9 to 40.6 mV | same run |
| raw offset (threshold at code 31.5), 27 °C, 1.2 V | 1.6 and 5.6 mV (ss), 0.6 and 4.1 mV (ff) | same run |
| residual after the search | −0.56 to +0.44 mV | same run |
| trimmed offset over the 3 × 3 grid | 0.06 to 0.94 mV at ss and ff, two dies each | same run |
| flush time after FL crosses half the supply | 0.38 to 0.75 ns at every corner and hot at each supply | flush, `signoff sim signoff/sawgrass.toml flush --corner tt,slow,fast` and the same with `--at vdd=1.08,1.32 --at temp=85` (2026-12-24, with clk_dly) |
| FL rising after the first output crosses half the supply | 0.48 to 0.96 ns | flush, same runs |
| latch decision with the inputs tied (a near-tie), from clk's fall | 15 to 20 ns (slow), 18 to 23 ns (tt), 27 to 29 ns (fast) | flush, same runs |
| analog power, one read a cycle | 5.76 µW (tt) | power, `signoff sim signoff/sawgrass.toml power --corner tt` (2026-12-24, with clk_dly) |
| standby current | 31.3 nA (fast, 85 °C, 1.32 V) | standby, `signoff sim signoff/sawgrass.toml standby --corner fast` (2026-12-24, with clk_dly) |
| latch fires after clk falls / resets after clk rises | 1.0 to 3.7 ns / 0.08 to 0.20 ns, 0.40 to 1.37 ns after chrb crosses half the supply | test-mode copy of the flush deck at the three processes, 1.08 and 1.32 V, −25 and 85 °C (hand run, 2026-12-24) |
| logic after the kit's OpenROAD flow | 0 routing violations, setup slack 12.93 ns (slow), hold slack 0.0067 ns (fast), 5 % derate | flow, `signoff sim signoff/sawgrass.toml flow` (2026-12-24) |
| pair σ of V1 − V2 | 44.6 and 39.6 mV (tt, dies 1 and 2) | enrol, clean-clone run of 2026-12-24 |
| masked pairs | 25.0 and 12.5 % (tt, dies 1 and 2), no flips | enrol, same run |
| latch and bus noise, input-referred, transient estimate | 0.62 mV (tt), 0.49 mV (slow), 0.71 mV (fast), each ±15 % | noise, `signoff sim signoff/sawgrass.toml noise --corner tt` and slow, fast (2026-12-24); the .noise figure beside it is 0.55 to 0.62 mV |

Both noise figures are estimates: ngspice has no periodic noise analysis, and its devices are silent
in a transient, so the noise bench adds seeded sources sized from .noise at the integration point and
takes σ from the fraction of ones around the threshold. The bus's own charging noise is a physical
estimate (m·kT/2C of two diode-connected devices in subthreshold), not a simulation.

## The drawn core

cmp_core is drawn by `layout/cmp_core.tcl` (`make layout`), 26.1 × 71.3 µm, with the input pair as
a common-centroid cross-quad with dummies, the cross pairs interleaved, and the DAC as four rows of
shared-diffusion strips whose bits sit on the array's centre for p and for q, p and q mirror images,
inside a substrate-tie ring. It is DRC clean in the kit's KLayout deck and matches its schematic in
LVS (`signoff run signoff/cmp_core.toml`, SIGNOFF PASS in the clean-clone run of 2026-12-24). The
extraction puts about 20 fF of wiring on each of p and q and 19 fF on dp and dn; that wiring is the
latch's integration capacitance.

![cmp_core layout](cmp_core_layout.png)

## Offset before and after trim

Before trim the latch's threshold is its raw offset: 0.6 to 5.6 mV over the two dies at ss and ff in
the trim run above (σ of 3.2 mV over eight dies in hand-run sizing decks at 27 °C and 1.2 V, on the
schematic before drawing, not kept). After the search at 27 °C and 1.2 V the residual is within
half a step, and over the 3 × 3 grid of supply and temperature the trimmed offset stayed within
0.06 to 0.94 mV on those four dies (extracted core). The row offset_trimmed takes eight dies at
every corner. In the whole circuit the trim code sits up to two steps from the combined search on
some dies (`signoff/pending`, trim_mode_offset), which a read's offset carries too.

## Bench run times

From the clean-clone run of commit 9463b49 (`bash .ci/run`, 2026-12-24, 91 minutes on 8 cores, both
configurations side by side), written by `tools/bench_cost.py` into `docs/records/ci_cost.md`:

| bench | runs in a sign-off | core-minutes | longest run |
|---|---|---|---|
| chip | 6 (3 corners × 2 dies) | 186 | 33 min |
| enrol | 24 (3 corners × 8 dies) | 302 | 16 min |
| trim | 216 | 165 | 1.7 min |
| trim on the drawn core alone (cmp_core configuration) | 54 | 71 | 2.5 min |
| settle | 8 (slow) | 27 | 3.5 min |
| flow | 1 | 3 | 3 min |
| flush, power, standby | 3, 1, 1 | 4 | under a minute |

About 760 core-minutes in all against the 200 aimed at (DR-19, open); the enrolment's array deck at
nine conditions is three quarters of an enrolment die. That run ended SIGNOFF FAIL on two decision
decks that stopped with 'timestep too small' (docs/failures.md); the fallback that answers it was
tried on those dies' runs, not in a second whole run.
