# rodlink_bias_equalizer

PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/rodlink_eq.toml
ARRAYS := precursor postcursor

.PHONY: all setup build rtl stimulus layout extracted wiring layout-pictures unit-test test signoff link link-440 code-search datasheet-codes crossed-corners mismatch-shares offset-nodesets bias-nodesets sequencer sequencer-flow datasheet startup-removed clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: rtl stimulus

rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

stimulus: build/stimulus/link_prbs9.inc

build/stimulus/link_prbs9.inc: scripts/make_stimulus.py scripts/rodlink/link.py scripts/rodlink/signals.py
	$(PYTHON) scripts/make_stimulus.py build/stimulus

layout: $(ARRAYS:%=build/gds/%.gds) $(ARRAYS:%=build/schematic/%.sp)

# The kit's PCell library writes and removes a file of a fixed name in the temporary folder, so two builds at once
# (the fault copies) removed each other's file. Each build gets a temporary folder of its own.
build/gds/precursor.gds build/gds/postcursor.gds &: scripts/layout/draw_arrays.py scripts/layout/composition.py cells/gm_unit.sp $(ARRAYS:%=cells/%.sp)
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) scripts/layout/draw_arrays.py cells build/gds

# The drawn cells' schematics carry gm_unit, which the analog configurations need beside each stage.
build/schematic/%.sp: cells/gm_unit.sp cells/%.sp
	mkdir -p build/schematic
	(echo "* $*, with gm_unit: written by make layout from $^"; cat $^) > $@

