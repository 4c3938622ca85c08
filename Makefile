SHELL := bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/sawgrass.toml
PYTHON ?= python3

.PHONY: all netlist rtl die test signoff pytest clean record-settle record-dac record-chip record-running plots model-enrol

all: netlist rtl layout

netlist: build/xschem/puf_cell.spice

# xschem needs a writable ~/.xschem; undo in memory lets several runs start together
build/xschem/puf_cell.spice: xschem/puf_cell.sch
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem puf_cell.sch
	test -s $@

rtl: build/logic/puf_cosim.vvp

build/logic/puf_cosim.vvp: rtl/trim_fsm.sv rtl/puf_ctrl.sv rtl/puf_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -s puf_cosim -o $@ $^

# trim, enrol and read dies 1 and 2 at typical: the transient's progress every 30 s, then each die's
# code, mask and response and its errors against the combined benches (signoff sim takes two dies at least)
die: all
	rm -rf build/die
	signoff sim $(CONFIG) chip --corner tt --samples 2 --out build/die > build/die.log 2>&1 & pid=$$!; \
	$(PYTHON) tools/die_report.py build/die/spec/chip --watch $$pid; status=$$?; \
	wait $$pid || status=1; tail -n 3 build/die.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# both configurations at once, so the drawn core's short run fills the cores behind the long one;
# the verdict is signoff's last line of each, and the open items are printed after them
test: all pytest
	status=0; signoff run signoff/cmp_core.toml --out build/signoff/cmp_core > build/cmp_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; wait $$core || status=1; cat build/cmp_core.log; \
	echo "open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

# cmp_core drawn by its Magic script; LVS reads the core and its two blocks from one joined file
.PHONY: layout
layout: build/layout/cmp_core.gds

build/layout/cmp_core.gds: layout/cmp_core.tcl analog/cmp_core.spice analog/sa_latch.spice analog/trim_dac.spice
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/cmp_core.gds
	cat analog/cmp_core.spice analog/sa_latch.spice analog/trim_dac.spice > build/layout/cmp_core.spice
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cmp_core.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	grep -q '^cmp_core bbox' build/layout/magic.log && test -s $@

clean:
	rm -rf build

# settling and drift against |dV| over all 32 pairs of 8 dies, slow and cold; the table is committed
record-settle: all
	mkdir -p docs/records
	signoff sim $(CONFIG) settle --corner slow --out build/records/settle || true
	$(PYTHON) tools/drift_table.py 'build/records/settle/spec/settle/*/run.log' > docs/records/settle_drift.md

# every code of the drawn core at the replica level, two dies at tt, slow and fast; the table is committed
record-dac: all
	mkdir -p docs/records build/records
	rm -rf build/records/dac
	signoff sim signoff/cmp_core.toml dac --corner tt,slow,fast --samples 2 --out build/records/dac -j 2 > build/records/dac.log 2>&1 || (tail -20 build/records/dac.log; false)
	$(PYTHON) tools/dac_table.py 'build/records/dac/spec/dac/*/command.log' > docs/records/dac_linearity.md

# the running circuit against the array deck, all 32 pairs of dies 1 and 2 at tt, slow and fast (the
# rows' two samples, signoff's least), three runs at a time; the record is committed
record-running: all
	mkdir -p docs/records build/records
	rm -rf build/records/running
	signoff sim $(CONFIG) running --corner tt,slow,fast --samples 2 --out build/records/running -j 3 > build/records/running.log 2>&1 || true
	tail -n 3 build/records/running.log
	$(PYTHON) tools/running_record.py build/records/running --run "\`signoff sim $(CONFIG) running --corner tt,slow,fast --samples 2\` (make record-running) at commit $$(git rev-parse --short HEAD)" > docs/records/running_vs_array.md.new
	mv docs/records/running_vs_array.md.new docs/records/running_vs_array.md

# the whole-circuit transient on eight dies of seeds of its own (CHIP_SEED_BASE + 1 to 8) at tt, slow and
# fast, two transients at a time: about 25 minutes a die at tt, so about five hours in all; a die that
# stops stays in the record as a stop. CHIP_DIES, CHIP_CORNERS and CHIP_OUT run a part of it
CHIP_SEED_BASE ?= 100
CHIP_DIES ?= 8
CHIP_CORNERS ?= tt slow fast
CHIP_OUT ?= build/records/chip

record-chip: all
	mkdir -p docs/records $(CHIP_OUT)
	for corner in $(CHIP_CORNERS); do \
	  rm -rf $(CHIP_OUT)/$$corner; \
	  CHIP_SEED_BASE=$(CHIP_SEED_BASE) signoff sim $(CONFIG) chip --corner $$corner --samples $(CHIP_DIES) --out $(CHIP_OUT)/$$corner -j 2 > $(CHIP_OUT)/$$corner.log 2>&1; \
	  tail -n 1 $(CHIP_OUT)/$$corner.log; \
	done
	$(PYTHON) tools/chip_record.py $(CHIP_OUT) --seed-base $(CHIP_SEED_BASE) > docs/records/chip_dies.md.new
	mv docs/records/chip_dies.md.new docs/records/chip_dies.md

# the whole procedure on the model, 500 dies at each process corner; the record is committed
model-enrol: all
	mkdir -p docs/records
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) hd -D model_bench=model_enrol --corner $$corner --out build/records/model_enrol/$$corner -j 1 > build/records/model_enrol_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/model_enrol_record.py build/records/model_enrol > docs/records/model_enrol.md

# the datasheet's PNG plots from a finished sign-off run's folders, matplotlib in a venv of its own;
# PLOTS_FLAGS=--leave-out-failed draws a run with failed runs, naming each on its plot
RUN ?= build/signoff
RUN_NAME ?= sign-off run in $(RUN)
PLOTS_FLAGS ?=

plots: build/venv-plots/matplotlib.done
	build/venv-plots/bin/python tools/plots.py $(RUN) docs/ --name "$(RUN_NAME)" $(PLOTS_FLAGS)

build/venv-plots/matplotlib.done:
	$(PYTHON) -m venv build/venv-plots
	build/venv-plots/bin/pip install --quiet matplotlib
	touch $@
