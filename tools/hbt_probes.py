"""Lists every npn13G2 of the macro with the flattened names of its collector and emitter nodes.

Usage: python3 tools/hbt_probes.py OUT_FOLDER [--extracted CELL=NETLIST ...]

Reads the macro's netlists (spice/*.spice, build/xschem/*.spice, build/logic/tm_ctrl.spice) and
expands the hierarchy under one instance `xdut` of tabard_upmix as ngspice names it
(xdut.xcore.xgmc.ep). A drawn cell given with --extracted is expanded from that netlist instead:
the flat one that `signoff extract` writes and the sign-off simulates, whose devices and unlabelled
nets carry the extractor's names (xdut.xcore.xgmc.x114, xdut.xcore.xgmc.emitter___). Writes, in
OUT_FOLDER:
  hbt_probes.json     the devices, and which are the if_gm's (collector on EP or EN) and the quad's
                      (emitter on EP or EN), for measure's vce_safety and tools/headroom.py
  hbt_probes.spice    .save lines for those nodes, included by the vce_safety bench
  ifgm_offset.spice   the if_gm's collector-current offset at the operating point (isolation bench)
A dummy (every terminal on one net) is counted apart and not probed. A subcircuit that cannot be
found, or an if_gm whose two sides differ, stops it with an error.
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP, TOP_INSTANCE = "tabard_upmix", "xdut"
CORE = f"{TOP_INSTANCE}.xcore.xgmc"  # the drawn core's instance; EP and EN are its nets
KIT_LEAVES = re.compile(r"(?i)^(sg13_\w+|rppd|rsil|rhigh|cap_cmim|cparasitic|schottky_nbl1|sg13g2_\w+)$")


def read_subcircuits(paths):
    found = {}
    for path in paths:
        current = None
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = {"ports": ports, "instances": []}
                found[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                plain = [w.lower() for w in words[1:] if "=" not in w and w.lower() != "params:"]
                current["instances"].append((head, plain[:-1], plain[-1]))
    return found


def flatten(subcircuits, name, path, nodes, devices, dummies):
    if name not in subcircuits:
        raise SystemExit(f"hbt_probes: no subcircuit {name} (under {path})")
    body = subcircuits[name]
    local = dict(zip(body["ports"], nodes))
    for instance, pins, model in body["instances"]:
        names = [local.get(pin, pin if pin in ("0", "gnd!") else f"{path}.{pin}") for pin in pins]
        if model == "npn13g2":
            if len(set(names[:3])) == 1:
                dummies.append(f"{path}.{instance}")
            else:
                devices[f"{path}.{instance}"] = (names[0], names[2])
        elif not KIT_LEAVES.match(model) and model != "ind_q10":
            flatten(subcircuits, model, f"{path}.{instance}", names, devices, dummies)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 tools/hbt_probes.py OUT_FOLDER [--extracted CELL=NETLIST ...]")
    out = Path(argv[1])
    extracted = {}
    rest = argv[2:]
    while rest:
        if rest[0] != "--extracted" or len(rest) < 2 or "=" not in rest[1]:
            raise SystemExit(f"hbt_probes: cannot read the arguments {rest}")
        cell, netlist = rest[1].split("=", 1)
        if not Path(netlist).is_file():
            raise SystemExit(f"hbt_probes: no extracted netlist {netlist} (run signoff extract)")
        extracted[cell.lower()] = Path(netlist)
        rest = rest[2:]

    paths = sorted(ROOT.glob("spice/*.spice")) + sorted(ROOT.glob("build/xschem/*.spice")) + [ROOT / "build/logic/tm_ctrl.spice"]
    subcircuits = read_subcircuits([p for p in paths if p.exists()])
    for cell, netlist in extracted.items():
        drawn = read_subcircuits([netlist])
        if cell not in drawn:
            raise SystemExit(f"hbt_probes: {netlist} holds no .subckt {cell}")
        if drawn[cell]["ports"] != subcircuits.get(cell, {}).get("ports"):
            raise SystemExit(f"hbt_probes: the ports of {netlist} differ from {cell}'s schematic")
        subcircuits[cell] = drawn[cell]
    if TOP not in subcircuits:
        raise SystemExit(f"hbt_probes: no .subckt {TOP} in spice/")

    # The benches connect xdut's pins to nodes of the same names, but for VSS: its die-side node is
    # gnd_die, since ngspice takes a node named gnd for node 0.
    devices, dummies = {}, []
    top_nodes = ["gnd_die" if port == "vss" else port for port in subcircuits[TOP]["ports"]]
    flatten(subcircuits, TOP, TOP_INSTANCE, top_nodes, devices, dummies)
    if not devices:
        raise SystemExit("hbt_probes: the macro has no npn13G2")
    emitter_nodes = (f"{CORE}.ep", f"{CORE}.en")
    sides = {side: sorted(name for name, (c, _) in devices.items() if c == f"{CORE}.{side}") for side in ("ep", "en")}
    quad = sorted(name for name, (_, e) in devices.items() if e in emitter_nodes)
    if not sides["ep"] or len(sides["ep"]) != len(sides["en"]):
        raise SystemExit(f"hbt_probes: if_gm sides differ: {len(sides['ep'])} on EP, {len(sides['en'])} on EN")
    if len(quad) != 8:
        raise SystemExit(f"hbt_probes: {len(quad)} quad devices have their emitter on EP or EN, not 8")

    out.mkdir(parents=True, exist_ok=True)
    view = {"netlists": "extracted: " + ", ".join(sorted(extracted)) if extracted else "schematic"}
    (out / "hbt_probes.json").write_text(json.dumps(
        {"generated_by": "tools/hbt_probes.py", **view, "devices": devices, "if_gm": sides["ep"] + sides["en"],
         "quad": quad, "dummies": len(dummies)}, indent=1) + "\n")
    nodes = sorted({node for pair in devices.values() for node in pair})
    lines = ["* Generated by tools/hbt_probes.py: the collector and emitter of every npn13G2 of the macro."]
    lines += [f".save v({node})" for node in nodes]
    (out / "hbt_probes.spice").write_text("\n".join(lines) + "\n")

    def total(names):
        return " + ".join(f"@q.{name}.qnpn13g2[ic]" for name in names)
    offset = ["* Generated by tools/hbt_probes.py: the if_gm's collector current offset at the operating point.",
              ".control", "op", f"let ifgm_offset_ua = 1e6 * (({total(sides['ep'])}) - ({total(sides['en'])}))",
              "print ifgm_offset_ua", ".endc"]
    (out / "ifgm_offset.spice").write_text("\n".join(offset) + "\n")
    print(f"hbt_probes ({view['netlists']}): {len(devices)} npn13G2 and {len(dummies)} dummies, {len(nodes)} nodes; "
          f"if_gm {len(sides['ep'])} a side, quad {len(quad)}")


if __name__ == "__main__":
    main(sys.argv)
