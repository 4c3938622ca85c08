# Design review table

Each entry of the design reviews of the architecture, the test or run that shows it fixed, and its
state. Figures name the run that made them; a state of "open" is also a row of `signoff/pending`.
The sign-off run named as "the sign-off run" is the one of the README's table of results.

## First review of the architecture

| entry | fix in the design | test or run | state |
|---|---|---|---|
| DR-1 trim sign | bit i puts its units on q when 1, so the threshold rises with the code | trim bench prints `thr0_mv` and `thr63_mv` at 27 °C and 1.2 V; the model's step is (thr63 − thr0)/63 from its block simulations at the corner, so the FSM, hd and model-enrol benches take the sign from the circuit, and the FSM testbench fails on a reversed one | shown on the drawn core: thr0 −45 to −40 mV and thr63 +33 to +42 mV at ss, tt and ff (`signoff sim signoff/cmp_core.toml trim --corner tt,slow,fast --samples 2 --at vdd=1.2 --at temp=27`, 2026-12-24) |
| DR-2 half-step residual | th adds half a step on p during the search only | trim bench prints `resid_mv` at 27 °C and 1.2 V for every die | shown on the drawn core: −0.52 to +0.52 mV against a 1.18 to 1.34 mV step (same run) |
| DR-3 settling, slow and cold | stack at L = 0.18 µm; the bus now carries the larger input pair of DR-18 | settle bench: every pair of each die for 1 µs, largest drift printed | not yet run to its end with the drawn core: the clean-clone run of 2026-12-24 was stopped before it |
| DR-4 bus leakage, fast and hot | hv flush devices; the test gates of DR-13 are lv and their off leakage is counted | bus leakage against the selected cell's current | open: the idle cells alone leak about 0.5 nA each at 85 °C through their two off devices, 1.3 to 1.7 % of the cell's DC current at 0.5 V |
| DR-5 chip against combined benches | chip transient at the corner's own conditions, noiseless reference of the same die, one-step guard band, die signatures; the latch fires through clk_dly after the test gates and the selected cells are off, and the latch bench's bus matches the array's (30.4 against 30.7 fF) | chip bench prints `errors`, guard-band pairs, both signatures | open: after three attempts (docs/failures.md) tt dies 1 and 2, slow die 2 and fast die 1 agree with the combined search within a code, slow die 1 and fast die 2 trim two and three codes away, one error each, every answer agreeing (hand runs of 2026-12-24); equal signatures in both decks |
| DR-6 standby with the clock stopped | standby is the clock stopped high, latch tail off, hv line drivers | standby bench at the fast corner; the planted fault `tail_gate_on_dn` must fail it | shown: 30.2 nA at fast, 85 °C, 1.32 V with the drawn core (`signoff sim signoff/sawgrass.toml standby power --corner fast,tt`, 2026-12-24); the fault gave 88 µA (same bench on a patched copy) |
| DR-7 step at each process | step 1.25 mV ± 5 % at the replica level at 27 °C and 1.2 V | trim bench prints `step_mv` and `span_mv` | see DR-16 |
| DR-8 trim common mode | two replica cells on vrep | enrol bench prints `replica_mv` beside `pair_cm_mv` at 27 °C and 1.2 V | enrol prints both; not read out in this session's runs |
| DR-9 MOS-gate DAC units | NMOS gate-capacitor units with switched gates, no MIM | power bench | shown: 5.27 µW at tt with the drawn core (same run as DR-6) |
| DR-10 offset drift of the trim | step drift f measured over the grid | trim bench prints `vos_raw_mv` and `step_mv` at the replica level of 27 °C and 1.2 V, and the trimmed offset at every condition | trimmed offset under 0.61 mV at fast, 85 °C, 1.32 V and under 0.52 mV at tt, 85 °C, both supplies (trim runs of 2026-12-24, two dies); the step and the raw offset at the other eight conditions are not printed, to halve the bench's cost |
| DR-11 CI budget | enrol decks are prefixes without the logic | run time of one enrol die in the datasheet | see DR-19 |
| DR-12 pair σ | cells near minimum size | enrol bench prints `pair_sigma_mv` | open: 39 to 44 mV at tt in the first cut; the 45 mV sizing target is not reached |

## Second review of the plan

| failing case | severity | fix | covered by |
|---|---|---|---|
| The trim code is cleared by `rst_n` at every power-down, and the controller had no way to read it out or load it back; at a mid-scale code the threshold moves about 8 steps from its enrolled value | high | `puf_ctrl` has a `trim_code` output and a `trim_load`/`trim_in` input; the host stores the code with the mask and restores it after reset | the FSM testbench and the whole-circuit transient reset the controller between enrolment and reading and restore the code |
| The settle bench read pair 0 alone, so the row could pass while a pair with a larger difference drifts more | high | the settle bench evaluates every pair of the die for 1 µs and reports the largest drift | row settle, slow corner, eight dies |

