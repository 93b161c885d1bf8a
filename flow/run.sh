#!/usr/bin/env bash
# ==============================================================================
# run.sh    Places and routes the gain and trim logic, prints its figures
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
design=$work/results/ihp-sg13g2/pga_ctrl/base
logs=$work/logs/ihp-sg13g2/pga_ctrl/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

fail() { echo "flow: $*" >&2; exit 1; }

test -f "$FLOW_HOME/Makefile" || fail "no OpenROAD flow in $FLOW_HOME"
command -v openroad >/dev/null || fail "openroad not on PATH"

# ------------------------------------------------------------------------------
# Gate netlist and flow
# ------------------------------------------------------------------------------

make -s build/netlist/pga_ctrl.v >/dev/null

# Start from an empty work folder, so that no report of an earlier run counts
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" | sed 's/^/  /' >&2
  fail "the flow stopped, see $work/flow.log"
}
test -s "$design/6_final.odb" || fail "no 6_final.odb"

# ------------------------------------------------------------------------------
# Slack per corner
# ------------------------------------------------------------------------------

"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=6_slack \
  REPORT_FILE="$work/slack.txt" > "$work/slack.log" 2>&1 || {
  tail -n 30 "$work/slack.log" | sed 's/^/  /' >&2
  fail "report.tcl stopped, see $work/slack.log"
}
test -s "$work/slack.txt" || fail "no slack report"

# One path header per corner, check and port, each followed by exactly one
# slack line. A port that no path reaches is untimed and fails the run.
read -r paths setup hold untimed electrical < <(awk -v electrical=none '
  /^path / { if (open) untimed++; open = 1; delay = $3; paths++; next }
  open && /\((MET|VIOLATED)\)/ {
    slack = $(NF - 1) + 0
    if (delay == "max" && (setup == "" || slack < setup)) setup = slack
    if (delay == "min" && (hold == "" || slack < hold)) hold = slack
    open = 0
  }
  /^electrical / { electrical = $2 }
  END {
    if (open) untimed++
    printf "%d %s %s %d %s\n", paths, (setup == "" ? "none" : setup),
      (hold == "" ? "none" : hold), untimed, electrical
  }' "$work/slack.txt")

test "$paths" -eq 80 || fail "expected 80 path reports (2 corners, 2 checks, 11 outputs and 9 inputs), got $paths"
test "$untimed" -eq 0 || fail "$untimed of $paths port checks have no timed path"
test "$setup" != none && test "$hold" != none || fail "no slack in the report"
test "$electrical" != none || fail "no electrical check in the report"

# ------------------------------------------------------------------------------
# Router and antenna violations
# ------------------------------------------------------------------------------

route_log=$logs/5_2_route.log
test -s "$route_log" || fail "no route log"

route=$(grep 'Number of violations' "$route_log" | tail -n 1 | grep -oE '[0-9]+' | tail -n 1 || true)
pins=$(grep -E 'ANT-0001\] Found [0-9]+ pin violations' "$route_log" | tail -n 1 | grep -oE '[0-9]+ pin' | grep -oE '[0-9]+' || true)
nets=$(grep -E 'ANT-0002\] Found [0-9]+ net violations' "$route_log" | tail -n 1 | grep -oE '[0-9]+ net' | grep -oE '[0-9]+' || true)
test -n "$route" || fail "no 'Number of violations' in the route log"
test -n "$pins" && test -n "$nets" || fail "no antenna check in the route log"

area=$(grep -oE 'Design area [0-9.]+' "$logs/6_report.log" | tail -n 1 | awk '{print $3}' || true)
test -n "$area" || fail "no design area in the final report"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $route"
echo "antenna_violations = $((pins + nets))"
echo "electrical_violations = $electrical"
echo "violations = $((route + pins + nets + electrical))"
echo "design_area_um2 = $area"
