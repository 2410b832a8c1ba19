# =============================================================================
# logic.mk   control logic, d_cosim library and smoke test
# =============================================================================
NGSPICE         ?= ngspice
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

COSIM_DIR := build/cosim
CTRL_RTL  := rtl/treslide_cosim.sv rtl/treslide_ctrl.sv rtl/treslide_clock_gate.sv

.PHONY: cosim test-ctrl test-logic

cosim: $(COSIM_DIR)/treslide_cosim.so

# vlnggen names the library after the first .v file and looks for its shim in
# ./src before the installed one. The installed shim tests output bits with an
# int-wide (1 << i), which loses dout[31] and up, so a copy with the shift
# widened to 64 bits is built in a scratch folder outside the project.
# ngspice exits 0 even when Verilator fails, hence the test for the library.
# The new library replaces the old by a rename, because ngspice runs that have
# the old one loaded crash when it is overwritten in place.
$(COSIM_DIR)/treslide_cosim.so: $(CTRL_RTL) mk/logic.mk
	@set -e; scratch=$$(mktemp -d "$${TMPDIR:-/tmp}/treslide_cosim.XXXXXX"); \
	  cp -r $(NGSPICE_SCRIPTS)/src $$scratch/src; \
	  sed -i 's/(1 << /(1ULL << /g' $$scratch/src/verilator_shim.cpp; \
	  cp rtl/treslide_cosim.sv $$scratch/treslide_cosim.v; \
	  cp rtl/treslide_ctrl.sv rtl/treslide_clock_gate.sv $$scratch/; \
	  (cd $$scratch && $(NGSPICE) vlnggen treslide_cosim.v treslide_ctrl.sv treslide_clock_gate.sv \
	    > vlnggen.log 2>&1) || true; \
	  mkdir -p $(COSIM_DIR); cp $$scratch/vlnggen.log $(COSIM_DIR)/; \
	  if [ ! -f $$scratch/treslide_cosim.so ]; then \
	    tail -n 30 $$scratch/vlnggen.log; rm -rf $$scratch; echo "vlnggen failed"; exit 1; fi; \
	  cp $$scratch/treslide_cosim.so $@.new; mv -f $@.new $@; rm -rf $$scratch

test-ctrl: cosim test-logic
	bash tests/ctrl/run.sh

# logic bench and reset test, held to zero failures and unknown outputs
test-logic:
	bash tests/logic/run.sh --require-pass
