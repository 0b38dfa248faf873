import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from duplex.waves import read_wrdata

CODES = 32
RAIL = 0.1  # a decision is resolved when each output is within 10 % of a rail


class ZqError(ValueError):
    pass


# DECISIONS

def resolved(q, qb, vdd):
    """True for high, False for low; an output pair that is not complementary raises."""
    low, high = RAIL * vdd, (1 - RAIL) * vdd
    if q >= high and qb <= low:
        return True
    if q <= low and qb >= high:
        return False
    raise ZqError(f"unresolved decision: q {q:.3f} V, qb {qb:.3f} V")


# OFFSET SEARCH

STEP = re.compile(r"^zq step (\d+) (\S+) (\S+) (\S+) (\S+)\s*$")
HALF = re.compile(r"^zq half (\S+)\s*$")


def read_search(log):
    """The bisection steps and vdd/2 that the zq deck echoes."""
    steps, half = [], None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("zq step"):
            match = STEP.match(line)
            if not match:
                raise ZqError(f"unreadable search line {line!r}")
            try:
                steps.append((int(match.group(1)), *(float(match.group(k)) for k in (2, 3, 4, 5))))
            except ValueError:
                raise ZqError(f"unreadable search line {line!r}") from None
        elif line.startswith("zq half"):
            match = HALF.match(line)
            if not match:
                raise ZqError(f"unreadable line {line!r}")
            try:
                half = float(match.group(1))
            except ValueError:
                raise ZqError(f"unreadable line {line!r}") from None
    if half is None:
        raise ZqError("the log gives no vdd/2")
    if not steps:
        raise ZqError("the log holds no search steps")
    return half, steps


def search_offset(half, steps, span, count, stop=None):
    """Input offset from a bisection on [half - span, half + span]: trip point less vdd/2.

    Each step must reach its stop time, be resolved and follow from the ones before it.
    A search whose every decision fell on one side ended at the edge of its range, which
    is no measurement.
    """
    if len(steps) != count:
        raise ZqError(f"{len(steps)} search steps, expected {count}")
    vdd = 2 * half
    low, high = half - span, half + span
    seen = set()
    for index, (number, level, q, qb, end) in enumerate(steps):
        if number != index:
            raise ZqError(f"search step {number} where {index} was due")
        if stop is not None and end < 0.999 * stop:
            raise ZqError(f"search step {index} stopped at {end:.3e} s, short of {stop:.3e} s")
        middle = (low + high) / 2
        if abs(level - middle) > 1e-6 * vdd:
            raise ZqError(f"step {index} applied {level:.6f} V, bisection wants {middle:.6f} V")
        above = resolved(q, qb, vdd)
        seen.add(above)
        if above:
            high = middle
        else:
            low = middle
    if len(seen) < 2:
        raise ZqError("every search decision fell on one side: the offset is beyond the search range")
    return (low + high) / 2 - half


# DECISION TIME

def crossings(time, values, level, rising):
    """Linearly interpolated instants at which values cross level in one direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def decision_times(time, clock, q, qb, vdd):
    """Clock rise to output crossing for every change of q, with q and qb checked complementary
    just before each clock edge that follows a decision."""
    half = vdd / 2
    edges = crossings(time, clock, half, True)
    if edges.size < 2:
        raise ZqError("fewer than two clock edges")
    changes = sorted([(t, True) for t in crossings(time, q, half, True)]
                     + [(t, False) for t in crossings(time, q, half, False)])
    if not changes:
        raise ZqError("q never changed")
    delays = []
    for instant, rising in changes:
        before = edges[edges < instant]
        if before.size == 0:
            continue
        delays.append((instant - before[-1], rising))
        later = edges[edges > instant]
        if later.size:
            probe = later[0] - 50e-12
            level_q = float(np.interp(probe, time, q))
            level_qb = float(np.interp(probe, time, qb))
            if resolved(level_q, level_qb, vdd) != rising:
                raise ZqError(f"q changed at {instant:.3e} s but reads the other side at the next edge")
    if not any(r for _, r in delays) or all(r for _, r in delays):
        raise ZqError("the timing run needs a rising and a falling decision")
    return delays


def stays_stuck(time, enable, q, qb, vdd):
    """True when, after enable, q stays low and qb high: the comparator makes no decision."""
    start = crossings(time, enable, vdd / 2, True)
    if start.size == 0:
        raise ZqError("enable never rose")
    after = time > start[0] + 1e-9
    if not np.any(after):
        raise ZqError("no time after enable")
    return bool(np.all(q[after] < RAIL * vdd) and np.all(qb[after] > (1 - RAIL) * vdd))


# TABLES

def decisions(levels, threshold, below_is_strong=False):
    """Strong (1) or weak (0) at each code from the comparator input levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise ZqError(f"{levels.size} levels, expected {CODES}")
    strong = levels < threshold if below_is_strong else levels > threshold
    return strong.astype(int)


