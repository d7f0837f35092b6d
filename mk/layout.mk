# Layouts from the Magic scripts of layout/; each GDS is removed first so that a failed run leaves none
LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plots

BLOCKS := read_column write_driver rowdec_row rowdec_predecode level_down periphery_header

layout: $(LAYOUT_DIR)/sram_array.gds $(LAYOUT_DIR)/bitcell10t.gds $(BLOCKS:%=$(LAYOUT_DIR)/%.gds) \
        $(LAYOUT_DIR)/level_down_x2.gds $(LAYOUT_DIR)/level_down_x4.gds $(LAYOUT_DIR)/array_columns.gds

# the script writes the lone cell after the array
$(LAYOUT_DIR)/bitcell10t.gds: $(LAYOUT_DIR)/sram_array.gds

$(LAYOUT_DIR)/sram_array.gds: layout/sram_array.tcl layout/primitives.tcl circuits/bitcell10t.sp circuits/row_header.sp
	@mkdir -p $(@D)
	rm -f $@ $(LAYOUT_DIR)/bitcell10t.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $@ -a -s $(LAYOUT_DIR)/bitcell10t.gds || { tail -20 $(LAYOUT_DIR)/magic.log; echo "no GDS written" >&2; exit 1; }

# the level-down script writes its two stronger cells after the plain one
$(LAYOUT_DIR)/level_down_x2.gds $(LAYOUT_DIR)/level_down_x4.gds: $(LAYOUT_DIR)/level_down.gds
	@test -s $@ || { echo "no GDS written: $@" >&2; exit 1; }

# periphery blocks, each drawn in a folder of its own at the pitch and pins of the array
$(BLOCKS:%=$(LAYOUT_DIR)/%.gds): $(LAYOUT_DIR)/%.gds: layout/%.tcl layout/primitives.tcl circuits/%.sp $(LAYOUT_DIR)/sram_array.gds
	@mkdir -p $(@D)/$*
	rm -f $@ $(if $(filter level_down,$*),$(LAYOUT_DIR)/level_down_x2.gds $(LAYOUT_DIR)/level_down_x4.gds)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null > $(LAYOUT_DIR)/$*/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/$*/magic.log; echo "no GDS written" >&2; exit 1; }

# array over its columns, for the figure and the area
$(LAYOUT_DIR)/array_columns.gds: tools/stack_columns.py $(LAYOUT_DIR)/sram_array.gds $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)
	rm -f $@
	klayout -zz -r $< -rd folder=$(LAYOUT_DIR) -rd out=$@
	@test -s $@ || { echo "no GDS written" >&2; exit 1; }

# figures in doc/, from the GDS just built; the column figure shows column 0 under rows 0 and 1, the row
# figure the slices of rows 0 and 1 at the array's left edge
COLUMN_WINDOW := -0.4,-13.0,10.4,9.3
ROW_WINDOW := -55.0,-0.4,-17.5,9.4
layout-plots: $(LAYOUT_DIR)/sram_array.gds layout tools/plot_layout.py
	klayout -zz -r tools/plot_layout.py -rd gds=$< -rd cell=bitcell10t -rd out=doc/bitcell10t_layout.png -rd width=900
	klayout -zz -r tools/plot_layout.py -rd gds=$< -rd cell=sram_array -rd out=doc/sram_array_layout.png -rd width=1200 \
	  -rd texts=0 -rd layers=64/20,65/20,65/44,66/20,68/20
	klayout -zz -r tools/plot_layout.py -rd gds=$(LAYOUT_DIR)/array_columns.gds -rd cell=array_columns \
	  -rd out=doc/column_layout.png -rd width=600 -rd window=$(COLUMN_WINDOW)
	klayout -zz -r tools/plot_layout.py -rd gds=$(LAYOUT_DIR)/array_columns.gds -rd cell=array_columns \
	  -rd out=doc/rowdec_row_layout.png -rd width=900 -rd window=$(ROW_WINDOW)
	klayout -zz -r tools/plot_layout.py -rd gds=$(LAYOUT_DIR)/rowdec_predecode.gds -rd cell=rowdec_predecode \
	  -rd out=doc/rowdec_predecode_layout.png -rd width=600
	for cell in level_down level_down_x2 level_down_x4; do \
	  klayout -zz -r tools/plot_layout.py -rd gds=$(LAYOUT_DIR)/$$cell.gds -rd cell=$$cell \
	    -rd out=doc/$${cell}_layout.png -rd width=300 || exit 1; \
	done
	klayout -zz -r tools/plot_layout.py -rd gds=$(LAYOUT_DIR)/periphery_header.gds -rd cell=periphery_header \
	  -rd out=doc/periphery_header_layout.png -rd width=300 -rd texts=0
