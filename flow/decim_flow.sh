#!/usr/bin/env bash
# Hosta sinc3 decimator flow
set -euo pipefail
cd "$(dirname "$0")/.."
export HOSTA_ROOT=$PWD
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

# Work in the given folder, else in signoff's run folder, else in build/decim
work=${1:-${SIGNOFF_DIR:-build/decim}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log
figures=$work/figures.txt
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
base=sky130hd/hosta_sinc3/base
results=$work/results/$base

fail() {
  echo "decim_flow: $*" >&2
  exit 1
}

# Start from an empty run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$log" "$figures"

# Run the stock ORFS flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "decim_flow: $stage" >&2
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$HOSTA_ROOT/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$stage" >> "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "$stage failed, see $log"; }
done
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $file"
done

# Read the detailed router's final violation count
violations=$(python3 - "$work/logs/$base/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
) || fail "no violation count in logs/$base/5_2_route.json"
echo "route_violations = $violations" > "$figures"

# Time the routed design at each Liberty corner alone
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  echo "decim_flow: timing at $name (${corner#*:})" >&2
  DECIM_ODB=$results/6_final.odb DECIM_SPEF=$results/6_final.spef \
    DECIM_SDC=$HOSTA_ROOT/flow/hosta_sinc3.sdc DECIM_CORNER=$name \
    DECIM_LIB=$lib/sky130_fd_sc_hd__${corner#*:}.lib \
    openroad -no_init -no_splash -threads 2 -exit flow/decim_sta.tcl > "$work/sta_$name.log" 2>&1 \
    || { tail -n 20 "$work/sta_$name.log" >&2; fail "timing at $name failed"; }
  for check in setup hold; do
    grep -E "^${check}_slack_${name}_ns = -?[0-9]+\.[0-9]+$" "$work/sta_$name.log" >> "$figures" \
      || fail "no $check slack at $name in $work/sta_$name.log"
  done
done

# Report the size
grep -E "^Design area" "$work/logs/$base/6_report.log" | sed 's/^/decim_flow: /' >&2 || true

cat "$figures"
