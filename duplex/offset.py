"""Slicer offset after trim on one mismatch sample."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from duplex import spice
from duplex.blocks import Setup

CELLS = ("sst_slice", "ref_net", "zq_cmp", "slicer", "clk_div", "des4")
LEVELS = ("pad", "ref", "pad_ohm", "ref_ohm", "pad_cap", "ref_cap")
CODES = ("zqp", "zqn", "zqt")
PHASES = 4

# SLICER DECK'S CLOCK
PERIOD = 3.2e-9
DELAY = 0.2e-9
READ = 1.45e-9
LARGEST_STEP = 50e-12
EDGE_TOLERANCE = 0.1        # of each edge at the slicer's pin against clk_div's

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


# CLOCK OF THE SLICER DECK

def clock_figures(log):
    """clk_div's phases from the clock deck's log: 20 to 80 % edges, the slicer pin's charge
    as a capacitance, the wire at the pin and the output resistance at each rail."""
    found = {"edge_rise_ps": [], "edge_fall_ps": [], "pin_cap": []}
    single = {}
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            found[name].append(value)
        elif name in ("clock_ohm_up", "clock_ohm_down", "wire_cap"):
            single[name] = value
    counts = [len(values) for values in found.values()]
    if counts != [PHASES] * 3:
        raise OffsetError(f"the clock deck printed {counts[0]} rises, {counts[1]} falls and {counts[2]} pin "
                          f"charges, not {PHASES} of each")
    missing = [name for name in ("clock_ohm_up", "clock_ohm_down", "wire_cap") if name not in single]
    if missing:
        raise OffsetError(f"the clock deck printed no {', '.join(missing)}")
    for name in ("edge_rise_ps", "edge_fall_ps"):
        if not all(1 < value < 500 for value in found[name]):
            raise OffsetError(f"the clock deck read {name} outside 1 to 500 ps")
    if not all(0 < value < 1e-12 for value in found["pin_cap"] + [single["wire_cap"]]):
        raise OffsetError("the clock deck read a pin or wire capacitance outside 0 to 1 pF")
    for name in ("clock_ohm_up", "clock_ohm_down"):
        if not 1 < single[name] < 1e4:
            raise OffsetError(f"the clock deck read {name} = {single[name]:.3g}")
    return {"rise": [value * 1e-12 for value in found["edge_rise_ps"]],
            "fall": [value * 1e-12 for value in found["edge_fall_ps"]],
            "pin_cap": found["pin_cap"], "wire_cap": single["wire_cap"],
            "ohm": (single["clock_ohm_up"] + single["clock_ohm_down"]) / 2}


def ramp_level(time, ramp, tau):
    """Normalised response of an RC of time constant tau to a ramp of the given duration."""
    if time <= 0:
        return 0.0
    if ramp <= 0:
        return 1 - math.exp(-time / tau)
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    return 1 - tau / ramp * math.expm1(ramp / tau) * math.exp(-time / tau)


def crossing(level, ramp, tau):
    low, high = 0.0, ramp + 40 * tau
    for _ in range(100):
        middle = (low + high) / 2
        if ramp_level(middle, ramp, tau) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ramp_edge(ramp, tau):
    """20 to 80 % time behind the RC."""
    return crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)


def ramp_for_edge(edge, tau):
    """Source ramp whose 20 to 80 % time behind the RC equals edge."""
    if ramp_edge(0.0, tau) > edge:
        raise OffsetError(f"an edge of {edge * 1e12:.3g} ps is faster than the divider's resistance allows "
                          f"into the slicer's pin ({tau * 1e12:.3g} ps)")
    low, high = 0.0, edge / 0.6
    while ramp_edge(high, tau) < edge:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        if ramp_edge(middle, tau) < edge:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def clock_include(clock, period=PERIOD, read=READ, largest=LARGEST_STEP):
    """offset_clock.inc for the slicer deck: each phase's trapezoid behind the divider's
    resistance, high for half the period between its 50 % points."""
    if not 0 < read < period / 2:
        raise OffsetError(f"a read at {read * 1e9:.3g} ns falls outside the high half of a {period * 1e9:.3g} ns period")
    lines = [f".param clock_period={period:.6g} clock_delay={DELAY:.6g} clock_read={read:.6g} "
             f"clock_ohm={clock['ohm']:.6g} largest_step={largest:.6g}"]
    for k in range(PHASES):
        tau = clock["ohm"] * (clock["pin_cap"][k] + clock["wire_cap"])
        rise = ramp_for_edge(clock["rise"][k], tau)
        fall = ramp_for_edge(clock["fall"][k], tau)
        high = period / 2 - (rise + fall) / 2
        if high <= 0:
            raise OffsetError(f"phase {k}'s edges do not fit in a period of {period * 1e9:.3g} ns")
        lines.append(f".param ramp_rise{k}={rise:.6g} ramp_fall{k}={fall:.6g} clock_high{k}={high:.6g} "
                     f"edge_rise{k}={clock['rise'][k]:.6g} edge_fall{k}={clock['fall'][k]:.6g}")
    return "\n".join(lines) + "\n"


def check_pin_edges(log, clock):
    """The slicer deck's clock at each pin against clk_div's edges."""
    found = {"clock_rise_ps": [], "clock_fall_ps": []}
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(float(match.group(2)) * 1e-12)
    for name, targets in (("clock_rise_ps", clock["rise"]), ("clock_fall_ps", clock["fall"])):
        values = found[name]
        if len(values) != PHASES:
            raise OffsetError(f"the slicer deck printed {len(values)} {name}, not {PHASES}")
        for k, (value, target) in enumerate(zip(values, targets)):
            if abs(value - target) > EDGE_TOLERANCE * target:
                raise OffsetError(f"slicer {k}'s clock reads {name} {value * 1e12:.3g} against clk_div's "
                                  f"{target * 1e12:.3g}")
    return found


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


def decision_time(log, read):
    """The slowest decision of the slicer deck, clock pin to latch output at 50 %, which must
    come before the read."""
    values = [float(match.group(2)) * 1e-12 for match in map(spice.FIGURE.match, log.splitlines())
              if match and match.group(1) == "decision_ps"]
    if len(values) != 1:
        raise OffsetError(f"the slicer deck printed {len(values)} decision times, not 1")
    if not 0 < values[0] < read:
        raise OffsetError(f"the slowest decision took {values[0] * 1e12:.4g} ps against a read at {read * 1e12:.4g} ps")
    return values[0]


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
    parser.add_argument("--largest-step", type=float, default=LARGEST_STEP,
                        help="largest time step of the slicer deck in seconds")
    parser.add_argument("--period", type=float, default=PERIOD, help="slicer deck's clock period in seconds")
    parser.add_argument("--read", type=float, default=READ,
                        help="time from the slicer deck's rising clock edge to each read in seconds")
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

    clock = clock_figures(run_deck(setup, "offset_clock.sp", {"offset_levels.inc": levels_include(levels)}))
    print(f"clock_ohm = {clock['ohm']:.4g}")
    for rise, fall in zip(clock["rise"], clock["fall"]):
        print(f"clock_rise_ps = {rise * 1e12:.4g}")
        print(f"clock_fall_ps = {fall * 1e12:.4g}")

    log = run_deck(setup, "offset.sp", {"offset_levels.inc": levels_include(levels),
                                        "offset_clock.inc": clock_include(clock, args.period, args.read, args.largest_step)},
                   pauses_allowed=True)
    check_pin_edges(log, clock)
    offsets, flags, codes_n, codes_p = slicer_figures(log)
    print(f"decision_ps = {decision_time(log, args.read) * 1e12:.4g}")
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
