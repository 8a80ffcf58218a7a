# ==================================================================================================
# centroid-check.mk
# Common-centroid check of the catalog's matched cells
# ==================================================================================================
GDS_DIR ?= build/gds

# The catalog gives each cell's GDS with its group count (--expect), so a cell that lost a whole
# group fails.
.PHONY: centroid-check
centroid-check:
	$(PYTHON) -m buswell.checks.centroid $$($(PYTHON) -m buswell.catalog centroid-args $(GDS_DIR))
