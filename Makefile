# Alertcolumn. `make` runs the whole column at typical (calibration, then rows) and prints its
# figures; `make test` is what CI runs: build from source, the unit tests, `signoff run` whole on
# each configuration in signoff/, then the list of what is still open (signoff/pending).
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
ROWS := cg column settle power linearity noise cal

.PHONY: all build generated test unit signoff pending column clean
.PHONY: drift
all: column

build: build/rtl/trim_sar_cosim.vvp generated

# The trim search for ngspice's d_cosim (Icarus)
build/rtl/trim_sar_cosim.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s trim_sar_cosim -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

# Generated sources are committed with their generators; rebuild them and stop if they differ.
generated:
	tclsh cells/gen_trim_dac.tcl
	tclsh benches/gen_rows.tcl cg 2 row 0 0 2000 8500 10500
	tclsh benches/gen_rows.tcl column 3 row 0 0 5000 10000 0
	tclsh benches/gen_rows.tcl settle 2 track 11500
	tclsh benches/gen_rows.tcl power 2 row 0 5000
	tclsh benches/gen_rows.tcl linearity 2 row 0 0 3700 7400 11100 14800 18500
	@for f in benches/*.rows.inc; do n=$$(basename $$f .rows.inc); grep -q "gen_rows.tcl ($$n " $$f || { echo "$$f: not made by a rule here"; exit 1; }; done
	git diff --exit-code -- cells/trim_dac.sp benches/*.rows.inc

# The whole column at typical: calibration with the logic in d_cosim, then the rows.
column: build
	signoff sim signoff/alertcolumn.toml column --corner tt

# Calibrate at 27 C, hold the code, read the residual at -40 and 85 C; writes doc/trim_drift.md
DRIFT_CONFIG ?= signoff/alertcolumn.toml
drift: build
	tclsh benches/drift.tcl $(DRIFT_CONFIG)

unit: build
	bash tests/run

signoff: build
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending

test: build
	@rc=0; bash tests/run || rc=1; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

clean:
	rm -rf build spec
