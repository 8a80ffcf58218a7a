# ==================================================================================================
# ring-check.mk
# Guard-ring check of every built cell
# ==================================================================================================
GDS_DIR ?= build/gds

# With no GDS in GDS_DIR the shell passes the pattern itself. The check then reports a missing
# file, rather than passing with nothing checked.
.PHONY: ring-check
ring-check:
	$(PYTHON) -m buswell.checks.ring $(GDS_DIR)/*.gds
