# DATASHEET PLOTS AND ROWS
PLOTS_BUILD := build/plots

.PHONY: plots datasheet-rows

# Every plot runs its benches afresh into build/plots. The channel bench runs alone, since
# it takes about 7 minutes on one core.
plots: logic layout
	tclsh doc/plots/pulse.tcl $(PLOTS_BUILD)/pulse doc/pulse_corners.png
	tclsh doc/plots/code_sweep.tcl $(PLOTS_BUILD)/code_sweep doc/code_sweep.png
	tclsh doc/plots/noise.tcl $(PLOTS_BUILD)/noise doc/noise_breakdown.png
	tclsh doc/plots/trim.tcl $(PLOTS_BUILD)/channel doc/trim_trials.png

# From the reports of the last whole runs of both configurations
datasheet-rows:
	tclsh doc/rows.tcl build/signoff/channel/report.json build/signoff/core/report.json doc/datasheet_rows.rst
