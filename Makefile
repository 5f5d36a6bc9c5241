# ==============================================================================
# Makefile  build and test of the column readout
# ==============================================================================
BUILD := build

.PHONY: all rtl test check frame signoff clean

all: rtl

rtl: $(BUILD)/rtl/sequencer

$(BUILD)/rtl/sequencer: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

test: all
	python3 -m pytest -q tests
	signoff run signoff/column.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check:
	python3 -m pytest -q tests

frame: all
	signoff sim signoff/column.toml frame --corner tt

signoff: all
	signoff run signoff/column.toml

clean:
	rm -rf $(BUILD)
