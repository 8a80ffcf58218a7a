# ==================================================================================================
# bench-draw.mk
# Drawing time of switch pairs beside the kit's PCells
# ==================================================================================================
BENCH_DIR ?= build/bench-draw

.PHONY: bench-draw
bench-draw:
	$(PYTHON) tools/bench_draw.py --out $(BENCH_DIR)
