"""Slicer figures from the slicer, slicer_mid, slicer_kick and slicer_sys decks: trims, offsets, decision time, kickback."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from duplex.measure import crossings
from duplex.waves import read_wrdata, value_at

PERIOD = 3.2e-9
KICK_SETTLE = 2.0e-9
RESOLVE = 1.5e-9


class SlicerError(ValueError):
    pass


# TRIALS
# index: (name, common mode, pair whose code is set, code). Matches the slicer deck.
TRIM_CODES = (0, 1, 2, 4, 8, 16, 31, 32, 33, 63)
TRIALS = {}
for _pair, _mode in (("n", 0.95), ("p", 0.25)):
    for _code in TRIM_CODES:
        TRIALS[len(TRIALS)] = (f"{_pair}{_code}", _mode, _pair, _code)
DECISION_TRIALS = {20: ("d95", 0.95), 21: ("d60", 0.6), 22: ("d25", 0.25)}
MID_TRIALS = {0: ("n32", 0.95), 1: ("p32", 0.25)}     # slicer_mid deck, both trims at code 32
STEPS = 10
READ = 1.3e-9
KICK_CLOCKS = {"h": ("c70", "c71", "c72", "c73"), "l": ("c80", "c81", "c82", "c83")}
SYS_STAIRS = {                  # common mode: clock, pad, ref, q
    0.25: ("c00", "pad25", "ref25", "q25"),
    0.6: ("c01", "pad60", "ref60", "q60"),
    0.95: ("c02", "pad95", "ref95", "q95"),
}


# EDGES AND READINGS

def window_edge(t, clock, supply, start, stop):
    """The last rising clock crossing in [start, stop], the most settled decision there."""
    edges = crossings(t, clock, supply / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise SlicerError(f"no clock edge between {start:g} and {stop:g} s")
    return float(edges[-1])


def release_reading(t, stages, edge, supply):
    """Time by which side b of the latch is released after side a, after the edge.

    stages holds ina, inb, dpa and dpb. Side a lets go of its output when ina (the
    NMOS stage) or dpb (the PMOS stage) rises through mid-rail, side b when inb or dpa
    does, and the side released first decides: a positive reading means q high. Near
    the threshold the reading is close to linear in the input. A stage that does not
    move within the resolve time is left out.
    """
    def first(name):
        times = crossings(t, stages[name], supply / 2, "rise")
        times = times[(times > edge) & (times < edge + RESOLVE)]
        return float(times[0]) if times.size else np.inf

    side_a = min(first("ina"), first("dpb"))
    side_b = min(first("inb"), first("dpa"))
    if not (np.isfinite(side_a) and np.isfinite(side_b)):
        raise SlicerError(f"a side of the latch was not released within {RESOLVE * 1e9:g} ns of {edge:g} s")
    return side_b - side_a


def decision(t, q, edge, supply):
    """1 when q is high a resolve time after the edge."""
    return int(value_at(t, q, [edge + RESOLVE])[0] > supply / 2)


def zero_crossing(x1, d1, x2, d2):
    """Input at which a reading that is linear in the input passes zero."""
    if x1 == x2:
        raise SlicerError("the two trial levels are equal")
    if d1 == d2:
        raise SlicerError("the latch reads the same at both levels")
    return x1 - d1 * (x2 - x1) / (d2 - d1)


def decision_time(t, q, edge, supply):
    """Clock edge to q's mid-rail crossing, either way, within the resolve time."""
    times = np.concatenate([crossings(t, q, supply / 2, way) for way in ("rise", "fall")])
    times = times[(times > edge) & (times < edge + RESOLVE)]
    if times.size == 0:
        raise SlicerError(f"q did not change within {RESOLVE * 1e9:g} ns of the edge at {edge:g} s")
    return float(np.min(times) - edge)


def staircase_threshold(t, clock, diff, q, supply):
    """Threshold from decisions on a rising staircase: midway between the last low and the first high.

    The decisions must run low then high, with at least one of each.
    """
    edges = crossings(t, clock, supply / 2, "rise")
    edges = edges[(edges > 0.5e-9) & (edges + RESOLVE <= t[-1])]
    if edges.size < 2:
        raise SlicerError("the staircase has fewer than two decisions")
    levels = value_at(t, diff, edges)
    if np.any(np.diff(levels) <= 0):
        raise SlicerError("the staircase does not rise at every decision")
    bits = np.array([decision(t, q, edge, supply) for edge in edges])
    if bits[0] != 0 or bits[-1] != 1 or np.any(np.diff(bits) < 0):
        raise SlicerError(f"the staircase decisions {''.join(map(str, bits))} do not run low then high")
    first = int(np.argmax(bits))
    return float((levels[first - 1] + levels[first]) / 2)


# THRESHOLD SEARCH

