# power stage layout: GDS from the klayout.db script, and its picture for the docs
LAYOUT_BUILD := $(BUILD)/layout
PYTHON_EXE ?= python3

.PHONY: layout layout-plot
all: layout

layout: $(LAYOUT_BUILD)/power_stage.gds

$(LAYOUT_BUILD)/power_stage.gds: $(ROOT)/layout/power_stage.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# rewrites the committed picture; run after a layout change
layout-plot: $(LAYOUT_BUILD)/power_stage.gds
	$(PYTHON_EXE) $(ROOT)/layout/plot.py $< $(ROOT)/doc/power_stage_layout.png
