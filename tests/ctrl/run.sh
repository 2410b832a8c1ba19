#!/usr/bin/env bash
# ==============================================================================
# run.sh   Smoke test of the control logic and its d_cosim library
# ==============================================================================
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
run=build/ctrl
rm -rf "$run"
mkdir -p "$run"

passed=0
failed=0

record() {
  if [ "$1" = pass ]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "FAIL $2"
  fi
}

# ------------------------------------------------------------------------------
# Lint and synthesis read
# ------------------------------------------------------------------------------
rtl="rtl/treslide_ctrl.sv rtl/treslide_clock_gate.sv"
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

if verilator --lint-only -Wall rtl/treslide_cosim.sv $rtl > "$run/lint.log" 2>&1; then
  record pass lint
else
  cat "$run/lint.log"
  record fail "verilator lint"
fi

# Yosys defines SYNTHESIS, so the kit's gating cell is read from its Liberty.
if yosys -q -p "read_liberty -lib $liberty; read_verilog -sv $rtl; synth -flatten -top treslide_ctrl; tee -o $run/synth.txt stat" \
     > "$run/yosys.log" 2>&1; then
  record pass synth
  echo "flip-flops = $(awk '/\$_(S)?DFF/ {sum += $1} END {print sum + 0}' "$run/synth.txt")"
else
  tail -n 20 "$run/yosys.log"
  record fail "yosys synth"
fi

# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------
iverilog -g2012 -Wall -o "$run/tb.vvp" tests/ctrl/treslide_ctrl_tb.sv $rtl
vvp -n "$run/tb.vvp" | tee "$run/tb.log"
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$run/tb.log" | tail -n 1 || true)
if [ -n "$summary" ]; then
  passed=$((passed + ${summary%% passed*}))
  failed=$((failed + $(echo "$summary" | sed -E 's/.*, ([0-9]+) failed/\1/')))
else
  record fail "testbench summary missing"
fi

# ------------------------------------------------------------------------------
# d_cosim deck
# ------------------------------------------------------------------------------
if [ -f build/cosim/treslide_cosim.so ]; then
  mkdir -p "$run/cosim"
  ngspice -b tests/ctrl/cosim_smoke.sp > "$run/cosim/ngspice.log" 2>&1 || true
  while read -r name expected tolerance; do
    value=$(awk -v name="$name" '$1 == name && $2 == "=" {print $3; exit}' "$run/cosim/ngspice.log")
    echo "$name = ${value:-missing}"
    if [[ "$value" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] &&
       awk -v v="$value" -v e="$expected" -v t="$tolerance" 'BEGIN {exit !(v - e <= t && e - v <= t)}'; then
      record pass "$name"
    else
      record fail "$name expected $expected"
    fi
  done <<'TABLE'
pre_period      10e-6    20e-9
pre_high        2e-6     20e-9
cal_rise        22.5e-6  50e-9
boost_high      2e-6     20e-9
cal_done_rise   82.5e-6  50e-9
cal_fall        82.5e-6  50e-9
cal_fail_end    0        0.1
code0           15       0.1
code3           0        0.1
winner          5        0.1
valid_end       1.2      0.1
none_end        0        0.1
fault_rise      82.5e-6  50e-9
fault_end       1.2      0.1
xb3_fall        92.5e-6  50e-9
xb2_end         1.2      0.1
TABLE
else
  record fail "build/cosim/treslide_cosim.so missing (make cosim)"
fi

echo "total: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
