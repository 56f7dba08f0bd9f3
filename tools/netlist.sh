#!/usr/bin/env bash
# Netlists the schematic xschem/NAME.sch with xschem into build/xschem/NAME.spice (.subckt NAME and
# those of its children, the kit's device cards). Usage: tools/netlist.sh NAME...
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
mkdir -p "$root/build/xschem" "${HOME:-/tmp}/.xschem"
for name in "$@"; do
  if [ ! -f "$root/xschem/$name.sch" ]; then
    echo "netlist.sh: no xschem/$name.sch" >&2; exit 1
  fi
  rm -f "$root/build/xschem/$name.spice"
  (cd "$root/xschem" && xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
     --tcl 'set top_is_subckt 1; set undo_type memory' -o "$root/build/xschem" --netlist_filename "$name.spice" "$name.sch" >/dev/null)
  grep -q "^\.subckt $name " "$root/build/xschem/$name.spice" || { echo "netlist.sh: xschem wrote no .subckt $name" >&2; exit 1; }
  if grep -qiF -e "symbol not found" -e "??" "$root/build/xschem/$name.spice"; then echo "netlist.sh: $name has an unresolved symbol" >&2; exit 1; fi
done
