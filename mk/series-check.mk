# ==================================================================================================
# series-check.mk
# Bottom-net series resistance of the capacitor arrays
# ==================================================================================================
GDS_DIR ?= build/gds

# With no cap_array GDS in GDS_DIR the shell passes the pattern itself. The check then reports a
# missing file, rather than passing with nothing checked.
.PHONY: series-check
series-check:
	$(PYTHON) -m buswell.checks.series $(GDS_DIR)/cap_array_*.gds
