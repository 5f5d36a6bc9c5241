# ==============================================================================
# Makefile  build and test of the column readout
# ==============================================================================
BUILD := build
KLAYOUT := scripts/klayout_run.sh

.PHONY: all rtl layout plot test check frame signoff rules crossings mismatch clean

all: rtl

rtl: $(BUILD)/rtl/sequencer $(BUILD)/rtl/sequencer_n1

$(BUILD)/rtl/sequencer: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# one read a level, for the test-mode deck
$(BUILD)/rtl/sequencer_n1: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Psequencer.N_READS=1 -o $@ $<

# The kit's PCells load only inside KLayout, so the script runs under klayout -zz.
layout:
	$(KLAYOUT) layout/core.py
	$(KLAYOUT) layout/pixel3t.py
	$(KLAYOUT) layout/injrow.py
	$(KLAYOUT) layout/csink.py
	$(KLAYOUT) layout/clamp.py
	$(MAKE) -s $(BUILD)/bench/pixel3t_ref.sp

# The offset bench reads rows that are the drawn pixel without mismatch
# draws: its extraction, renamed, with mm_ok=0 on every device.
$(BUILD)/bench/pixel3t_ref.sp: $(BUILD)/gds/pixel3t.gds
	signoff extract signoff/pixel3t.toml pixel3t
	mkdir -p $(BUILD)/bench
	sed -e 's/^\.subckt pixel3t /.subckt pixel3t_ref /' -e 's/^\.ends pixel3t/.ends pixel3t_ref/' \
	    -e '/^X/s/$$/ mm_ok=0/' -e '1s/.*/* pixel3t_ref: drawn pixel without mismatch draws, made by make from the extraction/' \
	    build/extracted/pixel3t.spice > $@
	grep -q 'mm_ok=0' $@

plot: layout
	$(KLAYOUT) layout/plot.py

test: all layout
	python3 -m pytest -q tests
	python3 scripts/layout_rules.py $(BUILD)/gds/core.gds
	python3 scripts/layout_rules.py $(BUILD)/gds/pixel3t.gds --tile 3 3
	python3 scripts/layout_rules.py $(BUILD)/gds/injrow.gds --tile 3 1
	python3 scripts/layout_rules.py $(BUILD)/gds/csink.gds
	python3 scripts/layout_rules.py $(BUILD)/gds/clamp.gds
	signoff run signoff/column.toml
	signoff run signoff/core.toml
	signoff run signoff/pixel3t.toml
	signoff run signoff/injrow.toml
	signoff run signoff/csink.toml
	signoff run signoff/clamp.toml
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

check:
	python3 -m pytest -q tests

frame: all layout
	signoff sim signoff/column.toml frame --corner tt

signoff: all layout
	signoff run signoff/column.toml
	signoff run signoff/core.toml
	signoff run signoff/pixel3t.toml
	signoff run signoff/injrow.toml
	signoff run signoff/csink.toml
	signoff run signoff/clamp.toml

rules: layout
	python3 scripts/layout_rules.py $(BUILD)/gds/core.gds
	python3 scripts/layout_rules.py $(BUILD)/gds/pixel3t.gds --tile 3 3
	python3 scripts/layout_rules.py $(BUILD)/gds/injrow.gds --tile 3 1
	python3 scripts/layout_rules.py $(BUILD)/gds/csink.gds
	python3 scripts/layout_rules.py $(BUILD)/gds/clamp.gds

# Outside CI: the short benches at every crossing, gain mismatch and the
# dark-read spread of a two-row image at tt.
FRAME_POINTS ?= ss_3v0_p85,ff_3v6_m20,ff_3v0_p85

crossings: all layout
	python3 scripts/crossings.py --frame $(FRAME_POINTS)

mismatch: all layout
	signoff sim scripts/mismatch.toml transfer --corner tt --samples 10 --out $(BUILD)/mismatch
	signoff sim scripts/mismatch.toml darkread --corner tt --samples 30 --out $(BUILD)/darkread

clean:
	rm -rf $(BUILD)

# Stock OpenROAD flow of the sequencer core, outputs in build/flow
.PHONY: flow
flow:
	python3 flow/run.py

# Sequencer testbench in Icarus, compiled on every call so that a patched
# sequencer is never judged by an old image. A run that prints no figure fails.
.PHONY: logic
logic:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s sequencer_tb -o $(BUILD)/rtl/sequencer_tb rtl/sequencer.sv rtl/tb/sequencer_tb.sv
	vvp -n $(BUILD)/rtl/sequencer_tb > $(BUILD)/rtl/logic.log; status=$$?; cat $(BUILD)/rtl/logic.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9]' $(BUILD)/rtl/logic.log

# ------------------------------------------------------------------------------
# Model, test-mode records and datasheet
# ------------------------------------------------------------------------------
# The tt model run leaves its parameters, spectra and chain comparison in
# build/datasheet/model; model/params_tt.json is a copy of its parameters.
.PHONY: model-params testmode datasheet

model-params: all layout
	signoff sim signoff/column.toml model --corner tt --out $(BUILD)/datasheet/model
	cp $(BUILD)/datasheet/model/spec/model/tt/params.json model/params_tt.json

testmode:
	python3 -m model.testmode --params model/params_tt.json --reads 1000 --seed 1 --out $(BUILD)/testmode/record.csv
	python3 -m model.reduce $(BUILD)/testmode/record.csv

datasheet: all layout model-params plot
	signoff sim signoff/column.toml wake --corner tt --out $(BUILD)/datasheet/wake
	signoff sim scripts/branches.toml power_branches --corner tt --schematic --out $(BUILD)/datasheet/branches
	signoff sim signoff/column.toml frame --corner tt --out $(BUILD)/datasheet/frame
	python3 scripts/datasheet_plots.py $(BUILD)/datasheet doc
