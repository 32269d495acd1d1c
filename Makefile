# Nyadel build, simulation and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout picture sim test pytest signoff clean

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

# drawn first integrator; gdstk from pip, Magic for the kit's device generators
layout: build/layout/nyadel_int1.gds

build/layout/nyadel_int1.gds: layout/nyadel_int1.py | build/.gdstk
	$(PYTHON) layout/nyadel_int1.py --out $@

build/.gdstk:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
	touch $@

# layout picture for the documentation, drawn by KLayout's own Python
picture: build/layout/nyadel_int1.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/nyadel_int1.gds doc/nyadel_int1_layout.png

# whole circuit at typical
sim: build/nyadel_seq.spice
	$(SIGNOFF) sim signoff/nyadel.toml wake --corner tt --samples 0

test: pytest signoff

pytest: build/nyadel_seq.spice
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
