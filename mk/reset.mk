# RESET TEST
# The run itself only fails when it cannot finish. test-reset also holds the
# count to zero, while signoff judges the printed figure.
RESET_BUILD ?= build/logic

.PHONY: logic-reset test-reset
test: test-reset

logic-reset: tests/logic/trim_search_reset_tb.sv $(LOGIC_RTL)
	mkdir -p $(RESET_BUILD)
	iverilog -g2012 -Wall -s trim_search_reset_tb -o $(RESET_BUILD)/trim_search_reset_tb.vvp $^
	vvp -n $(RESET_BUILD)/trim_search_reset_tb.vvp > $(RESET_BUILD)/trim_search_reset.log; \
	  status=$$?; grep -v '\$$finish called' $(RESET_BUILD)/trim_search_reset.log; exit $$status

test-reset: logic-reset
	grep -qx 'unknown_outputs = 0' $(RESET_BUILD)/trim_search_reset.log
