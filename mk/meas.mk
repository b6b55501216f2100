.PHONY: test-meas
test: test-meas

test-meas:
	tclsh tests/meas/run.tcl
	openroad -no_init -no_splash -exit tests/meas/run.tcl