def search_steps(t, vectors, index, supply, steps=STEPS):
    """Level, decision and edge of every step of one trial's search, pad minus ref.

    The search takes one decision a word from the trial's third clock edge on, read
    READ after the edge. A decision is the side that q and qb lean to, as in the deck,
    because one within a fraction of a millivolt of the threshold may not have resolved.
    """
    clock = _vector(vectors, f"v(ck{index})")
    edges = crossings(t, clock, supply / 2, "rise")[2:2 + steps]
    if edges.size < steps or edges[-1] + READ > t[-1]:
        raise SlicerError(f"trial {index} has {edges.size} of its {steps} decisions in the run")
    diff = _vector(vectors, f"v(xt{index}.pad)") - _vector(vectors, f"v(xt{index}.ref)")
    levels = value_at(t, diff, edges)
    q = value_at(t, _vector(vectors, f"v(q{index})"), edges + READ)
    qb = value_at(t, _vector(vectors, f"v(qb{index})"), edges + READ)
    return levels, (q > qb).astype(int), edges


def bracket(levels, decisions):
    """Steps of the highest level decided low and the lowest decided high.

    A level decided high below one decided low means the decisions do not follow the
    input, and the search fails.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if not (np.any(decisions == 0) and np.any(decisions == 1)):
        raise SlicerError("the search decided one way only, so its threshold lies outside the window")
    lows = np.flatnonzero(decisions == 0)
    highs = np.flatnonzero(decisions == 1)
    below = int(lows[np.argmax(levels[lows])])
    above = int(highs[np.argmin(levels[highs])])
    if levels[below] >= levels[above]:
        raise SlicerError(f"decided high at {levels[above] * 1e3:.2f} mV and low at {levels[below] * 1e3:.2f} mV")
    return below, above


def search_threshold(t, vectors, index, supply):
    """Threshold of one trim trial and whether the release readings refined it.

    The decisions bracket the threshold. Where the release readings at the two bracketing
    levels agree with their decisions, their zero crossing inside the bracket is taken;
    otherwise the latch decided against its first stages and the bracket's middle is taken.
    """
    levels, decisions, edges = search_steps(t, vectors, index, supply)
    below, above = bracket(levels, decisions)
    x1, x2 = levels[below], levels[above]
    stages = {stage: _vector(vectors, f"v(xt{index}.xs.{stage})") for stage in ("ina", "inb", "dpa", "dpb")}
    try:
        readings = [release_reading(t, stages, edges[step], supply) for step in (below, above)]
    except SlicerError:
        return (x1 + x2) / 2, False
    if readings[0] >= 0 or readings[1] <= 0:
        return (x1 + x2) / 2, False
    return zero_crossing(x1, readings[0], x2, readings[1]), True


# TRIM FIGURES

def bit_weights(thresholds):
    """Weight of each trim bit from code 0, signed so that the full range counts positive."""
    sign = np.sign(thresholds[63] - thresholds[0])
    if sign == 0:
        raise SlicerError("the thresholds at codes 0 and 63 are equal")
    return sign, [sign * (thresholds[1 << bit] - thresholds[0]) for bit in range(6)]


def trim_figures(pair, thresholds):
    """Reach each way, steps and additivity residue of one trim, in mV.

    thresholds maps every code of TRIM_CODES to its threshold in volts. The step into
    bit j from the code below is bit j's weight less the weights of the bits below it,
    and the mid-code steps 31 to 32 and 32 to 33 are taken as measured too.
    """
    missing = [code for code in TRIM_CODES if code not in thresholds]
    if missing:
        raise SlicerError(f"{pair} trim: no threshold at codes {missing}")
    sign, weights = bit_weights(thresholds)
    steps = [weights[bit] - sum(weights[:bit]) for bit in range(6)]
    steps += [sign * (thresholds[32] - thresholds[31]), sign * (thresholds[33] - thresholds[32])]
    residue = max(abs(sign * (thresholds[code] - thresholds[0])
                      - sum(weights[bit] for bit in range(6) if code >> bit & 1))
                  for code in (31, 33, 63))
    return {
        "reach": [abs(thresholds[0] - thresholds[32]) * 1e3, abs(thresholds[63] - thresholds[32]) * 1e3],
        "step_max": max(steps) * 1e3,
        "step_min": min(steps) * 1e3,
        "residue": residue * 1e3,
    }


# KICKBACK

def kickback(t, vectors, supply):
    """Largest move of pad minus ref at any slicer's sampling instant from its resting value."""
    worst = 0.0
    for level, clocks in KICK_CLOCKS.items():
        diff = _vector(vectors, f"v(pad{level})") - _vector(vectors, f"v(ref{level})")
        rest = diff[0]
        instants = np.concatenate([crossings(t, _vector(vectors, f"v({clock})"), supply / 2, "rise")
                                   for clock in clocks])
        instants = instants[instants > KICK_SETTLE]
        if instants.size < 8:
            raise SlicerError(f"only {instants.size} sampling instants on the {level} hybrid")
        worst = max(worst, float(np.max(np.abs(value_at(t, diff, instants) - rest))))
    return worst


