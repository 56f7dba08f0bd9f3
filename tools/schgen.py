"""Types out an xschem schematic (.sch) and its symbol (.sym) from a cell description.

A leaf cell is described by hand in xschem/NAME.py: its ports, and each kit device with the
nets on its pins, its sizes and the reason for them. This script, run as
`python3 tools/schgen.py xschem/NAME.py`, writes xschem/NAME.sch and xschem/NAME.sym, which are
generated files: each pin of a device gets a net label at its exact place, and each device
carries its reason as a text beside it. Edit the description, never the generated files.
"""

import importlib.util
import os
import re
import sys
from pathlib import Path

KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/sg13g2_pr"

# Default parameters and pin order of each kit symbol the project uses (as the kit's .sym files give them).
DEFAULTS = {
    "npn13G2": {"model": "npn13G2", "spiceprefix": "X", "Nx": "1"},
    "rppd": {"model": "rppd", "body": "VSS", "spiceprefix": "X", "b": "0", "m": "1"},
    "rsil": {"model": "rsil", "body": "VSS", "spiceprefix": "X", "b": "0", "m": "1"},
    "cap_cmim": {"model": "cap_cmim", "spiceprefix": "X", "m": "1"},
    "cap_cpara": {"model": "cparasitic", "spiceprefix": "X"},
    "sg13_lv_nmos": {"model": "sg13_lv_nmos", "spiceprefix": "X", "ng": "1", "m": "1"},
    "sg13_lv_pmos": {"model": "sg13_lv_pmos", "spiceprefix": "X", "ng": "1", "m": "1"},
    "sg13_hv_nmos": {"model": "sg13_hv_nmos", "spiceprefix": "X", "ng": "1", "m": "1"},
    "sg13_hv_pmos": {"model": "sg13_hv_pmos", "spiceprefix": "X", "ng": "1", "m": "1"},
}
REQUIRED = {"npn13G2": ["Nx"], "rppd": ["w", "l"], "rsil": ["w", "l"], "cap_cmim": ["w", "l"], "cap_cpara": ["C"],
            "sg13_lv_nmos": ["w", "l"], "sg13_lv_pmos": ["w", "l"], "sg13_hv_nmos": ["w", "l"], "sg13_hv_pmos": ["w", "l"]}
RESISTOR_VALUE = {  # the kit symbols' own value expressions (sheet resistance and end terms)
    "rppd": '"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"',
    "rsil": '"expr_eng(  ( 9.0e-6 / @w + 7.0 * ( (@b + 1)* @l + ( 1.081*( @w + 1.0e-8 ) + 0.18e-6 )*@b ) / ( @w + 1.0e-8 ) ) / @m  )"',
}


def symbol_pins(symbol):
    """{pin name: (x, y)} of a kit symbol, from its 'B 5' pin boxes."""
    path = KIT_SYMBOLS / f"{symbol}.sym"
    if not path.exists():
        raise SystemExit(f"schgen: no kit symbol {path}")
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text()):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


