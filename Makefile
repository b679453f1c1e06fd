# ---------------------------------------------------------------------------
# Makefile  Build, benches and checks of the duty-cycle corrector
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER   ?= typical
FIN      ?= 500e6
BUILD    := build
RTL      := $(wildcard rtl/*.sv)
VVP      := $(BUILD)/rtl/loop_logic.vvp
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)

.PHONY: all demo check test test-python test-rtl signoff tables rtl layout layout-png flow line line-full compare compare-down loop loop-integration behav settle-full crossings clean

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

all: rtl

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): $(RTL) benches/loop/loop_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s loop_logic -f rtl/dcc_logic.f benches/loop/loop_logic.sv

tables:
	$(PYTHON) tools/make_tables.py

# The fine line's layout, drawn from its schematic; the GDS is never committed.
# The same drawing under the name fine_line_drawn is the one that the loop
# configuration lists beside the schematic.
layout: $(BUILD)/layout/fine_line.gds $(BUILD)/layout/fine_line_drawn.gds

$(BUILD)/layout/fine_line.gds: layout/fine_line.py analog/fine_line.sp
	$(PYTHON) layout/fine_line.py --schematic analog/fine_line.sp --out $@

$(BUILD)/layout/fine_line_drawn.gds: layout/fine_line.py analog/fine_line.sp
	$(PYTHON) layout/fine_line.py --schematic analog/fine_line.sp --out $@ --name fine_line_drawn

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py $(BUILD)/layout/fine_line.gds doc/plots/fine_line_layout.png

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Both typical points at once, figures side by side
demo:
	mkdir -p $(BUILD)/demo
	@$(PYTHON) benches/loop.py --corner typical --fin 300e6 --folder $(BUILD)/demo/300 \
	    > $(BUILD)/demo/300.out 2>&1 & first=$$!; \
	$(PYTHON) benches/loop.py --corner typical --fin 500e6 --folder $(BUILD)/demo/500 \
	    > $(BUILD)/demo/500.out 2>&1; second=$$?; \
	wait $$first; first=$$?; \
	printf '%-40s %s\n' "typical 300 MHz" "typical 500 MHz"; \
	pr -m -t -w 82 $(BUILD)/demo/300.out $(BUILD)/demo/500.out; \
	test $$first -eq 0 -a $$second -eq 0

loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --fin $(FIN) --folder $(BUILD)/loop/$(CORNER)_$(FIN)

# The transistor cycles of a finished make loop rerun at another setting
XTRTOL ?= 1
STEPS  ?= 50
RELTOL ?= 1e-3

loop-integration:
	$(PYTHON) benches/loop/integration.py $(BUILD)/loop/$(CORNER)_$(FIN) --corner $(CORNER) --fin $(FIN) \
	    --xtrtol $(XTRTOL) --steps $(STEPS) --reltol $(RELTOL)

# Whole settling run on transistors at the six loop points, two at a time
SETTLE := $(BUILD)/settle-full

settle-full:
	mkdir -p $(SETTLE)
	printf '%s\n\n%s\n%s\n' "# Full transistor settling runs" \
	    "| Corner | Input | Preset | Final code | Locked | Judged by | CPU |" \
	    "|---|---|---|---|---|---|---|" > $(SETTLE)/results.md
	@for corner in typical slow fast; do \
	    for fin in 300e6 500e6; do \
	        $(PYTHON) benches/loop.py --case settle --cycles 64 --corner $$corner --fin $$fin \
	            --folder $(SETTLE)/$${corner}_$$fin --results $(SETTLE)/results.md \
	            > $(SETTLE)/$${corner}_$$fin.out 2>&1 & \
	    done; \
	    wait; \
	done
	cat $(SETTLE)/results.md

# the logic through the kit's OpenROAD flow, slack at the slow and fast corners
flow:
	$(PYTHON) flow/run.py --folder $(abspath $(BUILD))/flow

line:
	$(PYTHON) benches/line.py --corner $(CORNER) --folder $(BUILD)/line/$(CORNER)

# Every fine code at every coarse code, one deck a coarse code
LINE_FULL := $(BUILD)/line-full

# Model against the whole transistor loop after a 5 % step, one corner: the
# sign-off bench's step from 300 to 315 MHz, and the step back outside CI
compare:
	$(PYTHON) benches/model.py --compare --corner $(CORNER) --folder $(BUILD)/compare/$(CORNER)

compare-down:
	$(PYTHON) benches/model.py --compare --down --corner $(CORNER) --folder $(BUILD)/compare-down/$(CORNER)

line-full:
	mkdir -p $(LINE_FULL)
	$(PYTHON) benches/line.py --corner $(CORNER) --folder $(LINE_FULL)/$(CORNER) --full $(LINE_FULL)/$(CORNER).md

# Behavioural closed loop: Icarus cases, then the deck with the logic in d_cosim
BEHAV := $(wildcard benches/behav/behav_*.sv)

behav:
	mkdir -p $(BUILD)/behav
	iverilog -g2012 -o $(BUILD)/behav/behav_tb.vvp -s behav_tb -f rtl/dcc_logic.f $(BEHAV)
	vvp -n $(BUILD)/behav/behav_tb.vvp | tee $(BUILD)/behav/behav_tb.log
	grep -q "^[0-9]* passed, 0 failed" $(BUILD)/behav/behav_tb.log
	iverilog -g2012 -o $(BUILD)/behav/behav_dut.vvp -s behav_dut -f rtl/dcc_logic.f \
	    $(filter-out benches/behav/behav_tb.sv,$(BEHAV))
	sed 's#$$PDK_ROOT/$$PDK#$(PDK_ROOT)/ihp-sg13g2#' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit \
	    > $(BUILD)/behav/.spiceinit
	echo "set num_threads=1" >> $(BUILD)/behav/.spiceinit
	cd $(BUILD)/behav && ngspice -b ../../benches/behav/behav_loop.sp

# Block benches at the crossing corners of benches/blocks/blocks.toml, outside CI
JOBS     ?= 1

crossings: $(BUILD)/blocks/code_latch_tb.sp
	$(PYTHON) tools/crossings.py --config benches/blocks/blocks.toml --folder $(BUILD)/crossings --jobs $(JOBS)

# code_latch_tb's deck is written by its generator, never committed
$(BUILD)/blocks/code_latch_tb.sp: tools/code_latch_tb.py
	mkdir -p $(dir $@)
	$(PYTHON) tools/code_latch_tb.py > $@

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	tests/rtl/run.sh reset
	tests/rtl/run.sh logic
	tests/rtl/run.sh synth
	tests/rtl/run.sh cosim
	tests/rtl/run.sh equiv

signoff: rtl layout
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
