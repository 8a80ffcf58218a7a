# ==================================================================================================
# route-check.mk
# Drawn-length check of every LO route
# ==================================================================================================
GDS_DIR ?= build/gds

# With no route GDS in GDS_DIR the shell passes the pattern itself. The check then reports a
# missing file, rather than passing with nothing checked.
.PHONY: route-check
route-check:
	$(PYTHON) -m buswell.checks.route $(GDS_DIR)/lo_route_*.gds
