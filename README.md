# sawgrass-key

sawgrass-key is a threshold-voltage PUF hard macro on IHP SG13G2 for the authentication engine of a
contactless smart card or RFID tag. Each of its 64 cells is two cascaded sg13_lv NMOS pass stages,
each losing one threshold, so the cell's output evaluates near VDD minus two thresholds, largely in
subthreshold, and carries both devices' mismatch. The cells form 32 fixed pairs, each giving one
response bit, and a one-hot challenge selects a pair. A PMOS-input StrongARM latch, whose offset is
trimmed by a 6-bit MOS-gate capacitor DAC on its integration nodes, reads V1 minus V2 once the
clock has fallen and every challenge line and the test gates are off (its clock comes from a detect
of the lines themselves), and an SR latch holds the answer. A SystemVerilog controller selects pairs, runs the
trim search (successive approximation with 3-of-5 votes) in test mode against a replica stack, and
reads each pair at the trim code plus and minus seven steps for enrolment masking.

```
              puf_ctrl (SystemVerilog)                         sawgrass_top (transistors)
 chal[31:0] ─►┌──────────────────────┐ ch_en[31:0] ─► ch_drv ×32 ─ CH[k] ─┬─► cell A_k ─► V1 ─┐
 trim_start ─►│ select (clk↓ reg)    │                                   └─► cell B_k ─► V2 ─┤
 margin[1:0]─►│ trim FSM: SAR 6 bits │ chr_en ──────► ch_drv ─── CHR ──► replica R1‖R2 ─► VREP│
 trim_load  ─►│   3-of-5 majority    │ test ─────────────── S1: V1↔VREP, S2: V2↔VREP, DAC ½ step
 trim_in[5:0]►│ margin: code ±7      │ clk ──────────► fl_drv ── FL ──► 66 flush NMOS          │
 clk, rst_n ─►│ resp register        │ trim[5:0] ──► trim_dac ═ p,q ═ sa_latch ◄─ V1,V2 ◄─────┘
 resp_q ◄─────│                      │ ◄── resp ─── sr_latch ◄─ outp,outn ─┘   (clkd: clk↓ and every line off)
 trim_done ◄──│                      │
 trim_code ◄──└──────────────────────┘
```

## Results

