#!/usr/bin/env bash
# Runs the self-checking bench of tm_ctrl in Icarus on the RTL and on the synthesised gate netlist
# (with the kit's sg13g2 cell models), and prints each run's lines and then the sums:
#   failures = N, unknown_outputs = N  (over both runs)
# It exits non-zero if a run does not compile, does not finish or prints no counts.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=build/logic/sim
mkdir -p "$out"
[ -f build/logic/tm_ctrl.v ] || { echo "run_logic.sh: build/logic/tm_ctrl.v is missing: run make logic" >&2; exit 1; }
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
total_fail=0; total_unknown=0
for view in rtl gates; do
  if [ $view = rtl ]; then src=(rtl/tm_ctrl.sv); else src=(build/logic/tm_ctrl.v "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"); fi
  iverilog -g2012 -o "$out/$view.vvp" logic/tb_tm_ctrl.sv "${src[@]}" > "$out/$view.compile.log" 2>&1 || { cat "$out/$view.compile.log" >&2; exit 1; }
  vvp -n "$out/$view.vvp" > "$out/$view.log" 2>&1 || { cat "$out/$view.log" >&2; exit 1; }
  f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$view.log")
  u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/$view.log")
  c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/$view.log")
  [ -n "$f" ] && [ -n "$u" ] && [ -n "$c" ] && [ "$c" -gt 0 ] || { echo "run_logic.sh: the $view run printed no counts" >&2; cat "$out/$view.log" >&2; exit 1; }
  grep -E "^(FAIL|UNKNOWN)" "$out/$view.log" | head -20 || true
  echo "$view: checks $c, failures $f, unknown outputs $u"
  total_fail=$((total_fail + f)); total_unknown=$((total_unknown + u))
done
echo "failures = $total_fail"
echo "unknown_outputs = $total_unknown"
