# =============================================================================
# Makefile   build, test and sign off treslide
# =============================================================================
SHELL  := bash
PYTHON ?= python3

GENERATED := bench/ctrl_io.spice bench/race_stimulus.spice bench/column_stimulus.spice \
             bench/rank_stimulus.spice bench/trim_stimulus.spice

.PHONY: all netlists test test-python test-generated signoff crossings clean

all: cosim netlists

include mk/logic.mk

# generated netlists
netlists: $(GENERATED)

bench/ctrl_io.spice: bench/gen_ctrl_io.py
	$(PYTHON) $<

bench/race_stimulus.spice bench/column_stimulus.spice bench/rank_stimulus.spice \
bench/trim_stimulus.spice &: bench/gen_stimulus.py
	$(PYTHON) $<

# tests
test: test-python test-generated test-ctrl

test-python:
	@$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

# The committed netlists must be what their generators type out.
test-generated:
	@tmp=$$(mktemp -d) && cp -r bench $$tmp/ && \
	  $(PYTHON) $$tmp/bench/gen_ctrl_io.py && $(PYTHON) $$tmp/bench/gen_stimulus.py && \
	  for f in $(GENERATED); do cmp -s $$f $$tmp/$$f || { echo "stale: $$f"; exit 1; }; done && \
	  rm -rf $$tmp && echo "generated netlists up to date"

# sign-off, every configuration
signoff: all
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; done; exit $$status

# short benches at the corners' crossings, outside CI (doc/crossings.md)
crossings: all
	signoff sim mk/crossings.toml ramp bias latch column -j $$(nproc) --out build/crossings

clean:
	rm -rf build
