# ==================================================================================================
# mim-check.mk
# MIM check of every built cell against its schematic
# ==================================================================================================
GDS_DIR   ?= build/gds
VIEWS_DIR ?= views

# Each cell's schematic is VIEWS_DIR/CELL.spice, the committed view by default. With no GDS in
# GDS_DIR the shell passes the pattern itself. The check then reports a missing file, rather than
# passing with nothing checked.
.PHONY: mim-check
mim-check:
	$(PYTHON) -m buswell.checks.mim --views $(VIEWS_DIR) $(GDS_DIR)/*.gds
