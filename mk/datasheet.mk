# Datasheet curves from simulation: gain, power sweep, gm3, IMD3 and the layout (matplotlib)
.PHONY: datasheet-plots
datasheet-plots: all gm3 imd3-curve layout-plot
	python3 $(ROOT)/tools/datasheet_plots.py --build $(BUILD)/datasheet
