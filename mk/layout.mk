# The drawn doubler cell: layout/rcp_cell.tcl run in Magic with the kit's technology, and a
# picture of it for the documentation.
LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/rcp_cell.gds

# Magic exits 0 even when a Tcl command fails, so the GDS is removed first and must reappear.
$(LAYOUT_BUILD)/rcp_cell.gds: layout/rcp_cell.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rcp_cell.tcl > $(LAYOUT_BUILD)/rcp_cell.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/rcp_cell.log; exit 1; }

layout-png: doc/rcp_cell_layout.png

doc/rcp_cell_layout.png: $(LAYOUT_BUILD)/rcp_cell.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< rcp_cell $@ 700