def switch_code(strong):
    """Lowest code from which every code is strong. The code must change side exactly once
    and not sit at an end stop."""
    strong = np.asarray(strong, dtype=int)
    if strong.shape != (CODES,):
        raise ZqError(f"{strong.size} decisions, expected {CODES}")
    if np.any(np.diff(strong) < 0):
        raise ZqError("the decisions are not monotonic in the code")
    if strong[0]:
        raise ZqError("strong at code 0: the code sits at its lower end stop")
    if not strong[-1]:
        raise ZqError(f"weak at code {CODES - 1}: the code sits at its upper end stop")
    return int(np.argmax(strong))


def nearest_code(resistances, target):
    """Code whose resistance is nearest the target, the lower code on a tie. End stops fail."""
    resistances = np.asarray(resistances, dtype=float)
    if resistances.shape != (CODES,):
        raise ZqError(f"{resistances.size} resistances, expected {CODES}")
    if not np.all(np.isfinite(resistances)) or np.any(resistances <= 0):
        raise ZqError("a resistance is not a positive number")
    code = int(np.argmin(np.abs(resistances - target)))
    if code in (0, CODES - 1):
        raise ZqError(f"the code nearest {target:.1f} ohm sits at an end stop ({code})")
    return code


def leg_up(levels, supply, r_ext):
    """Pull-up resistance from the level it makes against r_ext to ground."""
    levels = np.asarray(levels, dtype=float)
    if np.any(levels <= 0) or np.any(levels >= supply):
        raise ZqError("a level lies outside the rails")
    return r_ext * (supply - levels) / levels


def leg_down(levels, supply, r_up):
    """Pull-down resistance from the level it makes against a pull-up of r_up."""
    levels = np.asarray(levels, dtype=float)
    if np.any(levels <= 0) or np.any(levels >= supply):
        raise ZqError("a level lies outside the rails")
    return r_up * levels / (supply - levels)


# DRIVER CODES

def driver_codes(zqp, zqn, vdd):
    """Include text for benches/driver.sp: each code bit through 1 kohm, as the lane's code sources."""
    lines = []
    for prefix, value in (("zqp", zqp), ("zqn", zqn)):
        if not 0 <= value < CODES:
            raise ZqError(f"{prefix} {value} is not a 5-bit code")
        for bit in range(4, -1, -1):
            node = f"{prefix}{bit}"
            level = vdd if (value >> bit) & 1 else 0.0
            lines.append(f"v{node} {node}_s 0 dc {level}\nr{node} {node}_s {node} 1k")
    return "\n".join(lines) + "\n"


# POST SCRIPTS

def _table(path, name):
    codes, vectors = read_wrdata(path, True)
    if name not in vectors:
        raise ZqError(f"{path}: no column {name}")
    if not np.allclose(codes, np.arange(CODES)):
        raise ZqError(f"{path}: the sweep is not codes 0 to {CODES - 1}")
    return vectors[name]


REFERENCE = re.compile(r"^zq reference (\d+) supply (\S+)\s*$")
DECISION = re.compile(r"^zq decision (up|down|term) (\d+) (-1|0) (\S+) (\S+) (\S+) (\S+)\s*$")
LEG = {"up": "zqp", "down": "zqn", "term": "zqt"}