<!-- results: written by tools/results_table.py from signoff's spec/table.md; do not edit by hand -->
From `signoff run signoff/sawgrass.toml` at commit 1289139, 2026-12-26 10:41 UTC: verdict SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| one whole-circuit transient trims, enrols and reads a die; bits and trim code that differ from the combined benches of the same die | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| as function_tt, at every corner | at most 0 | 2 | bits | fast sample 1 | 0 | 2 | missed on the schematic |
| unmasked bits of a die that flip at any supply and temperature after enrolment at 27 C and 1.2 V; a mean of 0.25 over eight dies is 2 bits of 256 | at most 0.25 | 0 | bits per die | tt, mean of 8 samples | 0 | 0 | met on the schematic |
| pairs masked at enrolment (answers differ at the trim code plus and minus seven steps), mean over eight dies | at most 25 | 19.531 | % | fast, mean of 8 samples | 18.359 | 19.531 | met on the schematic |
| stretch: masked fraction, mean over eight dies | at most 15 | 19.531 | % | fast, mean of 8 samples | 18.359 | 19.531 | missed on the schematic (stretch) |
| \|(V1-V2) at the sampling edge minus (V1-V2) after 1 us of evaluation\| | at most 2 | 2.3686 | mV | slow sample 1 | 1.3946 | 2.3686 | missed on the schematic |
| \|comparator offset\| with the code trimmed at 27 C and 1.2 V at the sample's process, read at each supply and temperature | at most 4 | 3.1875 | mV | tt temp=-25 vdd=1.32 sample 1 | 0.0625 | 3.1875 | met on the schematic |
| from the flush line crossing VDD/2 at the far end of the array until V1 and V2 are both below 10 mV | at most 5 | 0.6506 | ns | slow | 0.2855 | 0.6506 | met on the schematic |
| analog supply power reading one pair every cycle at 10 MHz with 50 ns evaluation (1 pJ per bit) | at most 10 | 4.8111 | uW | tt | 4.8111 | 4.8111 | met on the schematic |
| analog supply current with all challenges low and the clock stopped, taken from a transient | at most 100 | 34.121 | nA | fast | 34.121 | 34.121 | met on the schematic |
| mean inter-die Hamming distance over 500 model dies, with the model's parameters from block simulations at this corner | at least 45, at most 55 | 49.986 | % | fs_hot | 49.986 | 49.997 | met on the schematic |
| worst over pairs of \|dV(model) - dV(transistors)\| / max(2 mV, 10% of \|dV(transistors)\|), same dies | at most 1 | 0.7822 |  | tt sample 2 | 0.6264 | 0.7822 | met on the schematic |
| failed checks of the self-checking Icarus bench of the trim FSM around the model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| logic outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the logic after the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 12.934 | ns | tt | 12.934 | 12.934 | met |
| worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.0067 | ns | tt | 0.0067 | 0.0067 | met |
| from the last line's fall (the selected CH at the cells, CHR, the test gates' tgb at VDD/2) to the latch's clock at VDD/2, reads and test cycles with the logic on time and 1 ns late; the least of the four | at least 0.3 | 1.2207 | ns | fast temp=-25 | 1.2207 | 4.0406 | met on the schematic |
| how far below ground the latch takes a bus beyond FL's own kick: the whole macro reading pair 0 every cycle (ch_en = sel & clk by kit and2 cells), each bus's minimum from the last clk rise at VDD/2 to the sampling edge (clk falling through 0.9 VDD), subtracted from the same minimum in a deck of the same die with the latch held in reset and fl_drv's decision inputs replaying the running deck's output edges through kit buffers; the larger of the two buses (positive: the latch adds excursion) | at most 20 | -0.81 | mV | fast | -1.82 | -0.81 | met on the schematic |
| largest \|(V1-V2) of the whole-circuit transient - (V1-V2) of the array deck\| at the sampling edge over the 96 reads of a die (every pair at code + 7, code - 7 and code, latch running), against die.read_array at the same condition (latch held in reset: the deck of enrolment, settle's start and the chip bench's reference) | at most 0.1 | 0.137 | mV | tt sample 2 | 0.064 | 0.137 | missed on the schematic |
| \|transient - array deck\| delay from the selected CH's half rise to FL's fall at the array's far end (VDD/2), each the mean over the 32 reads of the die's response (one read's delay scatters with the time step) | at most 0.05 | 0.3431 | ns | slow sample 1 | 0.3315 | 0.3431 | missed on the schematic |
<!-- end results -->

The table comes from the clean-clone run of commit 1289139 (`bash .ci/run` with an empty HOME,
2026-12-26, 78 minutes on 8 cores and 611 core-minutes, `docs/records/ci_cost.md`): SIGNOFF OPEN on
`signoff/sawgrass.toml` and SIGNOFF PASS on `signoff/cmp_core.toml`, whose drawn core is extracted and
simulated in every row here too. Every row ran. function, settle, running_dv and running_fl are missed,
with the same figures as in the clean-clone runs of commits 1320e56 and e27ab8a, and are listed in
`signoff/pending` with their causes: the latch's reset waits for FL, so the buses start from FL's own
kick (the kick row), and the benches measured against the running circuit show where the array deck,
the settle deck, the search through the test path and the latch decks still start elsewhere. The
stretch row on the masked fraction is missed (18.4 to 19.5 % against 15 %); a stretch row gates
nothing. line_fire, kick, running_dv and running_fl are the project's own rows, as is the drawn core's
decision row (in `signoff/cmp_core.toml`). The planted faults (cell_bulk_on_source,
majority_two_of_five, tail_gate_on_dn, reset_on_wrong_node) were each caught. The trim bench now reads
its level at each condition from the enrolment's array deck of the same die, which moved 4 of its 216
offsets by one bisection step (0.125 mV) against the run of commit e27ab8a. The run's cost still
depends on the machine's speed: at the speed of the run of commit e27ab8a (128 minutes) it would take
about 100 minutes (`signoff/pending`, ci_cost). The "schematic" in the status column names the array
and drivers; cmp_core is its extraction.
Nothing here is signed off.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with
ngspice, xschem, Magic, KLayout, netgen, Icarus Verilog, OpenROAD with its flow scripts (`FLOW_HOME`) and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

| command | what it does |
|---|---|
| `make die` | builds the netlists and the logic, then trims, enrols and reads dies 1 and 2 at the typical corner, one whole-circuit transient each (about 35 minutes, the two side by side); prints every 30 s how far each transient has gone, then each die's trim code, mask and response and its errors against the combined benches |
| `make test` | builds everything from source (the cell netlist, the logic and the drawn core), runs the Python tests, runs `signoff run` on `signoff/cmp_core.toml` and `signoff/sawgrass.toml` together and prints `signoff/pending` |

Records too long for CI are make targets whose output is committed with its generator:

| command | what it writes |
|---|---|
| `make model-enrol` | `docs/records/model_enrol.md`: the whole procedure on the model at tt, slow and fast (block simulations at the nine supply and temperature points, then 500 model dies trimmed, enrolled and read), about 25 minutes on three cores |
| `make record-settle` | `docs/records/settle_drift.md`: settling and drift of every pair of eight slow dies |
| `make record-dac` | `docs/records/dac_linearity.md`: the threshold at all 64 codes of the drawn core, two dies at tt, slow and fast at the replica level (step, DNL, INL, monotonicity), about 25 minutes on two cores |
| `make record-running` | `docs/records/running_vs_array.md`: one die a corner at tt, slow and fast, all 32 pairs read with the whole circuit's latch running beside the array deck's V1 − V2 at the sampling edge, and the delay from CH's half rise to FL's fall in both (`tb/running.py`, `tools/running_record.py`), about 20 minutes on three cores |
| `make record-chip` | `docs/records/chip_dies.md`: the whole-circuit transient on eight dies of seeds 101 to 108 at tt, slow and fast, with each die's code, errors and run time or its stop; about 40 minutes a die, two at a time (not run yet: `signoff/pending`, chip_record) |
| `make plots RUN=build/signoff` | the datasheet's plots in `docs/`, from a finished sign-off run's folders, with matplotlib in a venv of its own |

The whole-circuit transient of die 1 at the typical corner (the run that `make die` makes) gave trim
code 26, one above the search through the same die's test path (25, `signoff/pending`, bench_start),
the mask `00001111000000000110000000010010` (pairs 4 to 7, 17, 18, 27 and 30 masked, pair 0 first)
and the response `10011101000011111001010110011011`, with no error against the combined benches; die 2
gave code 26 (the path's 25), the mask `00010100000000000010000000000100` and the response
`01011110011001001110111010011110`, also with no error. Each transient took 39 to 40 minutes in the
clean-clone run of commit 1320e56 (2026-12-25). The masks and responses are those of the earlier
landings, before the latch's reset moved into the low phase.

## Documents

- `docs/datasheet.md`: ports, operation, figures and the run time of each bench.
- `docs/review.md`: the design review entries of every review and the test or run that shows each fixed.
- `docs/cmp_core_layout.png`: the drawn core (`make layout`, picture by `layout/png.py`).
- `docs/failures.md`: each design failure met, with its cause and fix.
- `docs/records/`: records of longer sweeps, each with the make target and generator that wrote it.
- `docs/*.png`: the datasheet's plots (`make plots`, `tools/plots.py`) and the drawn core.
- `model/puf_model.sv`: the real-number model; its parameters come from block simulations at each
  corner (`tb/model_params.py`), and the benches hd, agree and fsm_tb run it.
