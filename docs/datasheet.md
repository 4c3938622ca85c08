# sawgrass-key datasheet

sawgrass-key gives one response bit for each of its 32 cell pairs. A read raises the selected pair's
challenge line (CH) for the 50 ns high phase of the 10 MHz clock. Each cell is two sg13_lv NMOS
stages in series from CH, so its output charges the bus (V1 for cell A, V2 for cell B) towards CH
minus two thresholds, largely in subthreshold. On the falling clock edge the PMOS-input StrongARM
latch compares V1 − V2 with its threshold, CH falls so that the buses float through the decision,
and the flush line (FL) rises once an output of the latch has switched and discharges both buses
within a nanosecond. FL is held by a latch of its own in `fl_drv` from that decision until the next
rising clock edge. The latch's clock comes from `clk_dly`, which watches the lines themselves: a
clock-gated wide NOR with one small tap at the far end of every CH line, on CHR, on the test gates'
control and on FL. clkd falls only once clk is low and every line is off, whatever the delay of the
logic or its routing, and rises again (the latch's reset) once FL has passed the flush devices'
threshold at the array's far end, so the input pair's channel charge drains onto buses that the
flush devices hold at ground. At the rising clock edge FL falls and nothing in the latch moves, and
the buses start from FL's own kick. A latch that never decides sets no FL and is reset by clk's rise.
The latch fires 1.2 to 4.0 ns after the last line has fallen at every corner of process
and temperature, with the logic's outputs on time or 1 ns late. The SR latch holds the answer, and
the controller registers it at the next rising edge. A decision 2 mV from the threshold takes 5 to
11 ns from clkd's fall at the array's level, at tt, ss, ff and the kit's fs and sf corners.

The latch's offset is trimmed by a 6-bit binary-weighted DAC of MOS gate capacitors on its
integration nodes p and q. Bit i puts 2^i units on q when it is 1 and their twins on p when it is 0,
so the threshold rises with the code. The units are 0.15/0.21 µm NMOS gates, and the wiring of p and
q (about 20 fF each in the drawn core) is the rest of the integration capacitance. In test mode
both buses are tied to the replica stack (two cells in parallel on CHR) by CMOS gates on tg, the
input of CHR's driver (test & clk), so the gates are off two stages before the replica stops and the
latch decides on floating buses at the replica's level, as in a read. The controller runs a
successive-approximation search from the MSB,
reading each trial code five times and keeping the bit on three answers of five. During the search
th adds half a step on p, so the residual is within half a step.

Enrolment is done at 27 °C and 1.2 V at each die's own process. Every pair is read at the trim code
plus seven steps and minus seven steps; a pair whose answers differ is masked, and the answer of the
others is their reference. The host stores the mask and the trim code (read from `trim_code`), and
restores the code after each reset with `trim_load`, since `rst_n` clears it.

## Operating range and timing

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | −25 to 85 °C |
| process | ss, tt and ff of the kit's MOS corners (slow: ss, wcs passives; fast: ff, bcs); the latch's decision time also at fs and sf, 85 °C/1.32 V and −25 °C/1.08 V |
| clock | 10 MHz, 50 ns high (evaluation), 50 ns low (decision and flush) |
| trim and enrolment | 27 °C and 1.2 V, at the die's own process |

A read takes two clock cycles of puf_ctrl and one evaluation of the array:

| cycle | clk high (evaluation) | clk falling edge | clk low |
|---|---|---|---|
| 1 | `chal` is registered as `sel` on the falling edge before | | |
| 2 | CH[k] = sel & clk rises, FL falls, V1 and V2 charge from the flushed level; the latch has been in reset since the flush | CH falls, and the latch fires after it, through clk_dly, on floating buses | the SR latch holds `resp`; FL rises within 1 ns of the decision and flushes both buses, and the latch resets once FL is high |
| 3 | `resp_q` is registered on the rising edge | | |

The trim search runs in test mode: every cycle CHR evaluates instead of a CH line, both buses follow
the replica through the test gates, and th adds half a step. Each of the six bits is read five times
from the MSB (30 cycles, and one first cycle whose answer is dropped), and a bit stays when three of
five answers are 1. Enrolment reads each pair twice, with `margin` at 01 (code + 7) and 10 (code − 7);
the host masks a pair whose two answers differ. In standby the clock is stopped high and every
challenge is low: the latch is in reset with its tail off, FL is low, and only leakage flows.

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
| replica level at 27 °C, 1.2 V | 244 and 259 mV (ss), 392 and 409 mV (tt), 534 and 553 mV (ff), dies 1 and 2 | trim, `signoff sim signoff/cmp_core.toml trim --corner tt,slow,fast --samples 2 --at vdd=1.2 --at temp=27` (2026-12-25, the core's own search) |
| replica level at 85 °C, 1.32 V, fast | 697 to 717 mV | trim, `signoff sim signoff/sawgrass.toml trim --corner slow,fast --samples 2 --at vdd=1.08,1.2,1.32 --at temp=-25,27,85` (2026-12-25, the search through the test path, each level from a replica deck of its own) |
| trim step at the replica level, 27 °C, 1.2 V | 1.246 and 1.228 mV (ss), 1.308 and 1.277 mV (tt), 1.265 and 1.215 mV (ff), dies 1 and 2, all inside 1.25 mV ± 5 % | trim, the run of the replica level's row |
| span, half of thr63 − thr0 | 38.3 to 41.2 mV | same run |
| raw offset (threshold at code 31.5), 27 °C, 1.2 V | 5.9 and 6.9 mV (ss), 5.6 and 6.4 mV (tt), 5.1 and 5.9 mV (ff); +3.9 mV on the nominal die, −2.4 mV on its schematic (`signoff/pending`, drawn_offset) | same run, and `--samples 0` with and without `--schematic` |
| residual after the core's own search | −0.44 to +0.56 mV | same run |
| trimmed offset over the 3 × 3 grid at the code of the test path | 0.06 to 2.44 mV at ss and ff, two dies each (the largest at ss, 85 °C, 1.32 V) | trim, the run of the fast replica level's row |
| flush time after FL crosses half the supply | 0.29 to 0.65 ns (fast to slow; 0.35 and 0.52 ns at fs, 85 °C, 1.32 V and sf, −25 °C, 1.08 V) | flush, the clean-clone sign-off run of commit 1320e56 (2026-12-25) |
| FL rising after the first output crosses half the supply | 0.44 to 0.92 ns (fast to slow; 0.50 ns at fs, 0.70 ns at sf) | flush, same run |
| latch decision with the inputs tied (a near-tie), from clk's fall | 10.1 ns (tt), 11.3 ns (slow), 13.0 ns (fast), 14.5 ns (fs, 85 °C, 1.32 V), 8.5 ns (sf, −25 °C, 1.08 V) | flush, same run |
| analog power of sawgrass_top, one read a cycle | 4.81 µW (tt) | power, the clean-clone sign-off run of commit 1320e56 (2026-12-25) |
| standby current | 34.1 nA (fast, 85 °C, 1.32 V) | standby, the clean-clone sign-off run of commit 1320e56 (2026-12-25) |
| latch fires after the last line falls / resets after FL rises | 1.22 to 4.04 ns (least at fast, −25 °C), the logic on time or 1 ns late / 0.23 to 0.77 ns | linefire, the clean-clone sign-off run of commit 1320e56 (2026-12-25) |
| each bus's least level after clk rises (FL's own kick), with the latch running / what the latch adds | −165 mV (tt), −137 mV (slow), −185 mV (fast), −176 mV (fs, 85 °C, 1.32 V), −140 mV (sf, −25 °C, 1.08 V) / −0.8 to −1.8 mV | kick, nominal die, the clean-clone sign-off run of commit 1320e56 (2026-12-25) |
| latch tail above the buses as FL falls through the flush devices' threshold; selected CH at 90 % after clk rises | 383 mV and 3.07 ns (tt), 435 mV and 1.80 ns (slow), 327 mV and 3.26 ns (fast), 386 mV and 4.22 ns (fs), 372 mV and 1.24 ns (sf) | kick, same run |
| decision 2 mV from the threshold, from clkd's fall, at the replica level | 7.1 and 7.4 ns (tt), 6.4 and 6.5 ns (ss, −25 °C, 1.08 V), 9.8 and 10.6 ns (ff, 85 °C, 1.32 V), 10.4 and 11.2 ns (fs, 85 °C, 1.32 V), 8.2 and 8.8 ns (fs, −25 °C, 1.08 V), 6.0 and 6.2 ns (sf, 85 °C, 1.32 V), 5.1 and 5.3 ns (sf, −25 °C, 1.08 V) | decision, `signoff run signoff/cmp_core.toml` (2026-12-25), dies 1 and 2 |
| DAC linearity at the replica level | monotonic, worst DNL −0.49 steps (at the MSB), worst INL 0.27 steps | `make record-dac`, `docs/records/dac_linearity.md` (2026-12-25) |
| logic after the kit's OpenROAD flow | 0 routing violations, setup slack 12.93 ns (slow), hold slack 0.0067 ns (fast), 5 % derate | flow, `signoff sim signoff/sawgrass.toml flow` (2026-12-24) |
| pair σ of V1 − V2 | 44.6 and 39.6 mV (tt, dies 1 and 2) | enrol, `signoff sim signoff/sawgrass.toml enrol --corner tt --samples 2` (2026-12-25) |
| masked pairs | 25.0 and 12.5 % (tt, dies 1 and 2), no flips | enrol, same run |
| latch and bus noise, input-referred, transient estimate | 0.62 mV (tt), 0.49 mV (slow), 0.71 mV (fast), each ±15 % | noise, `signoff sim signoff/sawgrass.toml noise --corner tt` and slow, fast (2026-12-24); the .noise figure beside it is 0.55 to 0.62 mV, on the first drawn core (2.4/1.5 µm input pair); not rerun since |

The power figure and the specification's power row count the analog supply alone. puf_ctrl's own
power is not included and has not been measured, and its flip-flops, the trim search's among them,
are clocked in every cycle, reads included.

Both noise figures are estimates: ngspice has no periodic noise analysis, and its devices are silent
in a transient, so the noise bench adds seeded sources sized from .noise at the integration point and
takes σ from the fraction of ones around the threshold. The bus's own charging noise is a physical
estimate (m·kT/2C of two diode-connected devices in subthreshold), not a simulation.

## The drawn core

cmp_core is drawn by `layout/cmp_core.tcl` (`make layout`), 26.1 × 72.5 µm, with the input pair
(4.8/0.75 µm, two units a side) as a common-centroid cross-quad with dummies, the cross pairs interleaved, and the DAC as four rows of
shared-diffusion strips whose bits sit on the array's centre for p and for q, p and q mirror images,
inside a substrate-tie ring. It is DRC clean in the kit's KLayout deck and matches its schematic in
LVS (`signoff run signoff/cmp_core.toml`, SIGNOFF PASS in the clean-clone run of 2026-12-24). The
extraction puts about 21 fF of wiring on each of p and q and 19 fF on dp and dn; that wiring is the
latch's integration capacitance. The tail's coupling to the two inputs is not matched (0.38 fF to inn,
0.18 fF to inp), which adds about 4 mV to the nominal die's raw offset (`signoff/pending`,
drawn_offset).

