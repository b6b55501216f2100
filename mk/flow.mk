# STOCK FLOW
.PHONY: flow

flow:
	tclsh flow/flow.tcl build/flow