def read_decisions(log):
    """zq_strong, q and qb of the zq_cal transients, keyed by (leg prefix, code)."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("zq decision"):
            continue
        match = DECISION.match(line)
        if not match:
            raise ZqError(f"unreadable decision line {line!r}")
        try:
            values = [float(match.group(k)) for k in (4, 5, 6, 7)]
        except ValueError:
            raise ZqError(f"unreadable decision line {line!r}") from None
        code = int(match.group(2)) + int(match.group(3))
        found[(LEG[match.group(1)], code)] = values
    return found


def check_decisions(found, switch, vdd, stop):
    """Each leg must read weak one code below its switch code and strong at it, on zq_strong
    and on a complementary q and qb."""
    for prefix, code in switch.items():
        for probe, expected in ((code - 1, 0), (code, 1)):
            if (prefix, probe) not in found:
                raise ZqError(f"no transistor decision for {prefix} at code {probe}")
            strong, q, qb, end = found[(prefix, probe)]
            if end < 0.999 * stop:
                raise ZqError(f"{prefix} code {probe}: the transient stopped at {end:.3e} s")
            resolved(q, qb, vdd)
            if RAIL * vdd < strong < (1 - RAIL) * vdd:
                raise ZqError(f"{prefix} code {probe}: zq_strong at {strong:.3f} V")
            if int(strong > vdd / 2) != expected:
                raise ZqError(f"{prefix} code {probe}: zq_strong reads {int(strong > vdd / 2)}, "
                              f"the levels give {expected}")


def table_figures(folder, r_ext=400.0, transistor_decisions=True):
    """Figures of a zq_table run. Without transistor decisions the run has only its trip search and sweeps,
    so the transistor decisions and the decision time are neither checked nor given."""
    folder = Path(folder)
    log = (folder / "run.log").read_text()
    found = [REFERENCE.match(line.strip()) for line in log.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise ZqError("run.log gives no single 'zq reference' line")
    reference, supply = int(found[0].group(1)), float(found[0].group(2))
    half, steps = read_search(log)
    if abs(2 * half - supply) > 1e-6:
        raise ZqError("the supply and vdd/2 of the log disagree")
    offset = search_offset(half, steps, SEARCH_SPAN, SEARCH_STEPS, SEARCH_STOP)
    trip = half + offset

    up = _table(folder / "zq_up.txt", "v(zq)")
    term = _table(folder / "zq_term.txt", "v(zq)")
    down = _table(folder / "zq_down.txt", "v(xcal.mid)")

    r_up = leg_up(up, supply, r_ext)
    r_term = leg_up(term, supply, r_ext)
    if nearest_code(r_up, r_ext) != reference:
        raise ZqError(f"the deck held zqp {reference}, the nearest code is {nearest_code(r_up, r_ext)}")
    r_down = leg_down(down, supply, r_up[reference])

    figures = {"zq_cal_offset_mv": offset * 1e3}
    switch = {}
    legs = (("zqp", up, r_up, r_ext, False), ("zqn", down, r_down, r_up[reference], True),
            ("zqt", term, r_term, r_ext, False))
    for prefix, levels, ohms, target, below in legs:
        strong = decisions(levels, trip, below)
        switch[prefix] = switch_code(strong)
        figures[f"{prefix}_switch_code"] = switch[prefix]
        figures[f"{prefix}_code"] = nearest_code(ohms, target)
        figures[f"{prefix}_target_ohm"] = target
        figures[f"{prefix}_weakest_ohm"] = ohms[0]
        for code in range(CODES):
            figures[f"{prefix}_c{code:02d}"] = int(strong[code])
        for code in range(CODES):
            figures[f"{prefix}_ohm_c{code:02d}"] = ohms[code]
    if transistor_decisions:
        check_decisions(read_decisions(log), switch, supply, SEARCH_STOP)
        figures.update(timing_figures(folder, supply))
    return figures


SEARCH_SPAN = 0.016
SEARCH_STEPS = 9
SEARCH_STOP = 21e-9
TIMING_STOP = 44e-9


def timing_run(path, what, names):
    """Waveforms of a 44 ns run, which must reach its end and hold every name."""
    time, waves = read_wrdata(path, True)
    if time[-1] < 0.999 * TIMING_STOP:
        raise ZqError(f"{what} stopped at {time[-1]:.3e} s")
    missing = [name for name in names if name not in waves]
    if missing:
        raise ZqError(f"{path.name} lacks {', '.join(missing)}")
    return time, waves


def comparator_figures(folder):
    half, steps = read_search((Path(folder) / "run.log").read_text())
    offset = search_offset(half, steps, SEARCH_SPAN, SEARCH_STEPS, SEARCH_STOP)
    return {"zq_offset_mv": offset * 1e3}


def nobias_figures(folder, vdd):
    time, waves = timing_run(Path(folder) / "zq_stuck.txt", "the missing-bias run", ("v(stuck)", "v(stuckb)", "v(late)"))
    stuck = stays_stuck(time, waves["v(late)"], waves["v(stuck)"], waves["v(stuckb)"], vdd)
    return {"zq_iref_stuck": int(stuck)}


def timing_figures(folder, vdd):
    """Word clock rise to zq_strong, worst of both directions, from the zq_table timing run."""
    time, waves = timing_run(Path(folder) / "zq_clock.txt", "the timing run", ("v(wck)", "v(strong)", "v(xcal.qb)"))
    delays = decision_times(time, waves["v(wck)"], waves["v(strong)"], waves["v(xcal.qb)"], vdd)
    return {"zq_decision_ns": max(delay for delay, _ in delays) * 1e9}


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the zq, zq_nobias and zq_table benches")
    parser.add_argument("bench", choices=["comparator", "nobias", "table"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply of the nobias run")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        if args.bench == "comparator":
            figures = comparator_figures(args.folder)
        elif args.bench == "nobias":
            if args.vdd is None:
                raise ZqError("no supply for the nobias run: give --vdd or set SIGNOFF_VDD")
            figures = nobias_figures(args.folder, float(args.vdd))
        else:
            figures = table_figures(args.folder)
    except (ZqError, ValueError, OSError) as error:
        print(f"zq {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
