"""Block runs of the model: each deck of model/decks/ run by ngspice in the run folder, read back.

The decks include the run folder's header.spice and cells.spice (the corner's models and the
netlists that the sign-off simulates, gm_core extracted) and the benches' rig.spice, so every
block sits in the macro on its board at the operating point the benches see.
"""

import json
import os
import subprocess
from pathlib import Path

from measure import MeasureError, waves

from .mixer import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
PROBES = ROOT / "build" / "benches" / "hbt_probes.json"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
QUAD_CP, QUAD_CN = "xdut.xcore.cp", "xdut.cn"


def quad_devices(probes=PROBES):
    """{'cp': [...], 'cn': [...]}: the quad's npn13G2 by the combiner node on their collectors."""
    if not Path(probes).is_file():
        raise ModelError(f"{probes}: no such file (run make)")
    data = json.loads(Path(probes).read_text())
    quad = data.get("quad", [])
    sides = {"cp": [], "cn": []}
    for name in quad:
        collector = data["devices"][name][0]
        side = {QUAD_CP: "cp", QUAD_CN: "cn"}.get(collector)
        if side is None:
            raise ModelError(f"quad device {name} has its collector on {collector}, not CP or CN")
        sides[side].append(name)
    if len(sides["cp"]) != 4 or len(sides["cn"]) != 4:
        raise ModelError(f"the quad has {len(sides['cp'])} devices on CP and {len(sides['cn'])} on CN, not 4 and 4")
    return sides


def current_vector(device):
    return f"@q.{device}.qnpn13g2[ic]"


def write_deck(name, folder, quad):
    """Copies a deck and the decks' shared parts (model/decks/*.spice) into the run folder with the
    quad's collector currents filled in."""
    vectors = [current_vector(d) for d in quad["cp"] + quad["cn"]]
    for source in [DECKS / f"{name}.sp", *sorted(DECKS.glob("*.spice"))]:
        (folder / source.name).write_text(source.read_text().replace("QUAD_CURRENTS", " ".join(vectors)))
    (folder / "quad.spice").write_text(
        "* Written by model/blocks.py: the quad's collector currents, saved beside every node.\n"
        + ".save all " + " ".join(vectors) + "\n")


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit}/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_parameters():
    """The corner's supply parameters appended after the deck's own, as the sign-off does."""
    return [f".param vdd={os.environ['SIGNOFF_VDD']}", f".param dvdd={os.environ['SIGNOFF_DVDD']}"]


def run(name, folder, quad, text=None):
    """Runs one deck in the folder; raises ModelError on any ngspice error."""
    folder = Path(folder)
    if text is None:
        write_deck(name, folder, quad)
    else:
        (folder / f"{name}.sp").write_text(text)
    deck = folder / f"{name}.sp"
    lines = deck.read_text().rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise ModelError(f"{deck.name} does not end with .end")
    deck.write_text("\n".join(lines[:-1] + corner_parameters() + [".end"]) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": str(ROOT)})
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if result.returncode or errors:
        raise ModelError(f"{name}: ngspice exit {result.returncode}: {errors[:2]} (see {log})")
    return text


# READING

def read_table(path):
    """(names, rows) of a wrdata file; complex vectors appear as two columns of the same name."""
    try:
        return waves.read_table(path, least_rows=1)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def read_real(path, names):
    """The sweep column and the named real vectors."""
    header, rows = read_table(path)
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ModelError(f"{path}: no vector {missing[0]}")
    return rows[:, 0], [rows[:, header.index(name.lower())] for name in names]


def read_complex(path, names):
    """The frequency column and the named complex vectors (real and imaginary columns)."""
    header, rows = read_table(path)
    result = []
    for name in names:
        columns = [k for k, h in enumerate(header) if h == name.lower()]
        if len(columns) != 2:
            raise ModelError(f"{path}: vector {name} is not one complex pair of columns")
        result.append(rows[:, columns[0]] + 1j * rows[:, columns[1]])
    return rows[:, 0], result


def read_figures(path):
    """{name: value} of 'name = value' lines."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            figures[name.lower()] = float(value.split()[0].split(",")[0])
    return figures
