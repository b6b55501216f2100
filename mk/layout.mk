# DRAWN CORE
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout layout-png
all: layout

layout: $(LAYOUT_BUILD)/core.gds

$(LAYOUT_BUILD)/core.gds: layout/core.tcl
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > $(LAYOUT_BUILD)/magic.log 2>&1 </dev/null \
	  || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	test -s $@

layout-png: $(LAYOUT_BUILD)/core.gds
	klayout -zz -r layout/png.py -rd gds=$< -rd png=doc/core_layout.png
