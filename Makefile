# ==============================================================================
# Makefile  build and test of the column readout
# ==============================================================================
BUILD := build
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all rtl layout plot test check frame signoff rules crossings mismatch clean

all: rtl

rtl: $(BUILD)/rtl/sequencer

$(BUILD)/rtl/sequencer: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# The kit's PCells load only inside KLayout, so the script runs under klayout -zz.
layout:
	$(KLAYOUT) layout/core.py

plot: layout
	$(KLAYOUT) layout/plot.py

test: all layout
	python3 -m pytest -q tests
	python3 scripts/layout_rules.py $(BUILD)/gds/core.gds
	signoff run signoff/column.toml
	signoff run signoff/core.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check:
	python3 -m pytest -q tests

frame: all
	signoff sim signoff/column.toml frame --corner tt

signoff: all layout
	signoff run signoff/column.toml
	signoff run signoff/core.toml

rules: layout
	python3 scripts/layout_rules.py $(BUILD)/gds/core.gds

# Outside CI: the short benches at every crossing, and gain mismatch at tt.
FRAME_POINTS ?= ss_3v0_p85,ff_3v6_m20

crossings: all layout
	python3 scripts/crossings.py --frame $(FRAME_POINTS)

mismatch: all layout
	signoff sim scripts/mismatch.toml transfer --corner tt --samples 10 --out $(BUILD)/mismatch

clean:
	rm -rf $(BUILD)
