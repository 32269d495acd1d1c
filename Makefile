# Nyadel build, simulation and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout picture figures sim logic flow sine crossings dips test pytest signoff clean

all: build/nyadel_seq.spice tables layout

# sequencer in kit cells
build/nyadel_seq.v: rtl/nyadel_seq.sv synth/nyadel_seq.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -c synth/nyadel_seq.tcl -l build/nyadel_seq.yosys.log

build/nyadel_seq.spice: build/nyadel_seq.v tools/spice_netlist.py
	$(PYTHON) tools/spice_netlist.py $< $@

# gm/ID and comparator delay tables
tables: build/tables/.done

build/tables/.done: tools/tables.py tools/comparator_table.py ip/nyadel_quant.spice
	$(PYTHON) tools/tables.py --out build/tables
	$(PYTHON) tools/comparator_table.py --out build/tables
	touch $@

# drawn first integrator; needs gdstk, and Magic for the kit's device generators
layout: build/layout/nyadel_int1.gds

build/layout/nyadel_int1.gds: layout/nyadel_int1.py
	$(PYTHON) layout/nyadel_int1.py --out $@

# layout picture for the documentation, drawn by KLayout's own Python
picture: build/layout/nyadel_int1.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/nyadel_int1.gds doc/nyadel_int1_layout.png

# documentation plots: the layout, and the assistant's effect on the virtual ground at slow
figures: picture build/nyadel_seq.spice
	$(SIGNOFF) sim signoff/nyadel.toml assist --corner slow --samples 0 --out build/figures/assist
	PYTHONPATH=. $(PYTHON) tools/plot_assist.py build/figures/assist/spec/assist/slow/assist.txt \
		doc/assist_vg.png --label "(slow, drawn cell)"

# whole circuit at typical
sim: build/nyadel_seq.spice layout
	$(SIGNOFF) sim signoff/nyadel.toml wake --corner tt --samples 0

# the sequencer alone: Icarus bench and reset test, and the stock OpenROAD flow at slow and fast
logic: build/nyadel_seq.v
	$(PYTHON) -m nyadel.logic

flow:
	$(PYTHON) -m nyadel.flow

# Long runs outside CI: a coherent sine on the whole circuit, and the blocks at crossed corners
SINE_CORNERS ?= tt slow
CROSSINGS ?= ss_hot ff_cold tt_res_high tt_res_low
CROSSING_BENCHES ?= bias loop1 loop2 assist comparator por por_enable por_ramps wake

# Each record takes over an hour on one core, so every corner and amplitude runs at once.
sine: build/nyadel_seq.spice layout
	@mkdir -p build/sine
	@for corner in $(SINE_CORNERS); do \
		$(SIGNOFF) sim long/nyadel_long.toml sine --corner $$corner --samples 0 -j 2 \
			--at amplitude_dbfs=-6,-12 --at cycles=4096 --at tone_bin=3 \
			--out build/sine/$$corner > build/sine/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for corner in $(SINE_CORNERS); do cat build/sine/$$corner.log; done; exit $$failed

# the whole circuit's return from the deeper dips, which CI runs on the logic alone
DIP_CORNERS ?= tt slow fast

dips: build/nyadel_seq.spice layout
	@mkdir -p build/dips
	@failed=0; for corner in $(DIP_CORNERS); do \
		$(SIGNOFF) sim long/nyadel_long.toml por_dip --corner $$corner --samples 0 -j 2 --at dip=0.3,0 \
			--out build/dips/$$corner > build/dips/$$corner.log 2>&1 \
			|| { echo "por_dip at $$corner did not run"; failed=1; }; \
		grep -v '^Not a sign-off' build/dips/$$corner.log; \
	done; exit $$failed

crossings: build/nyadel_seq.spice layout
	@mkdir -p build/crossings
	@failed=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim long/nyadel_crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 \
			|| { echo "$$bench at $$corner did not run"; failed=1; }; \
		grep -v '^Not a sign-off' build/crossings/$$bench-$$corner.log; \
	done; done; exit $$failed

# the tables, the unit tests and each configuration's sign-off side by side, each log whole
test:
	$(MAKE) --no-print-directory -j 4 -O tables pytest signoff

pytest: build/nyadel_seq.spice layout
	$(PYTHON) -m pytest -q tests

signoff: $(CONFIGS:signoff/%.toml=signoff-%)

# One core more than the machine has: signoff's fault check shares its cores among the three
# faults, and with three each the int2 fault's three whole-circuit runs go at once, where two
# cores a fault ran them in two rounds (1015 s of the fault check in the run of commit 0501563).
# The ninth run loads the spec check more: design note "CI time on a slower machine".
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

signoff-%: build/nyadel_seq.spice layout
	@echo "== $(SIGNOFF) run signoff/$*.toml -j $(SIGNOFF_JOBS)"
	@$(SIGNOFF) run signoff/$*.toml -j $(SIGNOFF_JOBS)

clean:
	rm -rf build
