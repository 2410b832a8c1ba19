#!/usr/bin/env bash
# ==============================================================================
# run.sh   Logic bench and reset tests of treslide_ctrl
# ==============================================================================
# Exits non-zero when a tool fails or a figure is missing, and with
# --require-pass also when a failure or an unknown output is counted.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

require_pass=0
case "${1:-}" in
  "") ;;
  --require-pass) require_pass=1 ;;
  *) echo "usage: $0 [--require-pass]" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-build/logic}
rm -rf "$out/verilator" "$out/icarus" "$out/gates"
mkdir -p "$out/verilator" "$out/icarus" "$out/gates"

rtl="rtl/treslide_ctrl.sv rtl/treslide_clock_gate.sv"
status=0

broken() {
  echo "logic: $1" >&2
  status=1
}

# The one line "name = integer" in a log, or nothing.
figure() {
  awk -v name="$2" '
    $1 == name && $2 == "=" { count++; if ($3 ~ /^[0-9]+$/ && NF == 3) value = $3; else bad = 1 }
    END { if (count == 1 && !bad) print value }' "$1"
}

# ------------------------------------------------------------------------------
# Logic bench, Verilator
# ------------------------------------------------------------------------------
bench_log=$out/verilator/logic_tb.log
if ! timeout 600 verilator --binary --timing -j 2 --Mdir "$out/verilator" \
     --top-module treslide_logic_tb -o logic_tb tests/logic/treslide_logic_tb.sv $rtl \
     > "$out/verilator/build.log" 2>&1; then
  tail -n 20 "$out/verilator/build.log" >&2
  broken "verilator build failed"
elif ! timeout 300 "$out/verilator/logic_tb" > "$bench_log" 2>&1; then
  tail -n 20 "$bench_log" >&2
  broken "logic bench stopped"
fi

grep '^FAIL' "$bench_log" 2> /dev/null
checks=$(figure "$bench_log" checks 2> /dev/null)
failures=$(figure "$bench_log" failures 2> /dev/null)
if [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
  broken "logic bench ran no checks"
elif [ -z "$failures" ]; then
  broken "logic bench printed no failure count"
else
  echo "checks = $checks"
  echo "failures = $failures"
fi

# ------------------------------------------------------------------------------
# Gate-level netlist, Yosys
# ------------------------------------------------------------------------------
# RTL if statements take an unknown condition as false, which hides a register
# without reset. The netlist mapped to the kit's cells and simulated with the
# kit's own cell models does not.
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cell_models="$kit/verilog/sg13g2_stdcell.v $kit/verilog/sg13g2_udp.v"
netlist=$out/gates/treslide_ctrl.v

if ! timeout 600 yosys -q -l "$out/gates/yosys.log" -p "
     read_liberty -lib $liberty
     read_verilog -sv $rtl
     synth -flatten -top treslide_ctrl
     dfflibmap -liberty $liberty
     abc -liberty $liberty
     hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
     delete t:\$scopeinfo
     opt_clean
     select -assert-none t:* t:sg13g2_* %d
     write_verilog -noattr $netlist" > /dev/null 2>&1; then
  tail -n 20 "$out/gates/yosys.log" >&2
  broken "yosys synthesis failed"
  rm -f "$netlist"
elif ! grep -q 'sg13g2_dfrbp' "$netlist" 2> /dev/null; then
  broken "the netlist holds no kit flip-flop"
  rm -f "$netlist"
fi

# ------------------------------------------------------------------------------
# Reset test, Icarus, RTL and gates
# ------------------------------------------------------------------------------
# reset_test NAME SOURCE... sets unknown_NAME, or reports the run broken.
reset_test() {
  local name=$1 log=$out/icarus/reset_$1.log samples unknown
  shift
  if ! iverilog -g2012 -Wall -o "$out/icarus/reset_$name.vvp" tests/logic/treslide_reset_tb.sv "$@" \
       > "$out/icarus/build_$name.log" 2>&1; then
    tail -n 20 "$out/icarus/build_$name.log" >&2
    broken "iverilog failed on the $name reset test"
    return
  fi
  if ! timeout 300 vvp -n "$out/icarus/reset_$name.vvp" "+trace=$out/icarus/trace_$name.txt" \
       > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    broken "$name reset test stopped"
    return
  fi

  grep '^unknown output' "$log" | sed "s/^/$name: /"
  samples=$(figure "$log" reset_samples)
  unknown=$(figure "$log" reset_unknown_outputs)
  if [ -z "$samples" ] || [ "$samples" -eq 0 ]; then
    broken "$name reset test took no samples"
  elif [ -z "$unknown" ]; then
    broken "$name reset test printed no count of unknown outputs"
  else
    echo "reset_samples_$name = $samples"
    echo "reset_unknown_outputs_$name = $unknown"
    printf -v "unknown_$name" '%s' "$unknown"
  fi
}

unknown_rtl=""
unknown_gates=""
reset_test rtl $rtl
if [ -s "$netlist" ]; then
  reset_test gates "$netlist" $cell_models
fi

# A netlist that simulates cleanly must also give the RTL's outputs.
if [ "$unknown_gates" = 0 ] && ! cmp -s "$out/icarus/trace_rtl.txt" "$out/icarus/trace_gates.txt"; then
  broken "gate-level outputs differ from the RTL's in the reset test"
fi

unknown=""
if [ -n "$unknown_rtl" ] && [ -n "$unknown_gates" ]; then
  unknown=$((unknown_rtl + unknown_gates))
  echo "reset_unknown_outputs = $unknown"
else
  broken "no count of unknown outputs from both reset tests"
fi

if [ "$status" -eq 0 ] && [ "$require_pass" -eq 1 ] && { [ "$failures" -ne 0 ] || [ "$unknown" -ne 0 ]; }; then
  echo "logic: $failures failed checks, $unknown unknown outputs" >&2
  status=1
fi
exit "$status"
