#!/usr/bin/env bash
# Runs benches/headroom.sp (design review DR9) at VCC 2.35 V, -40 C, slow MOS, worst-case capacitor
# and HBT models, once with the resistors at res_wcs and once at res_bcs, one ngspice thread each.
# Usage: tools/headroom.sh RUN_FOLDER   (after make; prints one line of figures a resistor corner)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: tools/headroom.sh RUN_FOLDER}
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
std=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
for f in "$models/cornerMOSlv.lib" "$std" "$root/build/logic/tm_ctrl.spice"; do
  [ -f "$f" ] || { echo "headroom.sh: missing $f (run make first)" >&2; exit 1; }
done
mkdir -p "$out"
out=$(cd "$out" && pwd)
# ngspice reads .spiceinit from the folder it runs in: one thread, the kit's compiled models
printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "osdi $osdi/mosvar.osdi" "osdi $osdi/psp103.osdi" \
  "osdi $osdi/psp103_nqs.osdi" "osdi $osdi/r3_cmc.osdi" > "$out/.spiceinit"
for res in res_wcs res_bcs; do
  deck=$out/headroom_$res.sp
  {
    echo "* headroom at $res (written by tools/headroom.sh)"
    echo ".lib $models/cornerMOSlv.lib mos_ss"
    echo ".lib $models/cornerMOShv.lib mos_ss"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib cap_wcs"
    echo ".lib $models/cornerHBT.lib hbt_wcs"
    echo ".lib $models/cornerDIO.lib dio_ss"
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".include $std"
    for c in "$root"/build/xschem/*.spice; do echo ".include $c"; done
    echo ".include $root/build/logic/tm_ctrl.spice"
    echo ".option method=gear reltol=1e-4"
    echo ".temp -40"
    sed "s|^\.include rig.spice|.include $root/benches/rig.spice|" "$root/benches/headroom.sp"
  } > "$deck"
  (cd "$out" && ngspice -b "$deck" > "$out/headroom_$res.log" 2>&1) || { echo "headroom.sh: ngspice failed at $res (see $out/headroom_$res.log)" >&2; exit 1; }
  line=$(grep -E "^(gm_vce_min|gm_vbc_max|tail_vds|quad_vce_min) = " "$out/headroom_$res.log" | tr -s ' ' | tr '\n' ' ')
  [ "$(echo "$line" | grep -o " = " | wc -l)" = 4 ] || { echo "headroom.sh: figures missing at $res (see $out/headroom_$res.log)" >&2; exit 1; }
  echo "$res: $line"
done
