SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all typical test check signoff pending clean

all: typical

# whole circuit at typical
typical:
	$(SIGNOFF) sim signoff/bort.toml ton --corner tt --at vin=1.7,2.4,3.6
	$(SIGNOFF) sim signoff/bort.toml pulses --corner tt --at vin=1.7,2.4,3.6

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

check: test signoff pending

clean:
	rm -rf build
