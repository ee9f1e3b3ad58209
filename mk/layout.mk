# FDDTA layout

LAYOUT_DIR  := build/layout
KLAYOUT     ?= klayout
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-figure

# Draw the cell every time: it takes seconds, and a fault's patch may leave the script
# older than the GDS that was copied with it.
layout:
	@mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KLAYOUT_KIT) FDDTA_GDS=$(LAYOUT_DIR)/fddta.gds $(KLAYOUT) -zz -r layout/fddta.py

# the figure of the design note, from the GDS just drawn
layout-figure: layout
	FDDTA_GDS=$(LAYOUT_DIR)/fddta.gds $(KLAYOUT) -zz -r layout/plot_fddta.py
