# platiq flow for the TIA

CELL := tia
PLATIQ := bin/platiq

DEVICES := sg13_hv_nmos sg13_hv_pmos
CONDITIONS := tt ss ff
TABLES := $(foreach device,$(DEVICES),$(foreach condition,$(CONDITIONS),build/gmid/$(device)_$(condition).tbl))

.PHONY: all tables size netlist benches draw pex magic check check-tables check-predict check-guard check-pex pex-cost check-offset signoff mc test clean

all: tables size netlist benches draw

# The sweeps are rerun only when the code that writes them changes
tables: $(TABLES)

$(TABLES) &: lib/platiq/tables.tcl lib/platiq/kit.tcl lib/platiq/spice.tcl
	$(PLATIQ) tables

size: tables
	$(PLATIQ) size $(CELL)

netlist:
	$(PLATIQ) netlist $(CELL)

benches:
	$(PLATIQ) benches $(CELL)

draw:
	$(PLATIQ) draw $(CELL)

# klayout-pex needs Python 3.12 or newer, which Debian's python3 is. The
# marker is written only after pip has installed every package.
KPEX_PYTHON ?= /usr/bin/python3
KPEX_VENV := build/kpex

$(KPEX_VENV)/installed: layout/pex-requirements.txt
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || \
		{ echo "klayout-pex needs Python 3.12 or newer, and $(KPEX_PYTHON) is older (set KPEX_PYTHON)"; exit 1; }
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r layout/pex-requirements.txt
	touch $@

pex: $(KPEX_VENV)/installed
	$(PLATIQ) extract $(CELL)

check:
	tclsh tests/all.tcl

check-tables: tables
	$(PLATIQ) check-tables

check-predict:
	$(PLATIQ) check-predict $(CELL)

# Without the kit on KLAYOUT_PATH no PCell library is loaded, so runs side by
# side share no temporary files
check-guard:
	env -u KLAYOUT_PATH klayout -zz -r layout/check_guard.py -rd gds=build/gds/$(CELL).gds

# Magic's extraction, which signoff gives when the cell names no netlist of
# its own
magic:
	signoff extract signoff/$(CELL).toml -D pex_netlist= --to build/magic --out build/magic/log

# The klayout-pex netlist against Magic's extraction and its own unreduced form
check-pex: magic
	$(PLATIQ) check-pex $(CELL)

# Seconds per simulated microsecond on each netlist, outside CI
pex-cost: magic
	$(PLATIQ) pex-cost $(CELL)

signoff:
	signoff run signoff/tia.toml

# The offset samples of the last signoff run against the hand calculation
check-offset:
	$(PLATIQ) check-offset $(CELL) build/signoff/$(CELL)/spec/mc

# 300 mismatch samples, outside CI, with a report of the distribution
mc:
	signoff sim signoff/$(CELL).toml mc --corner tt --samples 300
	$(PLATIQ) check-offset $(CELL) build/signoff/$(CELL).sim.mc/spec/mc doc/$(CELL)_offset.md

# Build, tests, then sign-off, each timed; a failed step stops the rest
test:
	@for step in tables all pex check check-tables check-predict check-guard check-pex signoff check-offset; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "time of make $$step: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build spec
