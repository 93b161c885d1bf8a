#!/usr/bin/env bash
# ==============================================================================
# logic.sh    Runs the gain and trim logic testbenches on RTL and gates
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
run=${SIGNOFF_DIR:-$root/build/logic}
netlist=build/netlist/pga_ctrl.v

fail() { echo "logic: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool not on PATH"
done
test -f "$cells/sg13g2_stdcell.v" || fail "no cell models in $cells"

make -s "$netlist" >/dev/null
mkdir -p "$run"

# ------------------------------------------------------------------------------
# One simulation: NAME TESTBENCH COUNTER SOURCES...
# ------------------------------------------------------------------------------

# The testbench comes first, so that its timescale also covers the netlist
simulate() {
  local name=$1 testbench=$2 counter=$3
  shift 3
  iverilog -g2012 -o "$run/$name.vvp" "$testbench" "$@" > "$run/$name.compile.log" 2>&1 || {
    sed 's/^/  /' "$run/$name.compile.log" >&2
    fail "$name did not compile"
  }
  vvp -n "$run/$name.vvp" > "$run/$name.log" 2>&1 || {
    sed 's/^/  /' "$run/$name.log" >&2
    fail "$name did not run"
  }
  local count
  count=$(sed -n "s/^$counter = \([0-9][0-9]*\)\$/\1/p" "$run/$name.log")
  test -n "$count" || fail "$name printed no $counter"
  sed -n 's/^\(mismatch\|unknown\): /  &/p' "$run/$name.log"
  echo "${name}_$counter = $count"
  failures=$((failures + count))
}

failures=0
gates=("$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")

simulate rtl_table   benches/pga_ctrl_tb.sv       mismatches rtl/pga_ctrl.sv
simulate gates_table benches/pga_ctrl_tb.sv       mismatches "${gates[@]}"
simulate rtl_reset   benches/pga_ctrl_reset_tb.sv unknowns   rtl/pga_ctrl.sv
simulate gates_reset benches/pga_ctrl_reset_tb.sv unknowns   "${gates[@]}"

echo "failures = $failures"
