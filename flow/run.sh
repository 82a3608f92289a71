#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
# the flow scripts of the machine, where the environment does not name them
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[[ -f "$FLOW_HOME/Makefile" ]] || { echo "no OpenROAD flow scripts in $FLOW_HOME" >&2; exit 1; }
work=$root/build/flow
results=$work/results/sky130hd/rcp_logic/base
logs=$work/logs/sky130hd/rcp_logic/base
reports=$work/reports/sky130hd/rcp_logic/base
cores=$(nproc)
if (( cores > 2 )); then cores=2; fi

setting() {
  make -s --no-print-directory -f "$root/flow/config.mk" -f <(printf 'print:\n\t@echo $(%s)\n' "$1") print
}

# Every run empties build/flow, so a second run in the same tree waits for the first.
mkdir -p "$root/build"
exec 9> "$root/build/flow.lock"
flock 9

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_DIR="$root" NUM_CORES="$cores" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# routing violations, from the router's count and its report
violations=$(/usr/bin/python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json")
listed=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
if [[ "$violations" != "$listed" ]]; then
  echo "the router counted $violations violations and listed $listed" >&2
  exit 1
fi

# timing, one corner at a time
for corner in slow fast; do
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIB=$(setting "${corner^^}_LIB_FILES") \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "report_$corner.log" 2>&1 || {
    tail -n 20 "report_$corner.log" >&2
    echo "the $corner report failed" >&2
    exit 1
  }
done

# the netlist for the transistor-level benches, with the antenna diodes
FLOW_RESULTS=$results openroad -no_init -no_splash -exit "$root/flow/netlist.tcl" > netlist.log 2>&1 || {
  tail -n 20 netlist.log >&2
  echo "writing the netlist with its antenna diodes failed" >&2
  exit 1
}

slacks=$(grep -h '^[a-z]*_slack_[a-z]*_ns = [-0-9.]*$' report_slow.log report_fast.log)
derates=$(sed -n 's/^derate measured at .*: late \([-0-9.]*\) %, early \([-0-9.]*\) %$/\1\n\2/p' report_slow.log report_fast.log)
if [[ $(grep -c . <<< "$derates") -ne 4 || $(grep -c . <<< "$slacks") -ne 4 ]]; then
  echo "a corner report is missing its derate or slack" >&2
  exit 1
fi
grep -h '^derate measured' report_slow.log report_fast.log
echo "violations = $violations"
echo "derate_pct = $(sort -g <<< "$derates" | head -n 1)"
echo "$slacks"