![cmp_core layout](cmp_core_layout.png)

## Offset before and after trim

![raw and trimmed offset](offset_trim.png)

The plots of this section come from the clean-clone sign-off run of commit c33f47f (`bash .ci/run`,
2026-12-25; `make plots`, `tools/plots.py`), in which cmp_core is simulated from its extraction in
every row and the array, the drivers, the SR latch and clk_dly from their schematics. Die n is the
same mismatch draw at tt, slow and fast, so each plot holds eight independent dies at three process
corners. Every run of the trim and enrolment benches finished.

Before trim the latch's threshold is its raw offset, the threshold at code 31.5 at the replica level
of 27 °C and 1.2 V: +1.6 to +8.4 mV over 24 dies, mean +5.9 mV and σ 1.7 mV (means of +5.9, +6.5
and +5.3 mV at tt, slow and fast), positive on every die; the drawing adds about 4 mV of it
(`signoff/pending`, drawn_offset). The trim bench searches through the die's own test path, the
code that the chip picks, and reads the offset at that code at the nine supply and temperature
points: −2.94 to +1.94 mV (σ 1.05 mV over 216 runs), the largest at fast die 8 at 85 °C and 1.32 V.
In that run each point was read at the level of a replica deck of its own. The bench now reads it at the
replica level that the enrolment's array deck of the same die gives there, in the cycle after its 32
reads; this moved the level by up to 0.33 mV and left each of the 18 offsets of tt dies 1 and 2
unchanged (`signoff sim signoff/sawgrass.toml trim --corner tt --samples 2`, 2026-12-26), and moved 4
of the 216 offsets by one bisection step (0.125 mV) in the clean-clone run of commit 1289139 against
that of commit e27ab8a.
The limit is ±4 mV. The core's own search at the replica level gives the same code on 10 of the 24
dies and differs by one or two codes on the rest, most often one higher; the whole-circuit transient sat within one code of the
test path on the six function dies (`signoff/pending`, trim_mode_offset).