# RUN READERS

def _vector(vectors, name):
    if name not in vectors:
        raise SlicerError(f"{name} is not in the run's data")
    return vectors[name]


def _supply(vectors):
    clocks = [y for name, y in vectors.items() if name.startswith(("v(c", "v(ck"))]
    if not clocks:
        raise SlicerError("no clock in the run's data")
    return float(max(np.max(y) for y in clocks))


def slicer_figures(path):
    """Figures of the slicer deck and the errors of those it could not measure."""
    t, vectors = read_wrdata(path, single_scale=True)
    supply = _supply(vectors)
    errors, figures = [], []
    found = {"n": {}, "p": {}}
    unrefined = []
    for index, (name, _, pair, code) in TRIALS.items():
        try:
            found[pair][code], refined = search_threshold(t, vectors, index, supply)
        except SlicerError as error:
            errors.append(f"trial {name}: {error}")
            continue
        if not refined:
            unrefined.append(name)
    if unrefined:
        print(f"slicer: thresholds of {', '.join(unrefined)} are the middles of their brackets, "
              f"because the latch decided against the first stages' release order there", file=sys.stderr)

    trims = {}
    for pair in ("n", "p"):
        try:
            trims[pair] = trim_figures(pair, found[pair])
        except SlicerError as error:
            errors.append(str(error))
    for pair, trim in trims.items():
        for reach in trim["reach"]:
            figures.append((f"trim_{pair}_reach_mv", reach))
        figures.append((f"trim_{pair}_residue_mv", trim["residue"]))
    if len(trims) == 2:
        figures.append(("trim_step_max_mv", max(trim["step_max"] for trim in trims.values())))
        figures.append(("trim_step_min_mv", min(trim["step_min"] for trim in trims.values())))

    times = []
    for index, (name, _) in DECISION_TRIALS.items():
        try:
            _, _, edges = search_steps(t, vectors, index, supply)
            q = _vector(vectors, f"v(q{index})")
            times += [decision_time(t, q, edge, supply) for edge in edges[1:]]
        except SlicerError as error:
            errors.append(f"trial {name}: {error}")
    if len(times) == len(DECISION_TRIALS) * (STEPS - 1):
        figures.append(("decision_ps", max(times) * 1e12))
    return figures, errors


def mid_figures(path):
    """Untrimmed offsets at mid code on both resting levels, and the errors of those it could not measure."""
    t, vectors = read_wrdata(path, single_scale=True)
    supply = _supply(vectors)
    figures, errors = [], []
    for index, (name, _) in MID_TRIALS.items():
        try:
            threshold, refined = search_threshold(t, vectors, index, supply)
        except SlicerError as error:
            errors.append(f"trial {name}: {error}")
            continue
        if not refined:
            print(f"slicer: threshold of {name} is the middle of its bracket, "
                  f"because the latch decided against the first stages' release order there", file=sys.stderr)
        figures.append(("offset_sys_mv", abs(threshold) * 1e3))
    return figures, errors


def kick_figures(path):
    """Kickback of the lane's receive side, and the errors of what could not be measured."""
    t, vectors = read_wrdata(path, single_scale=True)
    supply = _supply(vectors)
    try:
        return [("kickback_mv", kickback(t, vectors, supply) * 1e3)], []
    except SlicerError as error:
        return [], [f"kickback: {error}"]


def sys_figures(path):
    """Untrimmed offsets at 0.25, 0.6 and 0.95 V, and the errors of those it could not measure."""
    t, vectors = read_wrdata(path, single_scale=True)
    supply = _supply(vectors)
    figures, errors = [], []
    for mode, (clock, pad, ref, q) in SYS_STAIRS.items():
        try:
            threshold = staircase_threshold(t, _vector(vectors, f"v({clock})"),
                                            _vector(vectors, f"v({pad})") - _vector(vectors, f"v({ref})"),
                                            _vector(vectors, f"v({q})"), supply)
        except SlicerError as error:
            errors.append(f"staircase at {mode} V: {error}")
            continue
        figures.append(("offset_sys_mv", abs(threshold) * 1e3))
    return figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", choices=("slicer", "mid", "kick", "sys"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.deck == "slicer":
            figures, errors = slicer_figures(folder / "slicer.txt")
        elif args.deck == "mid":
            figures, errors = mid_figures(folder / "slicer_mid.txt")
        elif args.deck == "kick":
            figures, errors = kick_figures(folder / "slicer_kick.txt")
        else:
            figures, errors = sys_figures(folder / "slicer_sys.txt")
    except (SlicerError, ValueError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    # A figure that could not be measured is left out, so its row fails as unmeasured.
    for error in errors:
        print(f"slicer: {error}", file=sys.stderr)
    return 0 if figures else 1

if __name__ == "__main__":
    sys.exit(main())
