export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KIT ?= ihp-sg13g2

LIBRARY_CELLS := sram6t sram8t sram10t array8x8
# The 64-column slices have a sign-off of their own and no views
SLICE_CELLS := rowpair64 column64
MAGIC := magic -dnull -noconsole -norcfile
XSCHEM_RC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_BASE := xschem --rcfile $(XSCHEM_RC) -n -s -q -x -r
XSCHEM := $(XSCHEM_BASE) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
XSCHEM_BENCH := $(XSCHEM_BASE) --tcl 'set undo_type memory; set top_is_subckt 0; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
BENCHES := $(patsubst xschem/tb/%.sch,%,$(wildcard xschem/tb/*.sch))

VENV := .venv
PYTHON := $(VENV)/bin/python

# The bitcells use every primitive but the two that only the array uses
ARRAY_PRIMITIVES := magic/prims/tiler.tcl magic/prims/guardring.tcl
MAGIC_SOURCES := $(wildcard magic/lib/*.tcl magic/rules/$(KIT).tcl) \
	$(filter-out $(ARRAY_PRIMITIVES),$(wildcard magic/prims/*.tcl)) \
	magic/build.tcl magic/cells/sizes.tcl magic/cells/core.tcl

.PHONY: all views layouts netlists benches lef lef-views cace-views slices test check-layouts check-retention-grid \
	check-model check-model-sram10t check-cace-hold bench-pattern datasheets study study-short mc retention-sizing variant check-variant check-variant-twin clean
.DELETE_ON_ERROR:

all: views

# The sign-off's post scripts run in the environment, so the views bring it along
views: layouts netlists benches lef cace-views | $(VENV)/installed

layouts: $(LIBRARY_CELLS:%=build/gds/%.gds)

netlists: $(LIBRARY_CELLS:%=build/spice/%.spice)

benches: $(BENCHES:%=build/benches/%.spice)

lef: $(LIBRARY_CELLS:%=build/lef/%.lef)

# LAYOUTS
build/gds/%.gds: magic/cells/%.tcl $(MAGIC_SOURCES)
	@mkdir -p build/log
	CELL=$* $(MAGIC) magic/build.tcl > build/log/$*.magic.log 2>&1 || { cat build/log/$*.magic.log; exit 1; }
	@grep '^build:' build/log/$*.magic.log

# The array builder redraws its bitcell, so it runs after the bitcell's own build
build/gds/array8x8.gds: $(ARRAY_PRIMITIVES) magic/cells/sram8t.tcl magic/cells/array.tcl | build/gds/sram8t.gds

# The row pair redraws the bitcell too, so it waits for every other build that reads sram8t.mag
build/gds/rowpair64.gds: $(ARRAY_PRIMITIVES) magic/cells/sram8t.tcl magic/cells/array.tcl | build/gds/array8x8.gds build/lef/sram8t.lef

# The column waits for the row pair, since both redraw the bitcell in build/mag
build/gds/column64.gds: $(ARRAY_PRIMITIVES) magic/cells/sram8t.tcl magic/cells/array.tcl | build/gds/rowpair64.gds

# LEF
build/lef/%.lef: build/gds/%.gds magic/lef.tcl magic/lib/rules.tcl magic/rules/$(KIT).tcl
	@mkdir -p build/log
	CELL=$* $(MAGIC) magic/lef.tcl > build/log/$*.lef.log 2>&1 || { cat build/log/$*.lef.log; exit 1; }

# The array build deletes and rewrites sram8t.mag, so the bitcell's LEF waits for it
build/lef/sram8t.lef: | build/gds/array8x8.gds

# Copy the built LEF into views/lef/ for a commit. CI never runs this, so the rebuilt check
# compares the committed files with fresh ones.
lef-views: lef
	@mkdir -p views/lef
	cp $(LIBRARY_CELLS:%=build/lef/%.lef) views/lef/

# SCHEMATICS
# The schematic must carry the sizes that the layout is drawn with
build/spice/%.spice: xschem/%.sch xschem/%.sym magic/cells/sizes.tcl checks/schematic_sizes.tcl
	@mkdir -p build/spice build/log $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/spice -N $*.spice $< > build/log/$*.xschem.log 2>&1 || { cat build/log/$*.xschem.log; exit 1; }
	tclsh checks/schematic_sizes.tcl $@ magic/cells/sizes.tcl $*

# The array netlist carries the sram8t subcircuit, so the size check reads that one
build/spice/array8x8.spice: xschem/array8x8.sch xschem/array8x8.sym xschem/sram8t.sch xschem/sram8t.sym \
		build/generated/array8x8.ok magic/cells/sizes.tcl checks/schematic_sizes.tcl
	@mkdir -p build/spice build/log $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/spice -N array8x8.spice $< > build/log/array8x8.xschem.log 2>&1 || { cat build/log/array8x8.xschem.log; exit 1; }
	tclsh checks/schematic_sizes.tcl $@ magic/cells/sizes.tcl sram8t

# The row pair's netlist is typed around the bitcell's built subcircuit
build/spice/rowpair64.spice: magic/cells/rowpair64_netlist.tcl build/spice/sram8t.spice magic/cells/sizes.tcl \
		checks/schematic_sizes.tcl
	tclsh $< build/spice/sram8t.spice $@
	tclsh checks/schematic_sizes.tcl $@ magic/cells/sizes.tcl sram8t

# The column's netlist is typed the same way
build/spice/column64.spice: magic/cells/column64_netlist.tcl build/spice/sram8t.spice magic/cells/sizes.tcl \
		checks/schematic_sizes.tcl
	tclsh $< build/spice/sram8t.spice $@
	tclsh checks/schematic_sizes.tcl $@ magic/cells/sizes.tcl sram8t

# BENCHES
# A built deck takes its corner, temperature and supply from the sign-off, so the lint runs on every deck.
# Each deck carries the cells' schematic subcircuits, so it follows the cells' sheets as well as their symbols.
BENCH_CELLS := sram6t sram8t sram10t
build/benches/%.spice: xschem/tb/%.sch $(BENCH_CELLS:%=xschem/%.sym) $(BENCH_CELLS:%=xschem/%.sch) checks/deck_lint.py
	@mkdir -p build/benches build/log $(HOME)/.xschem
	$(XSCHEM_BENCH) -o $(CURDIR)/build/benches -N $*.spice $< > build/log/$*.bench.log 2>&1 || { cat build/log/$*.bench.log; exit 1; }
	python3 checks/deck_lint.py $@

build/benches/rbl_8t.spice: build/generated/rbl_8t.ok

build/benches/pattern_8x8.spice: build/generated/pattern_8x8.ok xschem/array8x8.sym

# The slices' decks are typed by their scripts, and each committed deck must equal a fresh one
build/benches/%_64.spice: benches/%_64.tcl benches/pattern.tcl benches/%_64.spice checks/deck_lint.py
	@mkdir -p build/benches
	tclsh $< $@
	@diff benches/$*_64.spice $@ > $@.diff || \
		{ echo "benches/$*_64.spice differs from the output of $<, see $@.diff"; rm -f $@; exit 1; }
	python3 checks/deck_lint.py $@

# SLICES
# What signoff/array64.toml reads: the slices' layouts, netlists and decks
SLICE_BENCHES := wordline_64 bitline_64
slices: $(SLICE_CELLS:%=build/gds/%.gds) $(SLICE_CELLS:%=build/spice/%.spice) $(SLICE_BENCHES:%=build/benches/%.spice)

# CACE VIEWS
# A template includes its bench's deck less the cells' own definitions and sources the deck's
# control block, so that the printed figures land in the run folder
CACE := $(VENV)/bin/cace
CACE_JOBS ?= 3
CACE_BENCHES := $(BENCHES:%=build/cace/benches/%.spice) $(BENCHES:%=build/cace/benches/%.control)

cace-views: $(CACE_BENCHES) | $(VENV)/installed
	$(PYTHON) checks/cace_lint.py cace/templates cace

build/cace/benches/%.spice build/cace/benches/%.control: build/benches/%.spice cace/split_deck.py $(wildcard benches/*.inc)
	@mkdir -p build/cace/benches
	python3 cace/split_deck.py $< build/cace/benches/$*.spice build/cace/benches/$*.control $(LIBRARY_CELLS)

# EXTRACTED CELLS
# CACE takes the sign-off's R+C netlist of each cell as its rcx netlist, which must be newer than the
# layout, or CACE extracts one of its own
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice signoff/sram.toml signoff/sram.limits.toml \
		signoff/bitcells.toml signoff/array.toml
	@mkdir -p build/log
	signoff extract signoff/sram.toml $* --out build/extract/$* > build/log/$*.extract.log 2>&1 || { cat build/log/$*.extract.log; exit 1; }

build/cace/netlist/rcx/%.spice: build/extracted/%.spice build/gds/%.gds
	@mkdir -p build/cace/netlist/rcx
	cp $< $@

# GENERATED VIEWS
# A fresh run of a script must reproduce the committed views
build/generated/array8x8.ok: xschem/array8x8.tcl xschem/sram8t_pins.tcl xschem/array8x8.sch xschem/array8x8.sym
	@mkdir -p build/generated
	tclsh $< build/generated/array8x8.sch build/generated/array8x8.sym
	@for view in sch sym; do \
		diff xschem/array8x8.$$view build/generated/array8x8.$$view > build/generated/array8x8.$$view.diff || \
		{ echo "xschem/array8x8.$$view differs from the output of $<, see build/generated/array8x8.$$view.diff"; exit 1; }; \
	done
	@touch $@

build/generated/rbl_8t.ok: xschem/tb/rbl_8t.tcl xschem/sram8t_pins.tcl xschem/tb/rbl_8t.sch
	@mkdir -p build/generated
	tclsh $< build/generated/rbl_8t.sch
	@diff xschem/tb/rbl_8t.sch build/generated/rbl_8t.sch > build/generated/rbl_8t.sch.diff || \
		{ echo "xschem/tb/rbl_8t.sch differs from the output of $<, see build/generated/rbl_8t.sch.diff"; exit 1; }
	@touch $@

build/generated/pattern_8x8.ok: xschem/tb/pattern_8x8.tcl benches/pattern.tcl xschem/array8x8.sym xschem/tb/pattern_8x8.sch
	@mkdir -p build/generated
	tclsh $< build/generated/pattern_8x8.sch
	@diff xschem/tb/pattern_8x8.sch build/generated/pattern_8x8.sch > build/generated/pattern_8x8.sch.diff || \
		{ echo "xschem/tb/pattern_8x8.sch differs from the output of $<, see build/generated/pattern_8x8.sch.diff"; exit 1; }
	@touch $@

# PYTHON ENVIRONMENT
# A stamp marks the install, because the interpreter in the environment is a link to an older file
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# OWN LAYOUT CHECKS
# LU.b and the wide-metal rules on every layout, and the guard ring on the array and the slices
check-latchup-%: build/gds/%.gds | $(VENV)/installed
	$(PYTHON) checks/latchup.py $<

check-wide-metal-%: build/gds/%.gds | $(VENV)/installed
	$(PYTHON) checks/wide_metal.py $<

check-guard-ring-%: build/gds/%.gds | $(VENV)/installed
	$(PYTHON) checks/guard_ring.py $<

check-layouts: $(LIBRARY_CELLS:%=check-latchup-%) $(LIBRARY_CELLS:%=check-wide-metal-%) check-guard-ring-array8x8 \
	$(SLICE_CELLS:%=check-latchup-%) $(SLICE_CELLS:%=check-wide-metal-%) $(SLICE_CELLS:%=check-guard-ring-%)

# RETENTION GRID
# Exit status 1 of signoff sim only says that a row missed at this supply, so the check reads the
# figures itself and fails on a run that printed none
check-retention-grid: views
	@mkdir -p build/retention_grid
	signoff sim signoff/sram.toml retention_8t --corner tt > build/retention_grid/retention.txt; test $$? -le 1
	signoff sim signoff/sram.toml hold_8t --corner tt --at vdd=0.45 > build/retention_grid/hold.txt; test $$? -le 1
	python3 checks/retention_grid.py build/retention_grid/retention.txt build/retention_grid/hold.txt

# VERILOG MODEL
# The model runs the pattern of benches/pattern.tcl and is compared with the words of the tt pattern
# run, which only a finished sign-off leaves
WORDS ?= build/signoff/sram/spec/pattern_8x8/tt/pattern_words.csv
MODEL_SOURCES := views/verilog/sram6t.v views/verilog/sram8t.v views/verilog/array8x8.v

build/model/pattern_8x8.v: benches/pattern_model.tcl benches/pattern.tcl
	@mkdir -p build/model
	tclsh $< $@

# The models carry no delays, so only the bench sets a timescale
build/model/pattern_8x8.vvp: build/model/pattern_8x8.v $(MODEL_SOURCES)
	iverilog -g2005 -Wall -Wno-timescale -s pattern_8x8 -o $@ $(MODEL_SOURCES) $<

build/model/words.csv: build/model/pattern_8x8.vvp
	vvp -n $< +words=$@

check-model: build/model/words.csv | $(VENV)/installed
	$(PYTHON) checks/model_words.py $< "$(WORDS)"
	@$(MAKE) --no-print-directory check-model-sram10t

# The 10T is in no array and no pattern, so a bench of its own steps one cell through writes, holds
# and reads
build/model/sram10t_steps.vvp: benches/sram10t_steps.v views/verilog/sram6t.v views/verilog/sram10t.v
	@mkdir -p build/model
	iverilog -g2005 -Wall -Wno-timescale -s sram10t_steps -o $@ $^

check-model-sram10t: build/model/sram10t_steps.vvp
	vvp -n $<

# CACE AGAINST THE SIGN-OFF
# The comparison runs off the default corner and supply, so that a token that fell back to tt or
# 1.2 V shows. CACE exits with 2 when a row misses, and the check then reads the figure all the same.
CACE_HOLD := build/cace_hold
CACE_HOLD_CORNER := ff_hot
CACE_HOLD_VDD := 0.45
CACE_HOLD_PARAMETER := hold_8t_450mv_cold_hot

check-cace-hold: views build/cace/netlist/rcx/sram8t.spice | $(VENV)/installed
	@rm -rf $(CACE_HOLD) && mkdir -p $(CACE_HOLD)
	ROOT=$(CURDIR) $(CACE) cace/sram8t.yaml -s rcx -p $(CACE_HOLD_PARAMETER) --no-progress-bar -j 1 \
		--run-path $(CACE_HOLD)/runs > $(CACE_HOLD)/cace.log 2>&1; \
		status=$$?; test $$status -eq 0 -o $$status -eq 2 || { cat $(CACE_HOLD)/cace.log; exit 1; }
	signoff sim signoff/sram.toml hold_8t --corner $(CACE_HOLD_CORNER) --at vdd=$(CACE_HOLD_VDD) \
		--out $(CACE_HOLD)/signoff > $(CACE_HOLD)/signoff.txt; test $$? -le 1
	ROOT=$(CURDIR) $(PYTHON) checks/cace_hold.py --datasheet cace/sram8t.yaml \
		--parameter "$$(echo $(CACE_HOLD)/runs/RUN_*/parameters/$(CACE_HOLD_PARAMETER))" \
		--signoff $(CACE_HOLD)/signoff.txt --configuration signoff/sram.toml \
		--corner $(CACE_HOLD_CORNER) --vdd $(CACE_HOLD_VDD)

# DATASHEETS
# The sign-off runs its rows on the same tree first, then CACE runs each cell's datasheet on up to
# CACE_JOBS cores, and cace/datasheet.py writes the datasheet only where both agree. CACE's exit
# status 2, a missed row, can hide an error of an earlier parameter, so the script reads every
# status from CACE's summary.
DATASHEET_SIGNOFF := build/datasheets/signoff
DATASHEET_COMMAND := make datasheets

.NOTPARALLEL: datasheets
datasheets: views $(LIBRARY_CELLS:%=build/cace/netlist/rcx/%.spice) | $(VENV)/installed
	@mkdir -p build/datasheets doc/datasheets
	signoff run signoff/sram.toml --only spec -j $(CACE_JOBS) --out $(DATASHEET_SIGNOFF) \
		> build/datasheets/signoff.log; status=$$?; tail -n 1 build/datasheets/signoff.log; test $$status -le 1
	for cell in $(LIBRARY_CELLS); do \
		rm -rf build/cace/runs/$$cell; \
		ROOT=$(CURDIR) $(CACE) cace/$$cell.yaml -s rcx --no-progress-bar -j $(CACE_JOBS) --parallel-parameters $(CACE_JOBS) \
			--run-path build/cace/runs/$$cell > build/datasheets/$$cell.cace.log 2>&1; status=$$?; \
		test $$status -eq 0 -o $$status -eq 2 || { tail -n 40 build/datasheets/$$cell.cace.log; exit 1; }; \
		ROOT=$(CURDIR) $(PYTHON) cace/datasheet.py --cell $$cell --runs build/cace/runs/$$cell \
			--signoff $(DATASHEET_SIGNOFF) --out doc/datasheets/$$cell.md --command "$(DATASHEET_COMMAND)" || exit 1; \
	done

# PATTERN BENCHMARK
# One run of the pattern deck at ss_cold on one core, with the extraction that signoff sim does
# first; a benchmark, not a timed test
bench-pattern: views
	@mkdir -p build/bench_pattern
	@start=$$(date +%s.%N); \
	signoff sim signoff/sram.toml pattern_8x8 --corner ss_cold > build/bench_pattern/sim.txt; status=$$?; \
	end=$$(date +%s.%N); cat build/bench_pattern/sim.txt; \
	test $$status -le 1 || exit $$status; \
	grep -q '^pattern_8x8 ss_cold: .*points=' build/bench_pattern/sim.txt || { echo "bench-pattern: the run printed no points"; exit 1; }; \
	echo "bench-pattern: wall time $$(awk "BEGIN { printf \"%.1f\", $$end - $$start }") s," \
		"$$(grep -o 'points=[0-9.e+]*' build/bench_pattern/sim.txt) accepted time points at ss_cold"

# STUDIES
# Each variant is drawn, checked and extracted in a folder and under a name of its own, so no study
# touches the sign-off's run folder. The agreement check and the worst corners read the last sign-off
# run.
STUDY_JOBS ?= 4
N ?= 1000
STUDY_DIR := doc/study
SHORT_DIR := build/study/short
SIGNOFF_SPEC ?= build/signoff/sram/spec
SIGNOFF_RUN ?= the last local sign-off run
TREND := $(PYTHON) study/trend.py
TREND_PENDING := --pending signoff/pending --key miss:trend
CELL_RATIO_TREND := --x cell_ratio --y read_snm_mv --rises
PULLUP_RATIO_TREND := --x pullup_ratio --y write_margin_mv --falls

study: views | $(VENV)/installed
	$(PYTHON) study/sweep.py cell_ratio pullup_ratio supply temperature wordline crossings butterfly --jobs $(STUDY_JOBS) \
		--signoff-values $(SIGNOFF_SPEC)/values.csv
	$(MAKE) --no-print-directory mc
	$(PYTHON) study/sweep.py retention_cells --jobs $(STUDY_JOBS) --signoff-values $(SIGNOFF_SPEC)/values.csv
	$(PYTHON) study/plot.py $(STUDY_DIR) butterfly cell_ratio pullup_ratio supply temperature wordline retention_cells
	$(TREND) $(STUDY_DIR)/cell_ratio.csv $(CELL_RATIO_TREND) --corner tt $(TREND_PENDING):cell_ratio_tt
	$(TREND) $(STUDY_DIR)/cell_ratio.csv $(CELL_RATIO_TREND) --corner worst $(TREND_PENDING):cell_ratio_worst
	$(TREND) $(STUDY_DIR)/pullup_ratio.csv $(PULLUP_RATIO_TREND) --corner tt $(TREND_PENDING):pullup_ratio_tt
	$(TREND) $(STUDY_DIR)/pullup_ratio.csv $(PULLUP_RATIO_TREND) --corner worst $(TREND_PENDING):pullup_ratio_worst
	$(PYTHON) study/report.py study/study.md.in $(STUDY_DIR) $(SIGNOFF_SPEC) "$(SIGNOFF_RUN)" doc/study.md

mc: views | $(VENV)/installed
	$(PYTHON) study/sweep.py mc --samples $(N) --jobs $(STUDY_JOBS) --signoff-values $(SIGNOFF_SPEC)/values.csv
	$(PYTHON) study/plot.py $(STUDY_DIR) mc

# The pull-up sizing of the 8T runs six variants whole with their samples, outside CI
SIZING_JOBS ?= 4

retention-sizing: views | $(VENV)/installed
	$(PYTHON) study/retention_sizing.py --jobs $(SIZING_JOBS) --out $(STUDY_DIR)
	$(PYTHON) study/plot.py $(STUDY_DIR) retention_sizing

study-short: views | $(VENV)/installed
	$(PYTHON) study/sweep.py cell_ratio pullup_ratio --corners tt --jobs 2 --out $(SHORT_DIR)
	$(TREND) $(SHORT_DIR)/cell_ratio.csv $(CELL_RATIO_TREND) --corner tt $(TREND_PENDING):cell_ratio_tt
	$(TREND) $(SHORT_DIR)/pullup_ratio.csv $(PULLUP_RATIO_TREND) --corner tt $(TREND_PENDING):pullup_ratio_tt
	$(PYTHON) study/agreement.py $(SHORT_DIR) $(SIGNOFF_SPEC) --corners tt

# VARIANTS
# A variant is drawn, checked, extracted and measured in build/variants/NAME/ under the name
# variant-NAME, so no variant run empties the sign-off's folder. Bad input is refused before the
# views or the variant are drawn.
VARIANT_JOBS ?= 4
CHECK_JOBS ?= 2
VARIANT := $(PYTHON) study/variant.py
VARIANT_ARGUMENTS = --name "$(NAME)" --sizes "$(SIZES)" --jobs $(VARIANT_JOBS) $(if $(CELLS),--cells "$(CELLS)") \
	$(if $(filter 1,$(ARRAY)),--array) $(if $(filter 1,$(DATASHEET)),--datasheet) \
	--signoff-spec $(SIGNOFF_SPEC) --signoff-run "$(SIGNOFF_RUN)"
TWIN := --cells sram6t,sram8t --benches hold_8t --corners tt --samples 0 --jobs 1

variant: | $(VENV)/installed
	@$(VARIANT) $(VARIANT_ARGUMENTS) --check-input
	@$(MAKE) --no-print-directory views
	$(VARIANT) $(VARIANT_ARGUMENTS)

# The drawn sizes through the variant builder must give the sign-off's figures at tt, so this reads
# the report of a whole sign-off run first and fails without one
check-variant: views | $(VENV)/installed
	$(PYTHON) checks/variant_agreement.py $(SIGNOFF_SPEC)
	$(VARIANT) --name check_drawn --drawn-sizes --corners tt --samples 0 --jobs $(CHECK_JOBS)
	$(PYTHON) checks/variant_agreement.py $(SIGNOFF_SPEC) build/variants/check_drawn/values.csv --corner tt
	$(PYTHON) checks/variant_agreement.py $(SIGNOFF_SPEC) build/variants/check_drawn/values.csv --corner tt \
		--limits signoff/bitcells.toml
	@$(MAKE) --no-print-directory check-variant-twin

# pd060 holds 7 mV less than the drawn cell at tt, so equal figures mean that its sizes were lost
check-variant-twin: views | $(VENV)/installed
	$(VARIANT) --name twin_drawn --drawn-sizes $(TWIN)
	$(VARIANT) --name twin_pd060 --sizes "pulldown_width 0.60" $(TWIN)
	$(PYTHON) checks/variant_twin.py build/variants/twin_drawn/values.csv build/variants/twin_pd060/values.csv pd060

# TESTS
test: views | $(VENV)/installed
	@mkdir -p build/test
	$(MAGIC) tests/run.tcl 2>&1 | tee build/test/tcltest.log | grep -v '^\(Using\|Processing\|Switching\|Loading\|Input style\|The following\|    pblock\|2 Magic\|Warning:  snap\|and may be\|change units\)'
	@grep -qE '^[0-9]+ passed, 0 failed$$' build/test/tcltest.log
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-layouts
	$(MAKE) --no-print-directory check-retention-grid
	$(MAKE) --no-print-directory check-cace-hold

clean:
	rm -rf build