![threshold against trim code](threshold_code.png)

The step is 1.23 to 1.31 mV at tt, 1.18 to 1.25 mV at slow and 1.17 to 1.27 mV at fast
(`signoff/pending`, trim_step), and the trimmed codes are 25 to 29, below the middle code as the
positive raw offset requires. The DAC is monotonic at every code on two dies at each corner, with a
worst DNL of −0.49 steps at the MSB (`docs/records/dac_linearity.md`, `make record-dac`).

![pair differences and the trim window](pair_window.png)

V1 − V2 at the sampling edge of the 32 pairs has σ of 31 to 49 mV a die, 40.1 mV on average over the
24 dies (`signoff/pending`, pair_sigma).

![masked pairs and flips](flips_masked.png)

The mean masked fraction is 19.5 % at tt, 19.1 % at slow and 18.8 % at fast, under the 25 % limit
and above the 15 % stretch; the most a die masks is 28.1 %, and the limit applies to the mean of
eight dies. No unmasked bit flipped on any of the 24 dies at any of the nine read conditions.

## The model

`model/puf_model.sv` is a real-number SystemVerilog model of the macro at one process, supply and
temperature. Its parameters are not fitted: `tb/model_params.py` simulates the blocks at that
condition, in the run's own folder, and writes them into a file that the model's `load` task reads.