## Review of the first landing

| entry | fix in the design | test or run | state |
|---|---|---|---|
| DR-13 test switches at fast | CMOS transmission gates of 0.3/0.13 µm lv devices, their complement made in puf_array by an hv inverter; clk_dly holds the latch's firing until both gates are off | the array deck prints `test_dv_mv`, `v1_vrep_mv` and `v2_vrep_mv` at the sampling edge in test mode at every condition; a test-mode copy of the flush deck prints chr and chrb as the tail turns on | the gates conduct: V1 − V2 in test mode under 0.27 mV and each bus within 1.2 mV of vrep at fast (enrol, fast dies 1 and 2, 2026-12-24); chrb is at the supply and chr at ground when the tail turns on, 0.40 to 1.37 ns after chrb crosses half the supply, at every corner; row function at fast is under DR-5 |
| DR-14 latch noise | transient estimate: seeded trrandom sources sized from .noise in a real decision, σ from the fraction of ones; bus charging noise added; the .noise figure printed beside it | noise bench at each corner; the enrolment judge draws from the same estimate at each condition | shown as estimates: 0.62, 0.49 and 0.71 mV rms at tt, slow and fast, beside 0.60, 0.55 and 0.62 mV from .noise (`signoff sim signoff/sawgrass.toml noise`, 2026-12-24); no row reads the noise bench, so CI does not run it; a version at the die's replica level, on the array's buses and clocked through clk_dly was taken out again, since its operating points needed gmin stepping and its model deck stopped at the kit's fs and sf corners in the clean-clone run of commit 1320e56 (open, noise_level) |
| DR-15 offset at the real level | the trim bench searches at the die's replica level at 27 °C and 1.2 V and reads at the replica level of the row's condition, from one array deck of the same die | trim bench prints `level_trim_mv` and `level_read_mv` beside `vos_mv` | shown: levels of 235 to 250, 387 to 403 and 531 to 550 mV at ss, tt and ff at 27 °C and 1.2 V on the drawn core, 715 mV at fast, 85 °C, 1.32 V on the schematic (trim runs of 2026-12-24 named in docs/failures.md) |
| DR-16 step and span at the real level | input pair 2.4/1.5 µm, DAC units 0.15/0.19 µm, no integration MIM: the drawn wiring of p and q is the integration capacitance | trim bench prints `step_mv` and `span_mv` at the replica level | on the drawn core 1.31 to 1.34 mV (ss), 1.28 to 1.32 mV (tt), 1.18 to 1.23 mV (ff) on two dies (DR-1's run): mostly inside 1.25 mV ± 5 %, with one die at ss and one at ff just outside; open |
| DR-17 flush before the decision | FL = NOR(clk, NOR(outp, outn)): the flush is released by the decision | flush bench prints `fl_margin_ns` (outputs split to FL rising) at every corner and hot at each supply | shown: FL rises 0.45 to 0.83 ns after the first output crosses half the supply, at tt, slow, fast and hot at each supply (flush runs of 2026-12-24); the array and settle decks hold the latch in reset for cost and take FL from fl_drv on a replayed decision (DR-31) |
| DR-18 raw offset σ | input pair 3.6 µm² each, PMOS cross pair 3/0.6 µm, NMOS cross pair 1/0.3 µm | trim bench prints `vos_raw_mv` at the real level | open: 3.2 mV over eight dies in the hand-run sizing decks (not kept); on the drawn core −4.3 to +1.8 mV over two dies a corner, not yet eight |
| DR-19 CI cost | longest rows first; decision transients at a 300 ps step (every decision as at 60 ps); KLU in the array, replica and settle decks (same reads to 1 µV); one test-mode cycle in the replica deck; the settle deck without stdcell buffers and ch_drv input stages; narrower bisection spans at the same resolution; a deck that several runs of one sign-off need for the same die runs once and the others read its log (`tb/spice.py` run_once: the search through the test path for the enrolment, trim and chip benches, the enrolment's array deck for the trim bench's levels, one replica deck over the grid for the drawn core's trim) | each bench's core-minutes and the wall time of the clean-clone run, in the datasheet | open: 611 core-minutes and 78 minutes on 8 cores in the clean-clone run of commit 1289139, against 996 and 128 minutes in that of commit e27ab8a, whose machine ran the same simulations 1.25 to 1.36 times as long (docs/records/ci_cost.md), against 200; the whole-circuit transients (268) and the enrolment (235, three quarters of each die the array deck at nine conditions, whose extracted core held in reset costs as much as the rest) are most of it |

## Review of the landing of the drawn core, the model and the flow

| entry | fix in the design | test or run | state |
|---|---|---|---|
| DR-20 chip bench fired before the test gates | the co-simulated logic's outputs land 5 ps after its input events, with the clock and resp events as breakpoints so no step passes one; `sel & clk` and `test & clk` are kit and2 cells on the macro's clock net, as the flow builds them; the transient runs at the header's reltol 1e-4, since at 1e-3 the step through a decision sat at the 0.4 ns cap and the cap decided whether tt die 2 went through | the chip bench prints `t_tgb_clkd_ns` and `t_ch_clkd_ns`, the least time over the whole transient from the test gates' tgb rising and from the selected CH falling to clkd's fall; `make record-chip` runs eight dies of seeds of its own at each corner | both positive on every transient: 1.42 to 2.07 ns from tgb and 1.18 to 1.73 ns from CH at tt and fast (`signoff sim signoff/sawgrass.toml chip --corner tt,slow,fast --samples 2`, 2026-12-25); function_tt met and function open on fast die 1 alone (one error, code 26 against the test path's 25) in the clean-clone sign-off run of commit c33f47f; the 24-die record is not run (open, chip_record) |
| DR-21 the latch fired on a delay that raced the lines | clk_dly is a clock-gated wide NOR with a tap at the far end of every CH line, on CHR and on tgb through an inverter: clkd = clk OR NOT idle, so the fire waits for the lines themselves; the test gates take tg (the input of CHR's driver), so they are off before the replica stops | line-fire deck (`tb/linefire.sp`, the project's row line_fire, at least 0.3 ns) at tt, slow and fast at −25, 27 and 85 °C, a read and a test cycle with the logic on time and 1 ns late | shown: 0.97 to 3.26 ns (least at fast, −25 °C, 1.32 V), (`signoff sim signoff/sawgrass.toml linefire --corner tt,slow,fast --at temp=-25,27,85`, 2026-12-25); with FL tapped since DR-26's fix, the line-fire deck's `reset_ns` is the reset after FL's rise in the low phase, 0.23 to 0.77 ns (same bench, 2026-12-25), and the fire 1.22 to 4.04 ns after the last line |
| DR-22 no headroom at the top of the input range | input pair 4.8/0.75 µm (same 3.6 µm² as 2.4/1.5, four times the W/L), DAC units 0.15/0.21 µm to hold the step; the latch bench's decision window counts from clkd's fall and ends at 37 ns, where FL must have risen | decision bench on the drawn core (`tb/decision.py`), the project's row decision (at most 25 ns) at tt, slow, fast and fs and sf at 85 °C/1.32 V and −25 °C/1.08 V, two dies, inputs at the die's replica level there | shown: 5.15 to 11.05 ns (fs, 85 °C, 1.32 V at worst), against 10.3 to 27.4 ns with the first core (27.4 ns at fast); cmp_core SIGNOFF PASS in the clean-clone sign-off run, and in `signoff run signoff/cmp_core.toml` of 2026-12-25 with 5.1 to 11.2 ns; 25.6 ns at fs with the inputs held at 0.8 V, above the replica level there (0.63 to 0.65 V), hand run |
| DR-23 idle leakage against the sampling-edge current | not yet changed | the array deck is to print each bus's idle current and its ratio at fast, 85 °C, 1.32 V | open (bus_leakage) |
| DR-24 trimmed offset read at the bench's code | the trim bench (and the enrolment and the chip bench's reference) searches through the die's own test path: the whole of sawgrass_top in test mode, chr_en from a kit and2, one read cycle a trial from a flushed start (`tb/search.py`); offset_trimmed reads the offset at that code | the trim bench prints `code` (the path's) and, at 27 °C and 1.2 V, `code_core` (the core's own search); the chip bench prints `code` (the transient's), `code_ref` (the path's at its own condition), `code_trim` (the path's at 27 °C, 1.2 V) and `code_core` | the test gates on chr moved V1 − V2 by 1.4 mV before the fire (docs/failures.md); with tg and the line detect the path and the core agreed on tt dies 1 and 2, and the transients sat within one code of the path on the six function dies (26/26 and 26/26 at tt, 25/24 and 25/25 at slow, 26/25 and 26/26 at fast); offset_trimmed at the path's code is −2.94 to +1.94 mV over 216 runs, met; the core's own search differs from the path by up to two codes on 14 of 24 dies (clean-clone sign-off run of commit c33f47f, 2026-12-25); the transient's one-code difference stays open (trim_mode_offset) |
| DR-25 the drawing's own offset, the DAC's linearity | the cause is found, not drawn out: the tail couples 0.38 fF to inn against 0.18 fF to inp (docs/failures.md) | nominal raw offset of the extraction against the schematic; `make record-dac` sweeps all 64 codes of the extracted core at tt, slow and fast at the replica level (`docs/records/dac_linearity.md`) | open (drawn_offset): +3.9 mV on the extraction against −2.4 mV on the schematic (`signoff sim signoff/cmp_core.toml trim --corner tt --samples 0`, 2026-12-25); the DAC record shows no missing code: monotonic on two dies at each corner, worst DNL −0.49 steps, worst INL 0.27 steps (2026-12-25) |

