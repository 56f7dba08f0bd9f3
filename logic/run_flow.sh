#!/usr/bin/env bash
# Takes tm_ctrl through the kit's stock OpenROAD-flow-scripts flow (ihp-sg13g2, slow and fast
# corners), then times the routed block at each corner with a 5 % derate (logic/sta.tcl) and prints
#   setup_slack_ns, hold_slack_ns   the worst over the slow and fast corners
#   violations                      routing DRC + antenna + slew, capacitance and fanout violators
# Any step that fails, or a figure that is not printed, makes it exit non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=$root/build/logic/flow
rm -rf "$work"; mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk" TM_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1; then
  tail -30 flow.log >&2; echo "run_flow.sh: the flow failed; see $work/flow.log" >&2; exit 1
fi
results=$work/results/ihp-sg13g2/tm_ctrl/base
reports=$work/reports/ihp-sg13g2/tm_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "run_flow.sh: the flow wrote no $file" >&2; exit 1; }
done
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
figure() { awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9][0-9.]*$/ {print $3}' "$2"; }
setup=; hold=; electrical=0; antenna=0
for corner in slow fast; do
  TM_CORNER=$corner TM_RESULTS=$results openroad -exit -no_init "$root/logic/sta.tcl" > "sta_$corner.log" 2>&1 || { cat "sta_$corner.log" >&2; exit 1; }
  s=$(figure setup_slack_ns "sta_$corner.log"); h=$(figure hold_slack_ns "sta_$corner.log")
  e=$(figure electrical_violations "sta_$corner.log"); a=$(figure antenna_violations "sta_$corner.log")
  [ -n "$s" ] && [ -n "$h" ] && [ -n "$e" ] && [ -n "$a" ] || { echo "run_flow.sh: sta at $corner printed no figures" >&2; cat "sta_$corner.log" >&2; exit 1; }
  echo "$corner: setup slack $s ns, hold slack $h ns, electrical violations $e, antenna violations $a"
  setup=$(echo $setup $s | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')
  hold=$(echo $hold $h | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')
  electrical=$((electrical + e)); antenna=$((antenna > a ? antenna : a))
done
echo "routing DRC violations: $drc"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna + electrical))"