Each cell device is diode-connected with its bulk at ground, so its source voltage at a current I is

    Vs = S(Vg − e, ln I − ln factuo),   e = delvto + SW·(w − W) + SL·(l − L)

where S is the simulated source voltage of the nominal device (gate 0.2 to 1.4 V in 10 mV, current
1 pA to 100 µA in quarter decades, interpolated bilinearly), delvto, factuo, w and l are the device's
drawn parameters (the four that the kit draws for sg13_lv_nmos), and SW and SL are the simulated
equivalent gate shifts per metre of width and length. A cell on a line at VDD gives
x = S(VDD − e1, u − ln f1) and V(u) = S(x − e2, u − ln f2) with u = ln I. Its bus starts from the
flushed level and obeys

    C(V)·dV/dt = I − Ileak(V)

over the evaluation time T, integrated in u: dt = C(V)·dV / (I − Ileak(V)). C(V) and Ileak(V) are
the simulated capacitance (AC at 1 MHz) and leakage of a bus with the array idle and cmp_core in
reset, and T runs from the later of CH rising and FL falling to the sampling edge (a one-read
transient of ch_drv, fl_drv and the array). The replica's two stacks charge vrep and both buses
together. The comparator answers 1 when V1 − V2 + n > vos + STEP·(code − 31.5 − th/2): vos is the
simulated threshold at code 31.5 with th on at the replica level of the condition, plus a drawn
input-pair mismatch (√2 times the kit's sg13_lv_pmos delvto sigma over the pair's area, 1.64 mV),
STEP is the signed step (thr63 − thr0)/63 from the same decks, so the model takes the sign of the
trim from the circuit, and n is gaussian with the noise bench's transient estimate at that level.

The model is valid within its tables, for a cell charging a flushed bus with its line at VDD. The
cells are quasi-static (node x and the line's edge, both settled within a nanosecond of the 50 ns
evaluation, are not modelled), the bus capacitance is taken at the common voltage of both buses, and
the offset and step are those at the replica level, not at each pair's own common mode.

| parameter at tt, 27 °C, 1.2 V | value |
|---|---|
| evaluation time T | 49.57 ns |
| bus capacitance at 0.4 V | 30.1 fF |
| width and length shift SW, SL | +0.114 mV/nm, −0.726 mV/nm (a longer device conducts more: the halo) |
| threshold at code 31.5 (nominal die) | 3.63 mV |
| step | 1.265 mV |
| noise, latch and buses | 0.74 mV rms |
| replica level | 415 mV |

These come from `signoff sim signoff/sawgrass.toml hd --corner tt` (2026-12-24, schematic array and
drivers, extracted cmp_core).

### Agreement with the transistors

