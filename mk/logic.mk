# TRIM SEARCH LOGIC
LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/trim_search.sv

.PHONY: logic test-logic
all: logic
test: test-logic

logic: $(LOGIC_BUILD)/trim_search_cosim.vvp

# ivlng loads libvvp and its VPI module from ngspice's own library folder,
# so the compiled design is the only file that d_cosim needs here.
$(LOGIC_BUILD)/trim_search_cosim.vvp: rtl/trim_search_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_search_cosim -o $@ $^

$(LOGIC_BUILD)/trim_search_tb.vvp: tests/logic/trim_search_tb.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_search_tb -o $@ $^

# CO-SIMULATION CHECK
# ngspice expands environment variables in .include but not in sim_args, so
# the project's includes are read in and $ROOT becomes the folder that
# ngspice runs in, as signoff does for its own runs.
$(LOGIC_BUILD)/cosim_check.sp: tests/logic/cosim_check.sp benches/trim_logic.inc
	mkdir -p $(@D)
	awk '$$1 == ".include" && $$2 ~ /^\$$ROOT\// { file = substr($$2, 7); \
	  while ((getline line < file) > 0) print line; close(file); next } { print }' $< \
	  | sed 's|\$$ROOT/|./|g' > $@

test-logic: $(LOGIC_BUILD)/trim_search_tb.vvp $(LOGIC_BUILD)/trim_search_cosim.vvp $(LOGIC_BUILD)/cosim_check.sp
	vvp -n $(LOGIC_BUILD)/trim_search_tb.vvp
	ngspice -b $(LOGIC_BUILD)/cosim_check.sp > $(LOGIC_BUILD)/cosim_check.log 2>&1; \
	  status=$$?; grep -E '^(true code|[0-9]+ passed)' $(LOGIC_BUILD)/cosim_check.log; exit $$status
