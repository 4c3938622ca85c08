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
| DR-14 latch noise | transient estimate: seeded trrandom sources sized from .noise in a real decision, σ from the fraction of ones; bus charging noise added; the .noise figure printed beside it | noise bench at each corner; the enrolment judge draws from the same estimate at each condition | shown as estimates: 0.62, 0.49 and 0.71 mV rms at tt, slow and fast, beside 0.60, 0.55 and 0.62 mV from .noise (`signoff sim signoff/sawgrass.toml noise`, 2026-12-24); no row reads the noise bench, so CI does not run it |
| DR-15 offset at the real level | the trim bench searches at the die's replica level at 27 °C and 1.2 V and reads at the replica level of the row's condition, from one array deck of the same die | trim bench prints `level_trim_mv` and `level_read_mv` beside `vos_mv` | shown: levels of 235 to 250, 387 to 403 and 531 to 550 mV at ss, tt and ff at 27 °C and 1.2 V on the drawn core, 715 mV at fast, 85 °C, 1.32 V on the schematic (trim runs of 2026-12-24 named in docs/failures.md) |
| DR-16 step and span at the real level | input pair 2.4/1.5 µm, DAC units 0.15/0.19 µm, no integration MIM: the drawn wiring of p and q is the integration capacitance | trim bench prints `step_mv` and `span_mv` at the replica level | on the drawn core 1.31 to 1.34 mV (ss), 1.28 to 1.32 mV (tt), 1.18 to 1.23 mV (ff) on two dies (DR-1's run): mostly inside 1.25 mV ± 5 %, with one die at ss and one at ff just outside; open |
| DR-17 flush before the decision | FL = NOR(clk, NOR(outp, outn)): the flush is released by the decision | flush bench prints `fl_margin_ns` (outputs split to FL rising) at every corner and hot at each supply | shown: FL rises 0.45 to 0.83 ns after the first output crosses half the supply, at tt, slow, fast and hot at each supply (flush runs of 2026-12-24); the array and settle decks hold the latch in reset for cost and release FL by a bench buffer |
| DR-18 raw offset σ | input pair 3.6 µm² each, PMOS cross pair 3/0.6 µm, NMOS cross pair 1/0.3 µm | trim bench prints `vos_raw_mv` at the real level | open: 3.2 mV over eight dies in the hand-run sizing decks (not kept); on the drawn core −4.3 to +1.8 mV over two dies a corner, not yet eight |
| DR-19 CI cost | longest rows first; decision transients at a 300 ps step (every decision as at 60 ps); KLU in the array, replica and settle decks (same reads to 1 µV); one test-mode cycle in the replica deck; the settle deck without stdcell buffers and ch_drv input stages; narrower bisection spans at the same resolution; the whole-circuit transient at reltol 1e-3 | each bench's core-minutes and the wall time of the clean-clone run, in the datasheet | open: about 760 core-minutes and 91 minutes on 8 cores in the clean-clone run of commit 9463b49, and about 650 and 78 minutes in that of commit 320cd4c (docs/records/ci_cost.md), against 200; an enrolment die is 10 to 16 minutes, three quarters of it the array deck at nine conditions, whose extracted core held in reset costs as much as the rest |
