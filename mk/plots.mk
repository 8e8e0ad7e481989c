# datasheet plots from a signoff run folder; name plots in PLOTS to make only those
FOLDER ?= build/signoff/channel
PLOTS ?=

plots:
	tclsh scripts/plots.tcl $(FOLDER) $(PLOTS)

.PHONY: plots
