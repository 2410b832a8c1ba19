# =============================================================================
# Makefile   build, test and sign off treslide
# =============================================================================
SHELL  := bash
PYTHON ?= python3

GENERATED := bench/ctrl_io.spice bench/race_stimulus.spice bench/column_stimulus.spice \
             bench/rank_stimulus.spice bench/trim_stimulus.spice

.PHONY: all netlists layout layout-plot plots matplotlib test test-python test-generated signoff crossings lowend clean

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: cosim netlists layout

include mk/logic.mk

# generated netlists
netlists: $(GENERATED)

bench/ctrl_io.spice: bench/gen_ctrl_io.py
	$(PYTHON) $<

bench/race_stimulus.spice bench/column_stimulus.spice bench/rank_stimulus.spice \
bench/trim_stimulus.spice &: bench/gen_stimulus.py
	$(PYTHON) $<

# drawn column
layout: build/gds/treslide_column.gds

build/gds/treslide_column.gds: layout/treslide_column.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s $@

layout-plot: build/gds/treslide_column.gds matplotlib
	$(PYTHON) layout/plot.py

# datasheet plots from the last sign-off run
plots: matplotlib
	$(PYTHON) doc/plots.py

matplotlib:
	@$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib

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
	signoff sim mk/crossings.toml ramp bias latch column race -j $$(nproc) --out build/crossings

# idle and one-cell decisions on four mismatch seeds, outside CI
# signoff's own verdict on the rows is printed first; the table after it
# fails only where a run gave no figures.
lowend: all
	-signoff sim mk/lowend.toml race --samples 4 -j $$(nproc) --out build/lowend
	$(PYTHON) bench/lowend.py build/lowend

clean:
	rm -rf build
