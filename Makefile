# rodlink_bias_equalizer

PYTHON ?= python3
CONFIG := signoff/rodlink_eq.toml

.PHONY: all setup build rtl stimulus unit-test test signoff link code-search datasheet-codes crossed-corners clean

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

unit-test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build unit-test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

link: build
	signoff sim $(CONFIG) link_prbs9 --corner tt --samples 0
	$(PYTHON) scripts/plot_eye.py build/signoff/rodlink_eq.sim.link_prbs9 build/plots --order 9 --polarity -1

code-search:
	(echo "Written by make code-search, which runs python3 scripts/code_search.py"; $(PYTHON) scripts/code_search.py) > doc/code_search.txt

datasheet-codes: build
	signoff sim $(CONFIG) precursor_ac --corner tt --samples 0
	signoff sim $(CONFIG) postcursor_ac --corner tt --samples 0
	(echo "Written by make datasheet-codes, which runs python3 scripts/datasheet_codes.py on the tt stage responses"; \
	 $(PYTHON) scripts/datasheet_codes.py build/signoff/rodlink_eq.sim.precursor_ac/spec/precursor_ac/tt \
	 build/signoff/rodlink_eq.sim.postcursor_ac/spec/postcursor_ac/tt) > doc/datasheet_codes.txt

crossed-corners: build
	(echo "Written by make crossed-corners, which runs python3 scripts/crossed_corners.py"; \
	 $(PYTHON) scripts/crossed_corners.py) > doc/crossed_corners.txt

clean:
	rm -rf build
