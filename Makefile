SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSING_BENCHES := cg settle comparator

.PHONY: all build generated test unit signoff pending column crossings drift clean
all: column

build: build/rtl/trim_sar_cosim.vvp generated

# The trim search for ngspice's d_cosim (Icarus)
build/rtl/trim_sar_cosim.vvp: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s trim_sar_cosim -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

# Generated sources are committed with their generators; rebuild them and stop if they differ.
generated:
	tclsh cells/gen_trim_dac.tcl
	tclsh benches/gen_rows.tcl cg 2 row 0 0 2000 6500 8500
	tclsh benches/gen_rows.tcl column 4 row 0 0 5000 10000 0 notx
	tclsh benches/gen_rows.tcl settle 2 track 0 0 14200
	tclsh benches/gen_rows.tcl power 2 row 0 5000
	tclsh benches/gen_rows.tcl linearity 2 row 0 0 2860 5720 8580 11440 14300
	tclsh benches/gen_rows.tcl settle_large_fd 2 track 0 0 21000
	tclsh benches/gen_rows.tcl linearity_large_fd 2 row 0 0 4000 8000 12000 16000 20000
	tclsh benches/gen_rows.tcl full_well 2 row 0 0 9000 11500 14000 16500 19000
	tclsh benches/gen_rows.tcl full_well_large_fd 2 row 0 0 13000 16500 20000 23500 27000
	tclsh benches/gen_rows.tcl transfer 2 row 0 0 2500 5000 7500 10000 12500 15000 17500 20000 22500 25000 27500 30000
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

# Once, outside CI: each block's shortest bench at the crossings of the operating range.
crossings: build
	tclsh benches/crossings.tcl doc/crossings.md $(CROSSING_BENCHES)

clean:
	rm -rf build spec

# The drawn readout core: Magic with the kit's device generators, then its picture for doc/.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-png
build: build/layout/readout_core.gds
layout: build/layout/readout_core.gds

# Magic returns 0 after an error in its script, so the GDS is removed first and must reappear.
build/layout/readout_core.gds: layout/readout_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/readout_core.tcl </dev/null >build/layout.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout.log; exit 1; }

layout-png: build/layout/readout_core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/layout/readout_core.gds -rd png=doc/readout_core.png

# The datasheet's curves from the benches at tt: noise spectrum and the signal sample's settling.
# signoff sim exits non-zero when a row is missed (settling); the plots need only the runs' files,
# and the script stops if one is missing.
.PHONY: datasheet-plots
datasheet-plots: build
	-signoff sim signoff/alertcolumn.toml noise settle --corner tt -j 2 --out build/datasheet
	python3 benches/datasheet_plots.py build/datasheet doc

# The trim logic through the stock OpenROAD flow into build/flow, timed at its slow and fast corners.
.PHONY: flow
flow:
	bash flow/run.sh

# The model bench at typical: block decks, the model's parameters, and its gain against the column.
.PHONY: model
model: build
	signoff sim signoff/alertcolumn.toml model --corner tt

# Records outside CI: the transfer curve on transistors and through the model, at tt.
.PHONY: transfer
transfer: build
	signoff sim benches/records.toml transfer model --corner tt -j 2 --out build/records
	python3 benches/transfer_record.py build/records doc/transfer.md doc/transfer_curve.png

# Once, outside CI: the base pixel's full well at the five corners, for the datasheet's comparison
# with the large fd (whose own row is in signoff/alertcolumn_large_fd.toml).
.PHONY: full-well-base
full-well-base: build
	signoff sim benches/records.toml full_well --corner tt,slow_cold,slow_hot,fast_hot,cross_cold --samples 0 -j 2 --out build/full-well-base

# Logic records on the column model, once outside CI. The offsets' sigmas and the pedestal come
# from the cal bench's mismatch samples, the model's parameters from the model bench at the same
# corner, and the results go to doc/. RECORD_STEP_MV, where set, replaces the model bench's step.
RECORD_CORNER ?= tt
RECORD_CAL ?= build/record-cal
RECORD_MODEL ?= build/record-model-$(RECORD_CORNER)
RECORD_PARAMS = $(RECORD_MODEL)/spec/model/$(RECORD_CORNER)/column_model.params
RECORD_STEP_MV ?=
RECORD_STEP_OPTION = $(if $(RECORD_STEP_MV),--step-mv $(RECORD_STEP_MV))
RECORD_STEP_SIGMA_MV ?= 0.049
RECORD_STEP_SOURCE ?= model bench (STEP_MV); sigma of each sample's mean of step_0_mv, step_16_mv and step_31_mv over 20 samples of the trim_step bench at tt, extracted core
RECORD_CARRY_SIGMA_LSB ?= 0.18
RECORD_CARRY_SOURCE ?= hand estimate from the kit's mismatch parameters and a unit's gm/Id (design notes, "Residual offset on the model"); no bench measures it
RECORD_RUN = $(RECORD_CORNER), readout core extracted, other blocks schematic
.PHONY: logic-records logic-residual logic-sequence model-samples
logic-records: logic-residual logic-sequence

$(RECORD_CAL)/spec/cal/$(RECORD_CORNER)_sample_20/run.log: | build
	signoff sim signoff/alertcolumn.toml cal --corner $(RECORD_CORNER) --samples 20 -j 2 --out $(RECORD_CAL)

$(RECORD_PARAMS): | build
	signoff sim signoff/alertcolumn.toml model --corner $(RECORD_CORNER) --samples 0 -j 2 --out $(RECORD_MODEL)