class Cell:
    def __init__(self, name, ports, about):
        self.name, self.about, self.devices = name, about, []
        self.ports = []
        for word in ports.split():
            port, _, kind = word.partition(":")
            if kind not in ("in", "out", "io"):
                raise SystemExit(f"schgen: port {word!r} of {name} needs :in, :out or :io")
            self.ports.append((port, kind))

    def add(self, symbol, name, pins, why, **params):
        """One kit device. pins maps each of the symbol's pins to a net; why is the reason for its size."""
        if symbol not in DEFAULTS:
            raise SystemExit(f"schgen: {name}: symbol {symbol} is not one the project uses")
        known = symbol_pins(symbol)
        if set(pins) != set(known):
            raise SystemExit(f"schgen: {name}: pins {sorted(pins)} differ from {symbol}'s {sorted(known)}")
        missing = [key for key in REQUIRED[symbol] if key not in params]
        if missing or not why.strip():
            raise SystemExit(f"schgen: {name}: give {missing or 'a reason (why)'}")
        if any(re.search(r"\s", str(net)) or not net for net in pins.values()):
            raise SystemExit(f"schgen: {name}: a net name is empty or has a space")
        self.devices.append((symbol, name, dict(pins), why.strip(), {**DEFAULTS[symbol], **{k: str(v) for k, v in params.items()}}))

    def nets(self):
        return {net for _, _, pins, _, _ in self.devices for net in pins.values()}

    def check(self):
        names = [d[1] for d in self.devices]
        if len(set(names)) != len(names):
            raise SystemExit(f"schgen: {self.name}: a device name is used twice")
        unused = [p for p, _ in self.ports if p not in self.nets()]
        if unused:
            raise SystemExit(f"schgen: {self.name}: ports {unused} reach no device")
        lone = [n for n in self.nets() if sum(n in d[2].values() for d in self.devices) + sum(n == p for p, _ in self.ports) < 2
                and n not in ("VSS", "VCC")]
        if lone:
            raise SystemExit(f"schgen: {self.name}: nets {sorted(lone)} reach only one pin")

    def schematic(self, source):
        lines = ["v {xschem version=3.4.5 file_version=1.2}",
                 f"G {{}}", "K {}", "V {}", "S {}", "E {}"]
        lines.append(f"T {{{self.name}: {self.about}}} 0 -200 0 0 0.4 0.4 {{}}")
        lines.append(f"T {{Generated by tools/schgen.py from {source}; edit that file, not this one.}} 0 -160 0 0 0.3 0.3 {{}}")
        kinds = {"in": "ipin", "out": "opin", "io": "iopin"}
        for index, (port, kind) in enumerate(self.ports):
            lines.append(f"C {{{kinds[kind]}.sym}} -200 {index * 40} 0 0 {{name=p{index} lab={port}}}")
        for index, (symbol, name, pins, why, params) in enumerate(self.devices):
            x, y = 400 * (index % 4), 300 * (index // 4)
            attributes = {"name": name, **params}
            if symbol in RESISTOR_VALUE:
                attributes["value"] = RESISTOR_VALUE[symbol]
            text = "\n".join(f"{key}={value}" for key, value in attributes.items())
            lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{text}}}")
            for pin, (px, py) in symbol_pins(symbol).items():
                lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {0 if px >= 0 else 1} {{name=l_{name}_{pin} lab={pins[pin]}}}")
            reason = why.replace("{", "(").replace("}", ")")
            lines.append(f"T {{{reason}}} {x + 40} {y + 45} 0 0 0.15 0.15 {{}}")
        return "\n".join(lines) + "\n"

    def symbol(self, source):
        # Inputs and bidirectional pins on the left, outputs on the right, for drawings in signal
        # flow. The pin boxes stay in port order: xschem's @pinlist follows it, and so the subcircuit.
        left = [port for port, kind in self.ports if kind != "out"]
        right = [port for port, kind in self.ports if kind == "out"]
        height = 20 * max(len(left), len(right), 2) + 20
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
                 f"B 4 -80 -20 80 {height - 20} {{}}",
                 f"T {{@symname}} -70 -40 0 0 0.25 0.25 {{}}",
                 f"T {{generated by tools/schgen.py from {source}}} -70 {height - 10} 0 0 0.12 0.12 {{}}"]
        for port, kind in self.ports:
            direction = {"in": "in", "out": "out", "io": "inout"}[kind]
            if kind == "out":
                y = 20 * right.index(port)
                lines.append(f"L 4 80 {y} 100 {y} {{}}")
                lines.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={port} dir={direction}}}")
                lines.append(f"T {{{port}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
            else:
                y = 20 * left.index(port)
                lines.append(f"L 4 -100 {y} -80 {y} {{}}")
                lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}")
                lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
        return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 tools/schgen.py xschem/NAME.py")
    source = Path(argv[1])
    spec = importlib.util.spec_from_file_location(source.stem, source)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(Path(__file__).parent))
    spec.loader.exec_module(module)
    cell = module.CELL
    if cell.name != source.stem:
        raise SystemExit(f"schgen: {source} describes {cell.name}, not {source.stem}")
    cell.check()
    # the repository-relative path, so that no machine's folder lands in a committed file
    root = Path(__file__).resolve().parent.parent
    source_name = source.resolve().relative_to(root).as_posix()
    (source.parent / f"{cell.name}.sch").write_text(cell.schematic(source_name))
    (source.parent / f"{cell.name}.sym").write_text(cell.symbol(source_name))


if __name__ == "__main__":
    main(sys.argv)
