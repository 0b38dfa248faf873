import argparse
import json
import re
import sys
from pathlib import Path

from duplex import spice
from duplex.clocks import CODES

COMMAND = ("signoff sim corners/crossed.toml clkpath --corner ff_cold --at temp=105 --at vdd=1.14 "
           "--out build/clock_drift")
CONDITION = {"process": "ff", "vdd": 1.14, "temp": 105.0}
HEADER = re.compile(r"^\* run at (\S+), ([-+0-9.]+) V, ([-+0-9.]+) C")


class DriftError(ValueError):
    pass


def run_folder(out):
    """The one clkpath run under a signoff sim output folder."""
    logs = sorted(Path(out).glob("**/clkpath/**/run.log"))
    if len(logs) != 1:
        raise DriftError(f"{out}: expected one clkpath run.log, found {len(logs)}")
    return logs[0].parent


def condition(deck_text):
    lines = deck_text.splitlines()
    match = HEADER.match(lines[0]) if lines else None
    if not match:
        raise DriftError("the run's deck has no '* run at' header")
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", deck_text, re.M)
    if not temp:
        raise DriftError("the run's deck sets no .temp")
    process = re.search(r"cornerMOSlv\.lib mos_(\w+)", deck_text)
    return {"process": process.group(1) if process else None,
            "vdd": float(match.group(2)), "temp": float(temp.group(1))}


def table(found):
    missing = [f"{path}_c{code:02d}_ps" for path in ("main", "copy") for code in range(CODES)
               if f"{path}_c{code:02d}_ps" not in found]
    if missing:
        raise DriftError(f"the run printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return {
        "generated": f"by `make clock-drift`, which runs `{COMMAND}`; do not edit",
        "condition": CONDITION,
        "code_for_400": int(found["code_for_400"]) if "code_for_400" in found else None,
        "main_ps": [round(found[f"main_c{code:02d}_ps"], 2) for code in range(CODES)],
        "copy_ps": [round(found[f"copy_c{code:02d}_ps"], 2) for code in range(CODES)],
    }


def extract(out):
    folder = run_folder(out)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise DriftError(f"{folder}: no run.sp")
    seen = condition(deck.read_text())
    if seen != CONDITION:
        raise DriftError(f"the run is at {seen}, expected {CONDITION}")
    log = (folder / "run.log").read_text()
    if re.search(r"^error", log, re.M | re.I):
        raise DriftError(f"{folder / 'run.log'} reports an error")
    return table(spice.figures(log))


def dump(data):
    """JSON with one key a line and each table on its own line."""
    lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in data.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="drifted clock table from a clkpath run")
    parser.add_argument("out", help="the signoff sim output folder")
    parser.add_argument("json", help="file to write")
    args = parser.parse_args(argv)
    try:
        data = extract(args.out)
    except (OSError, DriftError) as error:
        print(f"error: {error}")
        return 1
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(dump(data))
    return 0


if __name__ == "__main__":
    sys.exit(main())
