# The drawn doubler cell: layout/rcp_cell.tcl run in Magic with the kit's technology, its own
# extraction with parallel fingers merged, and a picture of it for the documentation.
LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PYTHON ?= /usr/bin/python3
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/rcp_cell.gds $(LAYOUT_BUILD)/rcp_cell_merged.spice

# Magic exits 0 even when a Tcl command fails, so each output is removed first and must reappear.
$(LAYOUT_BUILD)/rcp_cell.gds: layout/rcp_cell.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC_BATCH) layout/rcp_cell.tcl > $(LAYOUT_BUILD)/rcp_cell.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/rcp_cell.log; exit 1; }

# The extraction reads a second drawing with a label on every track, which names the inner nets
# as the schematic does; its geometry is that of the GDS above.
$(LAYOUT_BUILD)/rcp_cell_merged.spice: layout/rcp_cell.tcl layout/rcp_cell_extract.tcl layout/merge_parallel.py design/rcp_cell.spice
	@mkdir -p $(LAYOUT_BUILD)/named
	@rm -f $@ $(LAYOUT_BUILD)/named/rcp_cell.gds $(LAYOUT_BUILD)/named/rcp_cell_fingers.spice
	RCP_DEBUG=1 RCP_OUT=$(LAYOUT_BUILD)/named $(MAGIC_BATCH) layout/rcp_cell.tcl > $(LAYOUT_BUILD)/named/draw.log 2>&1
	@test -s $(LAYOUT_BUILD)/named/rcp_cell.gds || { tail -20 $(LAYOUT_BUILD)/named/draw.log; exit 1; }
	RCP_OUT=$(LAYOUT_BUILD)/named $(MAGIC_BATCH) layout/rcp_cell_extract.tcl > $(LAYOUT_BUILD)/named/extract.log 2>&1
	@test -s $(LAYOUT_BUILD)/named/rcp_cell_fingers.spice || { tail -20 $(LAYOUT_BUILD)/named/extract.log; exit 1; }
	$(PYTHON) layout/merge_parallel.py $(LAYOUT_BUILD)/named/rcp_cell_fingers.spice design/rcp_cell.spice $@
	@test -s $@

layout-png: doc/rcp_cell_layout.png

doc/rcp_cell_layout.png: $(LAYOUT_BUILD)/rcp_cell.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< rcp_cell $@ 700
