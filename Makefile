SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all typical layout pictures results test check signoff pending clean flow

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/bort_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: typical

# whole circuit at typical
typical:
	$(SIGNOFF) sim signoff/bort.toml ton --corner tt --at vin=1.7,2.4,3.6
	$(SIGNOFF) sim signoff/bort.toml pulses --corner tt --at vin=1.7,2.4,3.6

# one magic batch run per drawn cell, in its own folder so the .mag files stay out of the tree
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl cells/%.spice
	@mkdir -p build/layout/$*
	@rm -f $@ build/layout/$*/$*.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "layout: $* wrote no gds" >&2; exit 1; }
	@cp build/layout/$*/$*.gds $@

# layout pictures for the documents, with the kit's layer colours
pictures: layout
	$(PYTHON_EXE) doc/layout/render.py $(LAYOUTS)

# results table of the README, from the last sign-off run of signoff/bort.toml
results:
	$(TCLSH) scripts/results.tcl build/signoff/bort/spec README.md signoff/bort.limits.toml signoff/bort.toml

# trim hold latches through the stock OpenROAD flow, routed netlist as kit-cell SPICE
FLOW_NETLIST := build/flow/bort_trim.spice
FLOW_SOURCES := rtl/bort_trim.sv $(wildcard flow/*) scripts/verilog_spice.tcl scripts/flow_report.tcl

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	rm -rf build/flow
	bash flow/run.sh build/flow

# the whole circuit holds the routed latches
typical: flow

test:
	$(TCLSH) tests/all.tcl

signoff:
	@status=0; for config in $(RUNS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test layout flow signoff pending

clean:
	rm -rf build
