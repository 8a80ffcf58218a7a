# ==================================================================================================
# Makefile
# Views, layout checks, tests and sign-off
# ==================================================================================================
VENV    := .venv
PYTHON  := $(CURDIR)/$(VENV)/bin/python
STAMP   := $(VENV)/installed
STAGE   := tools/stage
CONFIGS := signoff/primitives.toml signoff/npath_mixer.toml

# Sign-off's command benches call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv sizes views update-views ring-check centroid-check mim-check series-check route-check signoff pytest test
.PHONY: bench-draw pending model-check budget mc core clean

all: signoff

# Environment --------------------------------------------------------------------------------------
# An editable install, so that pip writes no build/lib or build/bdist.* into the flow's build/.
venv: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# Sizes --------------------------------------------------------------------------------------------
# The one writer of sizes.toml. Nothing else regenerates it, so that a fault patch on it stands.
sizes: $(STAMP)
	rm -rf build/sizes
	$(PYTHON) -m buswell.sizing --toml designs/npath_mixer/sizes.toml --doc doc/sizing.rst --run build/sizes

# Views --------------------------------------------------------------------------------------------
views: $(STAMP)
	rm -rf build/gds build/views
	$(PYTHON) -m buswell.build --gds build/gds --views build/views
	$(PYTHON) designs/npath_mixer/schematic.py --views build/views

# The study core: the block's schematic with the primitives' extracted switch_pair_mixer and
# lo_buffer_typ, from the netlists of the last primitives sign-off. A study view for cost and window
# studies, never a sign-off view; it stands until the block's own extraction replaces it.
NETLISTS ?= build/signoff/primitives/netlists
core: views
	rm -rf build/core
	$(PYTHON) designs/npath_mixer/core.py --schematic build/views/npath_mixer.spice --netlists $(NETLISTS) --out build/core/npath_mixer.spice

update-views: views
	cp build/views/*.spice build/views/*.lef views/

include mk/ring-check.mk
include mk/centroid-check.mk
include mk/mim-check.mk
include mk/series-check.mk
include mk/route-check.mk
include mk/bench-draw.mk

ring-check centroid-check mim-check series-check route-check bench-draw: $(STAMP)

# Sign-off -----------------------------------------------------------------------------------------
signoff: views ring-check centroid-check mim-check series-check route-check
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done
	@$(MAKE) -s budget model-check

# The two-path equations against the block's gain at tt, on the last sign-off run's values
model-check: $(STAMP)
	rm -rf build/compare
	$(PYTHON) -m buswell.sizing.compare --values build/signoff/npath_mixer/spec/values.csv --run build/compare

# Run counts and c of the block's last sign-off run, and the projection of .ci/run on two cores once
# every row runs on the extracted block (tools/budget.toml gives its terms and their runs)
budget: $(STAMP)
	$(PYTHON) tools/budget.py build/signoff/npath_mixer --projection tools/budget.toml

# Mismatch samples of the block's sampled rows at tt, N of them: make mc N=200
N ?= 200
mc: views
	rm -rf build/mc
	signoff sim signoff/npath_mixer.toml ron --corner tt --samples $(N) --out build/mc/ron
	signoff sim signoff/npath_mixer.toml tran --corner tt --samples $(N) --out build/mc/tran
	signoff sim signoff/npath_mixer.toml leak --corner tt --samples $(N) --out build/mc/leak

pending:
	@echo "signoff/pending: what is not met yet"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# Tests --------------------------------------------------------------------------------------------
pytest: views
	$(PYTHON) -m pytest -q

test: $(STAMP)
	@$(STAGE) views $(MAKE) -s views
	@$(STAGE) ring-check $(MAKE) -s ring-check
	@$(STAGE) centroid-check $(MAKE) -s centroid-check
	@$(STAGE) mim-check $(MAKE) -s mim-check
	@$(STAGE) series-check $(MAKE) -s series-check
	@$(STAGE) route-check $(MAKE) -s route-check
	@$(STAGE) pytest $(MAKE) -s pytest
	@$(STAGE) signoff-primitives signoff run signoff/primitives.toml
	@$(STAGE) signoff-npath_mixer signoff run signoff/npath_mixer.toml
	@$(STAGE) budget $(MAKE) -s budget
	@$(STAGE) model-check $(MAKE) -s model-check
	@$(MAKE) -s pending

clean:
	rm -rf build spec
