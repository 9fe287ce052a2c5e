# rodlink_bias_equalizer

PYTHON ?= python3
CONFIG := signoff/rodlink_eq.toml

.PHONY: all setup build rtl stimulus unit-test test signoff link code-search mismatch-shares clean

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
	(echo "Written by make code-search, which runs python3 scripts/code_search.py"; $(PYTHON) scripts/code_search.py) | tee doc/code_search.txt

mismatch-shares: build
	$(PYTHON) scripts/mismatch_shares.py --corner fast_hot --samples 20 --jobs 3

clean:
	rm -rf build
