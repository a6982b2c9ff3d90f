# PLAVR
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/plavr.toml
BENCHES := function startup loop bgloop psrr loadstep drift noise regulation

.PHONY: all table test pytest signoff netlists plots clean short crossings

all: table

# Run every bench at the typical corner and print the merged table
table:
	@for bench in $(BENCHES); do \
	  echo "== $$bench (tt)"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@$(PYTHON) scripts/table.py build/signoff/plavr.sim.*/spec/table.md

# Everything that CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# Regenerate the generated netlists
netlists:
	$(PYTHON) scripts/gen_divider.py
	$(PYTHON) scripts/gen_bandgap_core.py > cells/bandgap_core.spice

clean:
	rm -rf build

# Redraw the datasheet curves from the typical-corner runs of 'make'
plots:
	$(PYTHON) scripts/plot_datasheet.py

# Shorted output at ff_hot and at ff, 2.7 V, 85 C, outside CI
short:
	$(PYTHON) scripts/short.py

# Shortest bench of each block at the corner crossings, outside CI
crossings:
	$(PYTHON) scripts/crossings.py