The agree bench reads a die through the array deck at 27 °C and 1.2 V, prints the four parameters
that ngspice drew for each of its 132 cell devices, and gives them to the model. Over the 32 pairs of
each of the two tt dies the worst |dV(model) − dV(transistors)| / max(2 mV, 10 % of |dV|) is 0.63
and 0.78 in the clean-clone run of commit c33f47f (0.65 and 0.78 in the run below; row model_agree, at most 1), the worst error 1.55 and 1.88 mV. The model's common mode sits
10.2 to 10.5 mV above the array's and its replica level 12.9 to 13.3 mV above, a shift that both
buses share (`signoff sim signoff/sawgrass.toml agree --corner tt --samples 2`, 2026-12-24).
With the planted fault cell_bulk_on_source (M2's bulk on its source, a label slip in the cell) the
array's pairs move away from the model's and the ratio is 1.18 and 1.39 on the same dies, so the row
fails (`signoff run signoff/sawgrass.toml --only faults`, 2026-12-24).

### Uniqueness

The hd bench draws 500 dies with the kit's statistics (seeds 1, 8, 15, ...), trims each by the search
of trim_fsm and reads every pair once at the code, both at the corner's own supply and temperature
(the record of `make model-enrol` below trims at 27 °C and 1.2 V as the procedure does). At tt the mean inter-die Hamming distance is
49.99 % with a spread of 8.85 % between two dies, and every pair's fraction of ones lies between
45.2 and 55.4 % over the 500 dies, within the 2.2 % sigma that 500 dies leave by chance, so no pair shows a bias of the structure.
At slow (1.08 V, −25 °C) the distance is 49.99 % (pairs 44.6 to 55.0 % ones) and at fast (1.32 V,
85 °C) 49.99 % (45.2 to 55.2 %). Row uniqueness asks for 45 to 55 % (`signoff sim
signoff/sawgrass.toml hd --corner tt`, and `--corner slow`, `--corner fast`, 2026-12-24).

### The whole procedure on the model

`make model-enrol` simulates the blocks at the nine supply and temperature points of each process,
then draws 500 dies (seeds 1, 8, 15, ...), trims each by the 3-of-5 search and enrols it at code ± 7
at 27 °C and 1.2 V, and reads every pair at the code at all nine points. No unmasked bit flipped on
any of the 1500 dies. The masked fraction averages 17.2 % at tt, 17.4 % at slow and 15.8 % at fast,
with 41, 42 and 29 dies of 500 above 25 % (at most 37.5 %); no die's code ± 7 leaves 0 to 63 (codes
25 to 34). The model draws each die's raw offset from the input pair alone and keeps it over the
grid, so the offset's drift over supply and temperature is the nominal die's (`signoff/pending`,
model_offset). The record, with every die, is `docs/records/model_enrol.md` (2026-12-24).

## Bench run times

From the clean-clone run of commit 1289139 (`bash .ci/run`, 2026-12-26, 78 minutes on 8 cores and 611
core-minutes of CPU, both configurations side by side), written by `tools/bench_cost.py` into
`docs/records/ci_cost.md`:

| bench | runs in a sign-off | core-minutes | longest run |
|---|---|---|---|
| chip | 6 (3 corners × 2 dies) | 268 | 54 min |
| enrol | 24 (3 corners × 8 dies) | 235 | 12 min |
| trim, the search through the test path | 216 | 31 | 0.7 min |
| trim on the drawn core alone (cmp_core configuration) | 54 | 41 | 1.6 min |
| decision (cmp_core configuration) | 14 | 8.5 | 0.9 min |
| settle | 8 (slow) | 29 | 3.9 min |
| linefire | 9 | 15 | 2.8 min |
| hd | 5 | 14 | 3.0 min |
| kick | 5 | 9.0 | 2.2 min |
| agree | 2 | 2.5 | 1.2 min |
| flow, fsm_tb | 1, 1 | 3.3 | 2.1 min |
| flush, power, standby | 5, 1, 1 | 3.1 | 0.9 min |

About 660 core-minutes in the run folders, against the 200 aimed at (DR-19, open, `signoff/pending`
ci_cost); the whole-circuit transient at reltol 1e-4 and the enrolment's array deck at nine conditions
are most of it. A deck that several runs of one sign-off need for the same die runs once and the others
read its log: the search through the test path (once a die, in place of ten times), the enrolment's
array deck for the trim bench's levels, and one replica deck over the grid for the drawn core's trim.
The trim times hold the waits for those decks. In the run of commit e27ab8a (128 minutes, 996
core-minutes) the machine ran the unchanged chip, enrolment and settle simulations 1.25 to 1.36 times
as long as here. `make model-enrol`
takes about 40 minutes on three cores.
