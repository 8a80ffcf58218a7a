# centroid-check: the device groups of every built switch pair, mirror and cap array share one
# centroid, exactly on the kit's grid (the two switches of a pair, A and B of a mirror, each
# bottom net of an array); see buswell/checks/centroid.py. The catalog gives each cell's GDS and
# the number of groups it must show (--expect), so a cell that lost a group fails.
# The GDS come from: $(PYTHON) -m buswell.build --gds $(GDS_DIR) --views build/views

PYTHON ?= python3
GDS_DIR ?= build/gds

.PHONY: centroid-check
centroid-check:
	$(PYTHON) -m buswell.checks.centroid $$($(PYTHON) -m buswell.catalog centroid-args $(GDS_DIR))
