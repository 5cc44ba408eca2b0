SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all typical layout pictures results test check signoff pending clean
.PHONY: model flow sweep pfm records datasheet datasheet-table have-gnuplot

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/bort_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: typical

# whole circuit at typical
# both benches run; the exit is signoff sim's, non-zero while a row of either misses
typical: model layout
	@status=0; for bench in ton pulses; do \
		echo "$(SIGNOFF) sim signoff/bort.toml $$bench --corner tt --at vin=1.7,2.4,3.6"; \
		$(SIGNOFF) sim signoff/bort.toml $$bench --corner tt --at vin=1.7,2.4,3.6 --out build/signoff/typical/$$bench || status=1; \
	done; exit $$status

# one magic batch run per drawn cell, in its own folder so the .mag files stay out of the tree
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl cells/%.spice
	@mkdir -p build/layout/$*
	@rm -f $@ build/layout/$*/$*.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "layout: $* wrote no gds" >&2; exit 1; }
	@cp build/layout/$*/$*.gds $@

# verilog-a view, loaded by every simulation of signoff/bort.toml
model: build/model/bort.osdi

build/model/bort.osdi: model/bort.va
	@mkdir -p build/model
	openvaf $< -o $@

# Ton over 40 vin points from the view and at three from the transistors, each corner at its solved code
SWEEP_CORNERS := tt ss_cold ff_hot

sweep: model layout flow
	@mkdir -p doc/results
	@rm -rf build/sweep
	@for corner in $(SWEEP_CORNERS); do \
		$(SIGNOFF) sim signoff/bort.toml sweep --corner $$corner --samples 0 --out build/sweep/$$corner || exit 1; \
	done
	$(TCLSH) scripts/records.tcl doc/results/sweep.csv "make sweep (signoff sim signoff/bort.toml sweep --corner CORNER, at tt ss_cold ff_hot)" \
		$(foreach corner,$(SWEEP_CORNERS),$$(find build/sweep/$(corner) -name sweep.csv))
	$(TCLSH) scripts/records.tcl doc/results/model_params.csv "make sweep (signoff sim signoff/bort.toml sweep --corner CORNER, at tt ss_cold ff_hot)" \
		$(foreach corner,$(SWEEP_CORNERS),$$(find build/sweep/$(corner) -name model_params.csv))

# behavioural pfm loop around the view, with the parameters of the last sweep
pfm: model
	$(TCLSH) scripts/pfm.tcl doc/results/model_params.csv doc/results/pfm.csv

# layout pictures for the documents, with the kit's layer colours
pictures: layout
	$(PYTHON_EXE) doc/layout/render.py $(LAYOUTS)

# results table of the README, from the last sign-off run of signoff/bort.toml
results:
	$(TCLSH) scripts/results.tcl build/signoff/bort/spec README.md signoff/bort.limits.toml signoff/bort.toml

# records for the datasheet, minutes of simulation, not part of check
records:
	$(TCLSH) scripts/bench_records.tcl noise doc/results/noise.csv
	$(TCLSH) scripts/bench_records.tcl trim doc/results/trim.csv

# datasheet plots, one gnuplot script each, from the records
PLOTS := $(patsubst %.gp,%.png,$(wildcard doc/plots/*.gp))

datasheet: $(PLOTS)
	$(TCLSH) scripts/datasheet.tcl records doc/results/trim.csv doc/results/noise.csv doc/datasheet.rst

doc/plots/ton_vin.png doc/plots/ton_error.png: doc/results/sweep.csv
doc/plots/ton_trim.png: doc/results/trim.csv
doc/plots/ilpk_vin.png: doc/results/pfm.csv

doc/plots/%.png: doc/plots/%.gp | have-gnuplot
	cd doc/plots && gnuplot $*.gp

have-gnuplot:
	@command -v gnuplot >/dev/null || { echo "datasheet: gnuplot is not on PATH (Debian's gnuplot-nox)" >&2; exit 1; }

# characteristics table of the datasheet, from a sign-off run's spec folder
SPEC ?= build/signoff/bort/spec
RUN ?= the last sign-off run of signoff/bort.toml in $(SPEC)

datasheet-table:
	$(TCLSH) scripts/datasheet.tcl $(SPEC) "$(RUN)" doc/datasheet.rst signoff/bort.limits.toml signoff/bort.toml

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

check: test model layout flow signoff pending

clean:
	rm -rf build