# Merge the extracted fingers into devices with m, because one device a finger made the transients several times slower.
extracted: $(ARRAYS:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds build/schematic/%.sp scripts/layout/merge_parallel.py
	signoff extract -D merged= signoff/$*.toml $*
	$(PYTHON) scripts/layout/merge_parallel.py build/extracted/$*.spice $@

# Wiring of every signal net in the extracted arrays, and its share for each unit tile on the net
wiring: extracted
	$(PYTHON) scripts/layout/wiring.py cells $(ARRAYS:%=build/extracted/%.spice)

layout-pictures: layout
	$(PYTHON_EXE) scripts/layout/plot_arrays.py build/gds doc

unit-test:
	$(PYTHON) -m pytest -q tests

# Run the arrays' own configurations beside the lane's, because they are short and the lane's run is the critical
# path. Their logs are printed when they end, and the target fails if any of the three fails.
signoff: build extracted
	mkdir -p build/logs
	signoff run signoff/precursor.toml > build/logs/precursor.log 2>&1 & precursor=$$!; \
	signoff run signoff/postcursor.toml > build/logs/postcursor.log 2>&1 & postcursor=$$!; \
	status=0; signoff run $(CONFIG) || status=$$?; \
	wait $$precursor || status=$$?; cat build/logs/precursor.log; \
	wait $$postcursor || status=$$?; cat build/logs/postcursor.log; \
	exit $$status

# Check the datasheet codes against the worst-corner code-pair search on this run's own stage responses
RUN_RESPONSES := build/signoff/rodlink_eq/spec
test: build extracted unit-test signoff
	$(PYTHON) scripts/check_datasheet_codes.py $(RUN_RESPONSES)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# A missed row makes signoff sim exit non-zero, so the plot is written first and the target exits with its status.
link: build extracted
	status=0; signoff sim $(CONFIG) link_prbs9 --corner tt --samples 0 || status=$$?; \
	$(PYTHON) scripts/plot_eye.py build/signoff/rodlink_eq.sim.link_prbs9 build/plots --order 9 --polarity -1 || exit $$?; \
	exit $$status

# The eye at 440 mVppd at the transmitter, the amplitude of the published 22FDX equalizer's measurements, outside CI.
# The rows are judged at this amplitude too and some miss, so the figures are written first and the target then
# exits with the simulation's status.
LINK_440 := build/link_440
link-440: build extracted
	status=0; signoff sim $(CONFIG) link_prbs9 --corner tt --samples 0 --at amplitude_scale=2.2 --out $(LINK_440) || status=$$?; \
	(echo "Written by make link-440, which runs signoff sim $(CONFIG) link_prbs9 --corner tt --samples 0 --at amplitude_scale=2.2"; \
	 echo "(440 mVppd at the transmitter, extracted arrays, datasheet codes)"; \
	 grep -h " = " $(LINK_440)/spec/link_prbs9/*/post.log) > doc/link_440.txt || exit 1; \
	cat doc/link_440.txt; \
	grep -q "^eye_mv = " doc/link_440.txt || exit 1; \
	exit $$status

code-search:
	(echo "Written by make code-search, which runs python3 scripts/code_search.py"; $(PYTHON) scripts/code_search.py) > doc/code_search.txt

# A missed row makes signoff sim exit non-zero, and the responses are still written, so carry on.
# The datasheet codes are the pair with the best worst-corner eye_frac over the stage responses of the three corners.
CODE_RUN := build/signoff/datasheet_codes
datasheet-codes: build extracted
	-signoff sim $(CONFIG) precursor_ac postcursor_ac --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out $(CODE_RUN)
	(echo "Written by make datasheet-codes, which runs python3 scripts/datasheet_codes.py on the tt, slow_cold and fast_hot stage responses"; \
	 $(PYTHON) scripts/datasheet_codes.py $(CODE_RUN)/spec) > doc/datasheet_codes.txt

crossed-corners: build extracted
	(echo "Written by make crossed-corners, which runs python3 scripts/crossed_corners.py"; \
	 $(PYTHON) scripts/crossed_corners.py) > doc/crossed_corners.txt

# The offset bench's node sets come from the settled chip at tt, on the schematic. The record bench runs from a
# configuration of its own in build, so that sign-off never runs it.
OFFSET_RECORD := build/offset_nodesets
offset-nodesets: build
	mkdir -p $(OFFSET_RECORD)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "offset_record"\ndeck = "benches/offset_record.sp"\n' \
	 > $(OFFSET_RECORD)/record.toml
	signoff sim $(OFFSET_RECORD)/record.toml offset_record --corner tt --schematic --samples 0 -j 1 --out $(OFFSET_RECORD)/run
	$(PYTHON) scripts/offset_nodesets.py $(OFFSET_RECORD)/run/spec/offset_record/tt/offset_record.raw \
	 --command "make offset-nodesets, which runs benches/offset_record.sp at tt on the schematic" \
	 > $(OFFSET_RECORD)/offset_nodesets.inc
	mv $(OFFSET_RECORD)/offset_nodesets.inc benches/offset_nodesets.inc

# The benches that build the chip's bias start every operating point from the bias of their corner, written by
# bias-nodesets from one operating point a corner. The loop bench's two copies of the bias get theirs apart. The record bench runs from a configuration of its own in build.
BIAS_RECORD := build/bias_nodesets
BIAS_CORNERS := tt,slow_cold,fast_hot
bias-nodesets: build
	mkdir -p $(BIAS_RECORD)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "bias_record"\ndeck = "benches/bias_record.sp"\n' \
	 > $(BIAS_RECORD)/record.toml
	signoff sim $(BIAS_RECORD)/record.toml bias_record --corner $(BIAS_CORNERS) --samples 0 -j 3 --out $(BIAS_RECORD)/run
	$(PYTHON) scripts/bias_nodesets.py $(BIAS_RECORD)/run/spec/bias_record \
	 --command "make bias-nodesets, which runs benches/bias_record.sp at $(BIAS_CORNERS)" > $(BIAS_RECORD)/bias_nodesets.inc
	$(PYTHON) scripts/bias_nodesets.py $(BIAS_RECORD)/run/spec/bias_record --suffixes _max,_min \
	 --command "make bias-nodesets, which runs benches/bias_record.sp at $(BIAS_CORNERS)" > $(BIAS_RECORD)/loop_nodesets.inc
	mv $(BIAS_RECORD)/bias_nodesets.inc $(BIAS_RECORD)/loop_nodesets.inc benches/

mismatch-shares: build
	$(PYTHON) scripts/mismatch_shares.py --corner fast_hot --samples 20 --jobs 3

sequencer:
	$(PYTHON) scripts/sequencer_bench.py

sequencer-flow:
	$(PYTHON) scripts/sequencer_flow.py

# Several SPEC folders may be given, each bench and corner taken from the first that has it.
DATASHEET_RUNS ?= build/signoff/rodlink_eq/spec
datasheet:
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUNS) $(if $(RUN),--run "$(RUN)")

# Each corner runs in its own copy, because signoff sim of one bench at two corners shares a build folder.
# The copies take the working tree's tracked files, so uncommitted changes are simulated too.
STARTUP_CORNERS := tt slow_cold fast_hot
STARTUP_PATCH := tests/faults/cgm_ref_startup_removed.patch
STARTUP_INPUTS := $(STARTUP_PATCH) $(wildcard cells/*.sp benches/*) rtl/wake_sequencer.sv $(CONFIG) \
	signoff/rodlink_eq.limits.toml scripts/bench_figures.py $(wildcard scripts/rodlink/*.py) \
	$(ARRAYS:%=build/merged/%.spice) build/rtl/wake_sequencer.vvp build/stimulus/link_prbs9.inc

startup-removed: $(STARTUP_CORNERS:%=build/startup_removed/%.log) scripts/startup_removed.py
	(echo "Written by make startup-removed, which runs signoff sim $(CONFIG) wake --corner CORNER --samples 0" \
	 "at $(STARTUP_CORNERS) on copies with $(STARTUP_PATCH) applied, then python3 scripts/startup_removed.py"; \
	 $(PYTHON) scripts/startup_removed.py $(STARTUP_CORNERS:%=build/startup_removed/%.log)) > doc/startup_removed.txt

# A missed row makes signoff sim exit non-zero, which is expected here, so the status goes into the log. A log
# without the settling figure stays .partial, so that a crashed run is never taken as done.
build/startup_removed/%.log: $(STARTUP_INPUTS)
	rm -rf build/startup_removed/$* $@
	mkdir -p build/startup_removed/$*/build
	git ls-files -z | xargs -0 cp --parents -p -t build/startup_removed/$*
	patch -p1 -d build/startup_removed/$* < $(STARTUP_PATCH)
	cp -a build/gds build/merged build/rtl build/stimulus build/startup_removed/$*/build/
	@echo "running the wake bench at $* without the reference start-up"
	cd build/startup_removed/$* && { signoff sim $(CONFIG) wake --corner $* --samples 0; \
	 echo "signoff sim exit status $$?"; } > ../$*.log.partial 2>&1
	cat $@.partial
	grep -q "t_ref_settle_ns=" $@.partial
	mv $@.partial $@

clean:
	rm -rf build