logic-residual: $(RECORD_CAL)/spec/cal/$(RECORD_CORNER)_sample_20/run.log $(RECORD_PARAMS)
	python3 benches/logic_records.py residual --cal $(RECORD_CAL) --corner $(RECORD_CORNER) \
	    --params $(RECORD_PARAMS) $(RECORD_STEP_OPTION) --step-sigma-mv $(RECORD_STEP_SIGMA_MV) \
	    --step-source "$(RECORD_STEP_SOURCE)" --out doc/logic_residual \
	    --carry-sigma-lsb $(RECORD_CARRY_SIGMA_LSB) --carry-source "$(RECORD_CARRY_SOURCE)" \
	    --title-run "$(RECORD_RUN)"

logic-sequence: $(RECORD_PARAMS)
	python3 benches/logic_records.py sequence --params $(RECORD_PARAMS) $(RECORD_STEP_OPTION) \
	    --out doc/logic_sequence --title-run "$(RECORD_RUN)"

# The trim DAC's step over 20 mismatch samples, which prints RECORD_STEP_SIGMA_MV.
.PHONY: record-step
record-step: | build
	signoff sim signoff/alertcolumn.toml trim_step --corner tt --samples 20 -j 2 --out build/record-step
	python3 benches/logic_records.py step --run build/record-step --corner tt

# The model on the very samples of a cal bench run folder, beside the transistors' residuals,
# for example after residual-long: make model-samples RECORD_CORNER=cross_cold
# RECORD_CAL=build/residual-long. Prints both medians and writes nothing to doc/.
model-samples: $(RECORD_PARAMS)
	python3 benches/logic_records.py samples --cal $(RECORD_CAL) --corner $(RECORD_CORNER) \
	    --params $(RECORD_PARAMS) $(RECORD_STEP_OPTION) $(if $(RECORD_SAMPLES_RECORD),--append-record $(RECORD_SAMPLES_RECORD))

# Once, outside CI: the cal bench over 60 mismatch samples at cross_cold, recorded with its
# failures in doc/residual_long.md. signoff sim exits non-zero when a sample misses a row; the
# record lists every sample and fails if one printed no residual.
RESIDUAL_LONG ?= build/residual-long
RESIDUAL_LONG_JOBS ?= 4
.PHONY: residual-long
residual-long: build
	-signoff sim signoff/alertcolumn.toml cal --corner cross_cold --samples 60 -j $(RESIDUAL_LONG_JOBS) --out $(RESIDUAL_LONG)
	tclsh benches/cal_record.tcl $(RESIDUAL_LONG)/spec/cal cross_cold doc/residual_long.md \
	    "cross_cold, readout core extracted, other blocks schematic with wire estimates, run $(RESIDUAL_LONG) on commit $$(git describe --always --dirty)"
	$(MAKE) --no-print-directory model-samples RECORD_CORNER=cross_cold RECORD_CAL=$(RESIDUAL_LONG) \
	    RECORD_SAMPLES_RECORD=doc/residual_long.md

# Once, outside CI: every device's largest terminal differences over a calibration and the column
# bench's rows at the five corners, against the kit's model cards, in doc/device_voltages.md.
DEVICE_VOLTAGES ?= build/device-voltages
.PHONY: device-voltages
device-voltages: build
	signoff sim benches/device_voltages.toml device_voltages --corner tt,slow_cold,slow_hot,fast_hot,cross_cold --samples 0 -j 2 --out $(DEVICE_VOLTAGES)
	tclsh benches/device_voltages.tcl doc $(DEVICE_VOLTAGES) doc/device_voltages.md \
	    "run $(DEVICE_VOLTAGES), readout core extracted, other blocks schematic, commit $$(git describe --always --dirty)"

# The drawn comparator and its LEF abstract, from the kit's device generators in Magic.
build: build/layout/comparator.gds
layout: build/layout/comparator.gds

build/layout/comparator.lef: build/layout/comparator.gds
build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@ build/layout/comparator.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null >build/layout_comparator.log 2>&1 || true
	@test -s $@ && test -s build/layout/comparator.lef || { tail -20 build/layout_comparator.log; exit 1; }

.PHONY: comparator-png
comparator-png: build/layout/comparator.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/layout/comparator.gds -rd png=doc/comparator.png

# The pixel's sense devices, both variants, from one script: Magic with the kit's device
# generators; each GDS is removed first and must reappear, as Magic returns 0 after an error.
PIXEL_CELLS := pixel_sense pixel_large_fd_sense
.PHONY: pixel-png
build: $(PIXEL_CELLS:%=build/layout/%.gds) $(PIXEL_CELLS:%=build/layout/%.lef)
layout: $(PIXEL_CELLS:%=build/layout/%.gds) $(PIXEL_CELLS:%=build/layout/%.lef)

build/layout/%_sense.gds build/layout/%_sense.lef: layout/pixel.tcl cells/%_sense.sp
	@mkdir -p $(@D)
	rm -f build/layout/$*_sense.gds build/layout/$*_sense.lef
	PIXEL_CELL=$*_sense magic -dnull -noconsole -rcfile $(MAGICRC) layout/pixel.tcl </dev/null >build/layout/$*_sense.log 2>&1 || true
	@test -s build/layout/$*_sense.gds -a -s build/layout/$*_sense.lef || { tail -20 build/layout/$*_sense.log; exit 1; }

pixel-png: build/layout/pixel_sense.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/layout/pixel_sense.gds -rd png=doc/pixel_sense.png
