"""Slicer offset after trim on one mismatch sample: the hybrid's levels, then the four slicers."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from duplex import spice
from duplex.blocks import Setup

CELLS = ("sst_slice", "ref_net", "zq_cmp", "slicer", "clk_div", "des4")
LEVELS = ("pad", "ref", "pad_ohm", "ref_ohm", "pad_cap", "ref_cap")
CODES = ("zqp", "zqn", "zqt")

# The slicer deck pauses its transient for every decision. ngspice reports each pause on
# the line after "condition met", sometimes with the analysis' last return code, so those
# lines are let through there and nowhere else. The deck itself checks that every resume
# reached the time it asked for.
PAUSE_MARK = "condition met: stop"


class OffsetError(RuntimeError):
    pass


def check_log(log, pauses_allowed=False):
    """Raise on any ngspice error in a log, or on a failure line of the offset decks."""
    allowance = 0
    for line in log.splitlines():
        low = line.strip().lower()
        if not low:
            continue
        if pauses_allowed and PAUSE_MARK in low:
            allowance = 2
            continue
        if allowance and (low.startswith("doanalyses") or low.endswith("simulation interrupted")):
            allowance -= 1
            continue
        allowance = 0
        if low.startswith("error") or "fatal" in low or low.startswith("doanalyses") \
                or "simulation interrupted" in low or "timestep too small" in low:
            raise OffsetError(f"ngspice reported '{line.strip()}'")
        if low.startswith("offset:"):
            raise OffsetError(line.strip())


def hybrid_levels(log):
    """ZQ codes and the hybrid's resting levels from the hybrid deck's log.

    Every level must come with the own driver high and low, pad and ref must sit inside
    the rails, and resistances and capacitances must be positive.
    """
    found = spice.figures(log)
    names = [f"{name}_{own}" for own in ("high", "low") for name in LEVELS] + list(CODES)
    missing = [name for name in names if name not in found]
    if missing:
        raise OffsetError(f"the hybrid deck printed no {', '.join(missing)}")
    for code in CODES:
        if not 0 < found[code] < 31 or found[code] != int(found[code]):
            raise OffsetError(f"{code} = {found[code]:g} is no code inside the range")
    for own in ("high", "low"):
        for name in ("pad", "ref"):
            if not 0 < found[f"{name}_{own}"] < 1.5:
                raise OffsetError(f"{name} sits at {found[f'{name}_{own}']:.3f} V with the own driver {own}")
            if not 1 < found[f"{name}_ohm_{own}"] < 1e4:
                raise OffsetError(f"{name} has a source resistance of {found[f'{name}_ohm_{own}']:.3g} ohm")
            if not 1e-15 < found[f"{name}_cap_{own}"] < 1e-11:
                raise OffsetError(f"{name} has a capacitance of {found[f'{name}_cap_{own}']:.3g} F")
    if found["pad_high"] <= found["pad_low"] or found["ref_high"] <= found["ref_low"]:
        raise OffsetError("pad or ref does not rise with the own driver")
    return {name: found[name] for name in names}


def levels_include(levels):
    """offset_levels.inc for the slicer deck."""
    lines = []
    for own in ("high", "low"):
        values = " ".join(f"{name}_{own}={levels[f'{name}_{own}']:.6g}" for name in LEVELS)
        lines.append(f".param {values}")
    return "\n".join(lines) + "\n"


def slicer_figures(log):
    """offset_mv and trim_monotonic lines of the slicer deck, in order.

    The deck prints three offsets (trim_n, trim_p, mid-rail), two monotonic flags and two
    final trim codes for each of the four slicers, and nothing else under those names.
    """
    found = {"offset_mv": [], "trim_monotonic": [], "trim_n_code": [], "trim_p_code": []}
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(float(match.group(2)))
    offsets, flags = found["offset_mv"], found["trim_monotonic"]
    codes = found["trim_n_code"] + found["trim_p_code"]
    if len(offsets) != 12 or len(flags) != 8 or len(codes) != 8:
        raise OffsetError(f"the slicer deck printed {len(offsets)} offsets, {len(flags)} monotonic flags and "
                          f"{len(codes)} codes, not 12, 8 and 8")
    if any(value < 0 for value in offsets) or any(flag not in (0.0, 1.0) for flag in flags):
        raise OffsetError("the slicer deck printed a negative offset or a flag other than 0 or 1")
    if any(code not in range(64) for code in codes):
        raise OffsetError("the slicer deck printed a trim code outside 0 to 63")
    return offsets, flags, found["trim_n_code"], found["trim_p_code"]


def setup_from_environment(corner, folder):
    """The sample's header and cells under sign-off, else the schematics at a corner."""
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        setup = Setup(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                      cells, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], True)
    else:
        parts = []
        for cell in CELLS:
            path = spice.ROOT / f"build/netlist/{cell}.spice"
            if not path.exists():
                raise OffsetError(f"missing netlist {path}: run make netlist")
            parts.append(spice.uncomment_top(path.read_text()))
        table = spice.CORNERS[corner]
        setup = Setup(Path(folder), spice.corner_header(corner), "\n".join(parts), table["vdd"], corner, False,
                      table["temp"])
    missing = [cell for cell in CELLS if f".subckt {cell} " not in setup.cells.lower()]
    if missing:
        raise OffsetError(f"the netlist lacks {', '.join(missing)}")
    return setup


def run_deck(setup, bench, inputs, pauses_allowed=False):
    folder = spice.prepare_folder(setup.folder / Path(bench).stem)
    for name, content in inputs.items():
        (folder / name).write_text(content)
    deck = spice.compose_deck(folder, bench, (spice.ROOT / "benches" / bench).read_text(), setup.header, setup.cells)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited {result.returncode} on {bench}, see {folder / 'run.log'}")
    try:
        check_log(result.stdout, pauses_allowed)
    except OffsetError as error:
        raise OffsetError(f"{bench}: {error}, see {folder / 'run.log'}") from None
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slicer offset after trim on one mismatch sample.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", help="run folder outside sign-off")
    args = parser.parse_args(argv)
    setup = setup_from_environment(args.corner, args.folder or f"build/offset/{args.corner}")

    codes = spice.figures(run_deck(setup, "offset_zq.sp", {}))
    missing = [code for code in CODES if code not in codes]
    if missing:
        raise OffsetError(f"the ZQ deck printed no {', '.join(missing)}")
    include = ".param " + " ".join(f"{code}_code={codes[code]:g}" for code in CODES) + "\n"
    levels = hybrid_levels(run_deck(setup, "offset_hybrid.sp", {"offset_codes.inc": include}) + "".join(
        f"{code} = {codes[code]:g}\n" for code in CODES))
    for code in CODES:
        print(f"{code}_code = {levels[code]:g}")
    difference = {own: 1e3 * (levels[f"pad_{own}"] - levels[f"ref_{own}"]) for own in ("high", "low")}
    print(f"rest_high_mv = {difference['high']:.4g}")
    print(f"rest_low_mv = {difference['low']:.4g}")

    log = run_deck(setup, "offset.sp", {"offset_levels.inc": levels_include(levels)}, pauses_allowed=True)
    offsets, flags, codes_n, codes_p = slicer_figures(log)
    for value in offsets:
        print(f"offset_mv = {value:.4g}")
    for flag in flags:
        print(f"trim_monotonic = {flag:g}")
    for code_n, code_p in zip(codes_n, codes_p):
        print(f"trim_n_code = {code_n:g}")
        print(f"trim_p_code = {code_p:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, spice.SpiceError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
