"""Design review DR9's operating point: the macro at VCC 2.35 V and -40 C, slow MOS, worst-case
capacitor and HBT models, once with the resistors at res_wcs and once at res_bcs (a pair of corners
that the sign-off's three corners do not hold). Not a gate of CI: `make headroom` runs it.

Usage: python3 tools/headroom.py RUN_FOLDER   (after make; one ngspice thread a run)

The circuit is benches/headroom.sp (the macro on its board through benches/rig.spice). This script
writes the models' preamble and the control block: the devices come from build/benches/schematic/hbt_probes.json
(every npn13G2 with its collector and emitter node, written by tools/hbt_probes.py), so no device
list is typed twice. Each if_gm device's base is the IF pin on its collector's side (IFP for EP,
IFN for EN), as in if_gm. Prints, in volts, from the schematic netlists: the lowest if_gm Vce,
the highest if_gm Vbc, the if_gm tail's Vds and the lowest quad Vce. Any ngspice error, or a figure
missing, fails the run.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("gm_vce_min_v", "gm_vbc_max_v", "tail_vds_v", "quad_vce_min_v")
BASE_OF = {"xdut.xcore.xgmc.ep": "ifp", "xdut.xcore.xgmc.en": "ifn"}


def control(probes):
    """The control block: an operating point, then the four figures, one line a device."""
    devices = probes["devices"]
    gm = {name: devices[name] for name in probes["if_gm"]}
    quad = {name: devices[name] for name in probes["quad"]}
    if not gm or not quad:
        raise SystemExit("headroom: hbt_probes.json lists no if_gm or no quad device")
    lines = [".control", "op", "let gm_vce_min_v = 10", "let gm_vbc_max_v = -10", "let quad_vce_min_v = 10"]
    for name, (c, e) in sorted(gm.items()):
        if c not in BASE_OF:
            raise SystemExit(f"headroom: {name}'s collector {c} is on neither if_gm side")
        lines += [f"let vce = v({c}) - v({e})", f"let vbc = v({BASE_OF[c]}) - v({c})",
                  "if vce < gm_vce_min_v", "  let gm_vce_min_v = vce", "end",
                  "if vbc > gm_vbc_max_v", "  let gm_vbc_max_v = vbc", "end"]
    for name, (c, e) in sorted(quad.items()):
        lines += [f"let vce = v({c}) - v({e})", "if vce < quad_vce_min_v", "  let quad_vce_min_v = vce", "end"]
    lines += ["let tail_vds_v = v(xdut.xcore.xgmc.xgm.tail)", "print " + " ".join(FIGURES), ".endc"]
    return lines, len(gm), len(quad)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/headroom.py RUN_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[1]).resolve()
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    models, osdi = kit / "libs.tech/ngspice/models", kit / "libs.tech/ngspice/osdi"
    std = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    probes = ROOT / "build/benches/schematic/hbt_probes.json"
    for path in (models / "cornerMOSlv.lib", std, probes, ROOT / "build/logic/tm_ctrl.spice"):
        if not path.is_file():
            print(f"headroom: missing {path} (PDK_ROOT set? make run?)", file=sys.stderr)
            return 1
    lines, n_gm, n_quad = control(json.loads(probes.read_text()))
    bench = (ROOT / "benches/headroom.sp").read_text().replace(".include rig.spice", f".include {ROOT}/benches/rig.spice")
    bench = bench.replace(".end\n", "")  # the deck's own .end goes after the control block
    out.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the folder it runs in: one thread, the kit's compiled models
    (out / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                                              [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]) + "\n")
    failed = 0
    for res in ("res_wcs", "res_bcs"):
        deck = out / f"headroom_{res}.sp"
        preamble = [f"* headroom at {res} (written by tools/headroom.py; schematic netlists of build/xschem)",
                    f".lib {models}/cornerMOSlv.lib mos_ss", f".lib {models}/cornerMOShv.lib mos_ss",
                    f".lib {models}/cornerRES.lib {res}", f".lib {models}/cornerCAP.lib cap_wcs",
                    f".lib {models}/cornerHBT.lib hbt_wcs", f".lib {models}/cornerDIO.lib dio_ss",
                    f".include {models}/sg13g2_bondpad.lib", f".include {std}"]
        preamble += [f".include {cell}" for cell in sorted((ROOT / "build/xschem").glob("*.spice"))]
        preamble += [".option method=gear reltol=1e-4", ".temp -40"]
        deck.write_text("\n".join(preamble) + "\n" + bench + "\n".join(lines) + "\n.end\n")
        log = out / f"headroom_{res}.log"
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=out, capture_output=True, text=True)
        log.write_text(run.stdout + run.stderr)
        errors = [line for line in log.read_text().splitlines() if re.search(r"\berror\b", line, re.I)]
        found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
        if run.returncode or errors or any(name not in found for name in FIGURES):
            print(f"headroom: {res}: ngspice exit {run.returncode}; {errors[:2] or 'figures missing'} (see {log})", file=sys.stderr)
            failed = 1
            continue
        values = ", ".join(f"{name} = {float(found[name]):.4f} V" for name in FIGURES)
        print(f"{res} (schematic; {n_gm} if_gm, {n_quad} quad devices): {values}")
    return failed


if __name__ == "__main__":
    sys.exit(main(sys.argv))
