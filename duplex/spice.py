import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Corner table for runs outside sign-off, mirroring the locked corners.
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ"),
    "ss_hot": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs"),
    "ff_cold": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs"),
}

LEVELS = ["sst_drv", "replica_seg", "clk_path", "lane_tx", "lane_rx", "clk_lane_tx"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class SpiceError(RuntimeError):
    pass


def corner_header(corner):
    """Model and corner lines for a run outside sign-off."""
    c = CORNERS[corner]
    models = KIT / "libs.tech/ngspice/models"
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def prepare_folder(folder):
    """A run folder with its own start-up file: one thread and the kit's compact models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = KIT / "libs.tech/ngspice/osdi" / name
        if not path.exists():
            raise SpiceError(f"missing compact model {path}")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def expand_root(text):
    return text.replace("$ROOT", str(ROOT))


def uncomment_top(netlist):
    """xschem comments out the top cell's .subckt, its continuation lines and .ends."""
    lines, in_header = [], False
    for line in netlist.splitlines():
        if line.startswith("**.subckt"):
            line, in_header = line[2:], True
        elif in_header and line.startswith("*+"):
            line = line[1:]
        else:
            in_header = False
            if line.startswith("**.ends"):
                line = line[2:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def levels_text():
    parts = []
    for name in LEVELS:
        path = ROOT / "spice" / f"{name}.spice"
        if not path.exists():
            raise SpiceError(f"missing level {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def run(folder, deck, log_name=None):
    """Run ngspice in batch mode on a deck in folder; raise on any error."""
    folder = Path(folder)
    log_name = log_name or Path(deck).stem + ".log"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}, see {folder / log_name}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation interrupted" in low \
                or "doanalyses" in low or "timestep too small" in low:
            raise SpiceError(f"ngspice reported '{line.strip()}' on {deck}, see {folder / log_name}")
    return log


def figures(log):
    """Every 'name = number' line of a log, the last value winning."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def compose_deck(folder, name, deck_text, header, cells):
    """Write a deck with the corner header and the cells inlined ahead of the bench's own lines."""
    lines = deck_text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    text = "\n".join([title, header, cells, expand_root(body), ""])
    path = Path(folder) / name
    path.write_text(text)
    return path
