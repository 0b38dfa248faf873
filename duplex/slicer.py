"""Slicer figures from the slicer and slicer_sys decks: offsets, decision time, kickback."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from duplex.measure import crossings
from duplex.waves import read_wrdata, value_at

PERIOD = 3.2e-9
SWITCH = 7.6e-9
SETTLE = 4.0e-9
KICK_SETTLE = 2.0e-9
RESOLVE = 1.5e-9


class SlicerError(ValueError):
    pass


# TRIALS
# name: (clock, common mode, x1, x2, pair whose code is set, code). Matches the decks.
TRIALS = {
    "n32": ("c00", 0.95, -0.0078, 0.0042, "n", 32),
    "p32": ("c01", 0.25, -0.0095, 0.0025, "p", 32),
    "dh0": ("c02", 0.95, 0.010, -0.010, "n", 32),
    "dh1": ("c03", 0.95, -0.010, 0.010, "n", 32),
    "dm0": ("c10", 0.6, 0.010, -0.010, "n", 32),
    "dm1": ("c11", 0.6, -0.010, 0.010, "n", 32),
    "dl0": ("c12", 0.25, 0.010, -0.010, "n", 32),
    "dl1": ("c13", 0.25, -0.010, 0.010, "n", 32),
}
KICK_CLOCKS = {"h": ("c70", "c71", "c72", "c73"), "l": ("c80", "c81", "c82", "c83")}
OFFSET_TRIALS = (("n32", 0.95), ("p32", 0.25))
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


# RUN READERS

def trial_thresholds(t, vectors, supply, trials):
    """Threshold of every trial, pad minus ref, from its two release readings.

    Each reading must have the sign of its own decision, and the threshold must lie
    within the trial's two levels or half their distance beyond them: a reading that
    disagrees with q or a far extrapolation stops the run.
    """
    found = {}
    for name, (clock, _, _, _, _, _) in trials.items():
        x, d = [], []
        for start, stop in ((SETTLE, SWITCH - 0.3e-9), (SWITCH + 0.3e-9, SWITCH + PERIOD + 0.4e-9)):
            edge = window_edge(t, _vector(vectors, f"v({clock})"), supply, start, stop)
            diff = _vector(vectors, f"v(x{name}.pad)") - _vector(vectors, f"v(x{name}.ref)")
            stages = {stage: _vector(vectors, f"v(x{name}.xs.{stage})") for stage in ("ina", "inb", "dpa", "dpb")}
            reading = release_reading(t, stages, edge, supply)
            if (reading > 0) != bool(decision(t, _vector(vectors, f"v(x{name}.q)"), edge, supply)):
                raise SlicerError(f"trial {name}: the release order at {edge:g} s disagrees with q")
            x.append(float(value_at(t, diff, [edge])[0]))
            d.append(reading)
        threshold = zero_crossing(x[0], d[0], x[1], d[1])
        reach = abs(x[1] - x[0]) / 2
        if not min(x) - reach <= threshold <= max(x) + reach:
            raise SlicerError(f"trial {name}: threshold {threshold * 1e3:.1f} mV lies far outside its levels "
                              f"{x[0] * 1e3:.1f} and {x[1] * 1e3:.1f} mV")
        found[name] = threshold
    return found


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


def _vector(vectors, name):
    if name not in vectors:
        raise SlicerError(f"{name} is not in the run's data")
    return vectors[name]


def _supply(vectors):
    clocks = [y for name, y in vectors.items() if name.startswith("v(c")]
    if not clocks:
        raise SlicerError("no clock in the run's data")
    return float(max(np.max(y) for y in clocks))


def _per_trial(t, vectors, supply, trials, errors):
    """Thresholds of the trials that can be read; the others go to errors."""
    found = {}
    for name, trial in trials.items():
        try:
            found.update(trial_thresholds(t, vectors, supply, {name: trial}))
        except SlicerError as error:
            errors.append(str(error))
    return found


def slicer_figures(path):
    """Figures of the slicer deck and the errors of those it could not measure."""
    t, vectors = read_wrdata(path, single_scale=True)
    supply = _supply(vectors)
    errors = []
    found = _per_trial(t, vectors, supply, {k: v for k, v in TRIALS.items() if not k.startswith("d")}, errors)
    figures = []
    for name, _ in OFFSET_TRIALS:
        if name in found:
            figures.append(("offset_sys_mv", abs(found[name]) * 1e3))

    times = []
    for name in (name for name in TRIALS if name.startswith("d")):
        clock = TRIALS[name][0]
        try:
            edge = window_edge(t, _vector(vectors, f"v({clock})"), supply, SWITCH + 0.3e-9, SWITCH + PERIOD + 0.4e-9)
            times.append(decision_time(t, _vector(vectors, f"v(x{name}.q)"), edge, supply))
        except SlicerError as error:
            errors.append(f"trial {name}: {error}")
    if len(times) == sum(1 for name in TRIALS if name.startswith("d")):
        figures.append(("decision_ps", max(times) * 1e12))
    try:
        figures.append(("kickback_mv", kickback(t, vectors, supply) * 1e3))
    except SlicerError as error:
        errors.append(f"kickback: {error}")
    return figures, errors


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
    parser.add_argument("deck", choices=("slicer", "sys"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.deck == "slicer":
            figures, errors = slicer_figures(folder / "slicer.txt")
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
