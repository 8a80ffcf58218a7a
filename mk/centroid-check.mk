# centroid-check: the device groups of every built mirror, cap_array and switch_pair share one
# centroid, exactly on the kit's grid (A and B of a mirror, each bit of an array, the two
# switches of a pair); see buswell/checks/centroid.py.
# The GDS come from: $(PYTHON) -m buswell.build --gds $(GDS_DIR) --views build/views
# Each of these cells holds two groups or more, so --expect 2 fails a cell that has lost one.
# The file list is expanded when the recipe runs, after `views` has built it; with no such GDS
# the target exits 2: a check with nothing to check fails.

PYTHON ?= python3
GDS_DIR ?= build/gds
CENTROID_GDS = $(wildcard $(GDS_DIR)/mirror_*.gds $(GDS_DIR)/cap_array_*.gds $(GDS_DIR)/switch_pair_*.gds)

.PHONY: centroid-check
centroid-check:
	@if [ -z "$(strip $(CENTROID_GDS))" ]; then \
	  echo "centroid-check: error: no mirror_*, cap_array_* or switch_pair_* GDS in $(GDS_DIR)" >&2; exit 2; fi
	$(PYTHON) -m buswell.checks.centroid --expect 2 $(CENTROID_GDS)
