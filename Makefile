# buswell's flow. `make` runs the main job (views, the ring and centroid checks, sign-off of every
# configuration); `make test` runs the tests (the same, plus pytest, with each stage's minutes).
PYTHON ?= python3
STAGE := tools/stage
CONFIGS := signoff/primitives.toml signoff/npath_mixer.toml

.PHONY: all views update-views ring-check centroid-check signoff pytest test pending clean

all: signoff

# GDS into build/gds, SPICE and LEF into build/views; the committed views/ must equal the latter
# ([[rebuilt]] in signoff/primitives.toml). `make update-views` copies them over.
views:
	rm -rf build/gds build/views
	$(PYTHON) -m buswell.build --gds build/gds --views build/views

update-views: views
	cp build/views/*.spice build/views/*.lef views/

include mk/ring-check.mk
include mk/centroid-check.mk

# Sign-off: the project's own checks first, then `signoff run` on every configuration. Only a
# last line SIGNOFF PASS is signed off; OPEN means every failure is in signoff/pending.
signoff: views ring-check centroid-check
	@for c in $(CONFIGS); do signoff run $$c || exit $$?; done

pytest: views
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending: what is not met yet"
	@grep -v '^#' signoff/pending | grep -v '^$$'

test:
	@$(STAGE) views $(MAKE) -s views
	@$(STAGE) ring-check $(MAKE) -s ring-check
	@$(STAGE) centroid-check $(MAKE) -s centroid-check
	@$(STAGE) pytest $(MAKE) -s pytest
	@$(STAGE) signoff-primitives signoff run signoff/primitives.toml
	@$(STAGE) signoff-npath_mixer signoff run signoff/npath_mixer.toml
	@$(MAKE) -s pending

clean:
	rm -rf build spec
