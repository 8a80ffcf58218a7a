# ring-check: every MOS gate of every built cell lies inside a closed guard ring of its kind
# (ptap ring around NMOS, ntap ring around PMOS); see buswell/checks/ring.py.
# The GDS come from: $(PYTHON) -m buswell.build --gds $(GDS_DIR) --views build/views
# With no GDS in $(GDS_DIR) the shell passes the pattern itself, which the check reports as a
# missing file (exit 2): a check with nothing to check fails.

PYTHON ?= python3
GDS_DIR ?= build/gds

.PHONY: ring-check
ring-check:
	$(PYTHON) -m buswell.checks.ring $(GDS_DIR)/*.gds
