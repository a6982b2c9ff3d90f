# PLAVR
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/plavr.toml
CORE_CONFIG := signoff/bandgap_core.toml
CORE_GDS := build/layout/bandgap_core.gds
BENCHES := function startup loop bgloop psrr loadstep drift noise regulation model

.PHONY: all setup table test pytest signoff netlists layout layout-rules plots clean short crossings curves

all: table

# Bring in the Python packages for this interpreter and for the command
# benches, which signoff starts as python3
setup:
	@bash scripts/setup_packages.sh $(PYTHON) python3

# Run every bench at the typical corner and print the merged table
table: setup layout
	@for bench in $(BENCHES); do \
	  echo "== $$bench (tt)"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@$(PYTHON) scripts/table.py build/signoff/plavr.sim.*/spec/table.md

# Everything that CI runs
test: setup pytest layout-rules signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

# Measure the substrate-tie reach and the wide-line spaces on the drawn core
layout-rules: setup layout
	$(PYTHON) scripts/check_latchup.py $(CORE_GDS)
	$(PYTHON) scripts/check_wide_space.py $(CORE_GDS)

# Regenerate the generated netlists
netlists:
	$(PYTHON) scripts/gen_divider.py
	$(PYTHON) scripts/gen_bandgap_core.py > cells/bandgap_core.spice

# Draw the bandgap core and add the rhigh layers that Magic leaves out
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(CORE_GDS)

$(CORE_GDS): layout/bandgap_core.tcl layout/rhigh_layers.py
	@mkdir -p build/layout
	MAGIC_GDS=build/layout/bandgap_core.magic.gds $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/bandgap_core.tcl \
	  > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep "^bandgap_core:" build/layout/magic.log
	$(PYTHON) layout/rhigh_layers.py build/layout/bandgap_core.magic.gds $@

clean:
	rm -rf build

# Redraw the datasheet curves from the typical-corner runs of 'make' and 'make curves'
RUNS ?= build/signoff/plavr.sim.{bench}
CURVES_RUN ?= build/curves/run
MODEL_RUN ?= build/signoff/plavr.sim.model/spec/model/tt

plots: setup layout
	$(PYTHON) scripts/plot_datasheet.py --runs '$(RUNS)' --curves $(CURVES_RUN) --model $(MODEL_RUN)
	$(PYTHON) scripts/plot_layout.py

# Shorted output at ff_hot and at ff, 2.7 V, 85 C, outside CI
short: layout
	$(PYTHON) scripts/short.py

# Shortest bench of each block at the corner crossings, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py

# Line step for the datasheet curves, outside CI
curves: layout
	$(PYTHON) scripts/curves.py
