# platiq flow for the TIA

CELL := tia
PLATIQ := bin/platiq

.PHONY: all netlist benches draw check signoff test clean

all: netlist benches draw

netlist:
	$(PLATIQ) netlist $(CELL)

benches:
	$(PLATIQ) benches $(CELL)

draw:
	$(PLATIQ) draw $(CELL)

check:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/tia.toml

# Build, tests, then sign-off, each timed; a failed step stops the rest
test:
	@for step in all check signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "time of make $$step: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build spec