## Review of the landing of causal timing

| entry | fix in the design | test or run | state |
|---|---|---|---|
| DR-26 the latch's reset kicked both buses to −0.5 V | FL is held by a latch of its own in fl_drv (FL = NOR(clk, x), x = NOR(outp, outn, FL)) from the decision to clk's rise, and clk_dly resets the latch once FL, tapped at the array's far end by an hv device like the flush devices, has passed their threshold; at clk's rise only FL moves | kick bench (`tb/kick.py`, the project's row kick, at most 20 mV) at tt, slow, fast and the kit's fs (85 °C, 1.32 V) and sf (−25 °C, 1.08 V): each bus's minimum after clk's rise with the latch running and in a baseline of the same die (DR-32), the tail above each bus as FL falls through the flush devices' threshold, the selected CH's time to 90 %; the chip bench prints every read's V1 − V2 at the sampling edge beside the array deck's (rows running_dv and running_fl) | shown: the latch adds −0.8 to −1.8 mV (it takes the buses slightly less deep than the baseline); the buses reach −137 to −186 mV from FL's own kick, against −0.41 to −0.56 V before; the tail sits 327 to 435 mV above the buses as FL falls (`signoff sim signoff/sawgrass.toml kick`, nominal die, 2026-12-25); the comparison of the buses is under DR-31 |
| DR-27 the reference search at a looser tolerance | the search through the test path runs at the header's reltol 1e-4, as the transient does | the trim bench prints `code`, the chip bench `code`, `code_ref` and `code_trim` side by side | shown at fast: both dies give 26 at 27 °C and 1.2 V (`signoff sim signoff/sawgrass.toml trim --corner fast --samples 2 --at temp=27 --at vdd=1.2`, 2026-12-25); both transients trim to 25 at 85 °C, 1.32 V, the path's code there (`signoff sim signoff/sawgrass.toml chip --corner fast --samples 2`, 2026-12-25) |
| DR-29 the transient's cost is set by its step cap | not changed in this landing | one die before and after each cut with the same code and answers | open (ci_cost, chip_record): a 1 ns cap in place of 0.4 ns did not shorten the transient (fast dies 1 and 2 had run 110 of 151 cycles in 27 minutes, as at 0.4 ns, hand run of 2026-12-25, stopped there), so the step through the decisions and the logic's events, not the cap, sets the cost; the 24-die record waits for the cost cut |
| DR-30 an FL released by the outputs' reset races the pair's drain | the latch resets in the low phase once FL holds the buses (DR-26's fix); a latch that never decides is reset by clk's rise | kick bench, tail above each bus as FL falls through the flush devices' threshold (the kit's vth of a flush device at the corner, 529 to 767 mV), and the time from the decision to the reset and from the reset to the next rising edge | shown: the reset follows the decision by 0.7 to 1.6 ns and leaves 34.5 to 40.0 ns before the next rising edge at the five corners (same run as DR-26) |
| DR-31 a later release shortens the evaluation unseen | FL still falls at clk's rise; the array, settle and model-parameter decks take FL from fl_drv on a decision replayed through kit buffers, and their lines from sel & clk through kit and2 cells and a port buffer, as the chip bench's | rows running_dv (V1 − V2 at the sampling edge, transient against array deck, every read of the function dies) and running_fl (CH's half rise to FL's fall, mean of 32 reads, slow); `make record-running` (`docs/records/running_vs_array.md`); settle rerun on its eight slow dies | the record's runs give 0.004 mV (tt) and 0.13 to 0.16 mV (slow) on V1 − V2 and 0.045 ns at slow on the delay; the settle row misses with the circuit's start (1.39 to 2.37 mV over the eight slow dies, `signoff/pending`) |
| DR-32 a baseline held in reset never flushes | the kick bench's baseline replays the running deck's decisions into fl_drv through kit buffers | kick bench: the baseline's bus minimum against the running deck's | shown: the baseline's minimum lies 0.8 to 1.8 mV below the running deck's at the five corners (same run as DR-26) |
