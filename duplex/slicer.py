"""Slicer figures from the slicer, slicer_mid, slicer_cap, slicer_kick and slicer_sys decks."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duplex.measure import crossings
from duplex.waves import read_wrdata, value_at

PERIOD = 3.2e-9
READ = 1.3e-9                   # clock edge to the search deck's reading of q and qb
RESOLVE = 1.5e-9
BEFORE = 0.1e-9                 # codes and levels are read this long before the edge
STEP_WINDOW = (-0.9e-9, 0.75e-9)
MODE_GAP = 5e-3                 # ref levels closer than this are one common mode
LEVEL_SLACK = 0.05e-3           # a decision against a bracket by less than this is let pass
TRIM_BRACKET = 0.15e-3          # widest bracket accepted for a trim threshold
OFFSET_BRACKET = 0.3e-3         # and for an untrimmed offset
TIME_BRACKET = 1e-12            # widest bracket accepted for a sampling instant
CENTRE_SLACK = 1e-3             # a step centred this far off the threshold biases the instant
KICK_SETTLE = 1.0e-9              # the first instants after the operating point are left out
BINARY_BITS = 4                 # low trim bits that are binary weighted, the rest thermometer-decoded
TRIM_MODES = {"n": 0.95, "p": 0.25}
DECISION_LEVEL = 10e-3
DECISION_MODES = (0.25, 0.6, 0.95)


class SlicerError(ValueError):
    pass


# TRIALS OF EACH DECK
# trial: clock vector. The decks name a trial's nodes pad_s<k>, ref_s<k>, q<k>, qb<k>, cn<k>, cp<k>.
SLICER_TRIALS = {0: "ck1", 1: "ck1", 2: "ck1"}
EDGE_TRIALS = (2,)
APERTURE_MODES = (0.25, 0.95)
MID_TRIALS = {0: "ck0", 1: "ck1", 2: "ck2", 3: "ck3"}
IMBALANCE_TRIALS = {2: "oa", 3: "ob"}
KICK_CLOCKS = {"h": ("c70", "c71", "c72", "c73"), "l": ("c80", "c81", "c82", "c83")}
SYS_STAIRS = {                  # common mode: clock, pad, ref, q
    0.25: ("c00", "pad25", "ref25", "q25"),
    0.6: ("c01", "pad60", "ref60", "q60"),
    0.95: ("c02", "pad95", "ref95", "q95"),
}


# WORDS OF A SEARCH

@dataclass
class Word:
    trial: int
    edge: float
    code_n: int
    code_p: int
    mode: float
    level: float                # pad minus ref before the edge, or at a step's middle
    step: float                 # the step's mid-point crossing less the edge, nan without a step
    rising: bool
    decision: int
    settle: bool


def mode_clusters(modes, gap=MODE_GAP):
    """Each value replaced by the mean of its cluster, values closer than gap being one cluster."""
    modes = np.asarray(modes, dtype=float)
    order = np.argsort(modes)
    result = np.empty_like(modes)
    start = 0
    for i in range(1, modes.size + 1):
        if i == modes.size or modes[order[i]] - modes[order[i - 1]] > gap:
            members = order[start:i]
            result[members] = round(float(np.mean(modes[members])), 4)
            start = i
    return result


def step_crossing(t, pad, edge):
    """Mid-point crossing of the one step of pad within STEP_WINDOW of the edge, the mid-point and
    whether the step rises. The crossing is nan when pad holds its level there.
    """
    start, stop = edge + STEP_WINDOW[0], edge + STEP_WINDOW[1]
    inside = (t > start) & (t < stop)
    before, after = value_at(t, pad, [start, stop])
    span = np.ptp(pad[inside]) if np.any(inside) else 0.0
    if span < 1e-3 and abs(after - before) < 1e-3:
        return np.nan, np.nan, False
    if abs(after - before) < 0.5 * span:
        raise SlicerError(f"pad does not step once around the edge at {edge:g} s")
    middle = (before + after) / 2
    way = "rise" if after > before else "fall"
    times = crossings(t, pad, middle, way)
    times = times[(times > start) & (times < stop)]
    if times.size != 1:
        raise SlicerError(f"pad crosses its step's middle {times.size} times around the edge at {edge:g} s")
    return float(times[0] - edge), float(middle), after > before


def trial_words(t, vectors, trial, clock, supply):
    """Every decision of one trial from its third clock edge on, with what it was given.

    A word is a settling word when its codes or common mode differ from those of the
    edge before, because the trim bias takes up to a word to follow.
    """
    edges = crossings(t, _vector(vectors, f"v({clock})"), supply / 2, "rise")
    if edges.size < 3:
        raise SlicerError(f"trial {trial} has fewer than three clock edges")
    edges = edges[edges + READ <= t[-1]]
    pad = _vector(vectors, f"v(pad_s{trial})")
    ref = _vector(vectors, f"v(ref_s{trial})")
    coded = f"v(cn{trial})" in vectors
    if coded != (f"v(cp{trial})" in vectors):
        raise SlicerError(f"trial {trial} has one trim code in the run's data")
    codes_n = np.rint(value_at(t, vectors[f"v(cn{trial})"], edges - BEFORE)).astype(int) if coded else np.full(edges.size, -1)
    codes_p = np.rint(value_at(t, vectors[f"v(cp{trial})"], edges - BEFORE)).astype(int) if coded else np.full(edges.size, -1)
    modes = mode_clusters(value_at(t, ref, edges - BEFORE))
    q = value_at(t, _vector(vectors, f"v(q{trial})"), edges + READ)
    qb = value_at(t, _vector(vectors, f"v(qb{trial})"), edges + READ)
    words = []
    for i in range(1, edges.size):
        step, middle, rising = step_crossing(t, pad, edges[i])
        if np.isnan(step):
            middle = value_at(t, pad, [edges[i] - BEFORE])[0]
        level = float(middle - value_at(t, ref, [edges[i] - BEFORE])[0])
        settle = (codes_n[i], codes_p[i], modes[i]) != (codes_n[i - 1], codes_p[i - 1], modes[i - 1])
        if i >= 2:
            words.append(Word(trial, float(edges[i]), int(codes_n[i]), int(codes_p[i]), float(modes[i]), level,
                              step, rising, int(q[i] > qb[i]), settle))
    return words


def bracket_threshold(levels, decisions):
    """Threshold between the highest level decided low and the lowest decided high, and the bracket's width.

    A level decided high below one decided low by more than LEVEL_SLACK means the
    decisions do not follow the input, and the search fails.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if not (np.any(decisions == 0) and np.any(decisions == 1)):
        raise SlicerError("the search decided one way only, so its threshold lies outside what it tried")
    low = float(np.max(levels[decisions == 0]))
    high = float(np.min(levels[decisions == 1]))
    if low > high + LEVEL_SLACK:
        raise SlicerError(f"decided high at {high * 1e3:.3f} mV and low at {low * 1e3:.3f} mV")
    return (low + high) / 2, abs(high - low)


def step_instant(steps, decisions, rising):
    """Sampling instant from decisions on steps that cross at the given times after the edge.

    A rising step before the instant is seen high, one after it low, and a falling step
    the other way round. The instant lies between the latest step seen as its new level
    and the earliest seen as its old one.
    """
    steps = np.asarray(steps, dtype=float)
    taken = np.asarray(decisions) == (1 if rising else 0)
    if not (np.any(taken) and np.any(~taken)):
        raise SlicerError("every step was seen alike, so the instant lies outside the steps tried")
    early = float(np.max(steps[taken]))
    late = float(np.min(steps[~taken]))
    if early > late:
        raise SlicerError(f"a step at {early * 1e12:.2f} ps was taken and one at {late * 1e12:.2f} ps was not")
    return (early + late) / 2, late - early


def group_thresholds(words):
    """{(code_n, code_p, mode): threshold} from the level words of one or more trials, with each bracket's width."""
    groups = {}
    for word in words:
        if not word.settle and np.isnan(word.step):
            groups.setdefault((word.code_n, word.code_p, word.mode), []).append(word)
    found = {}
    for key, members in groups.items():
        try:
            found[key] = bracket_threshold([word.level for word in members], [word.decision for word in members])
        except SlicerError as error:
            raise SlicerError(f"codes {key[0]}/{key[1]} at {key[2]:g} V: {error}") from None
    return found


def group_instants(words):
    """{(mode, rising): instant} from the step words of one trial, with each bracket's width."""
    groups = {}
    for word in words:
        if not word.settle and not np.isnan(word.step):
            groups.setdefault((word.mode, word.rising), []).append(word)
    found = {}
    for (mode, rising), members in groups.items():
        try:
            found[(mode, rising)] = step_instant([word.step for word in members], [word.decision for word in members], rising)
        except SlicerError as error:
            raise SlicerError(f"{'rising' if rising else 'falling'} steps at {mode:g} V: {error}") from None
    return found


def near(mode, modes, slack=MODE_GAP):
    return [m for m in modes if abs(m - mode) <= slack]


# TRIM ARITHMETIC

def trim_codes(binary_bits=BINARY_BITS):
    """Codes a trim is measured at: zero, each binary bit, each thermometer unit, the code below
    each unit, 63, and 31 and 33 around mid code."""
    units = 1 << (6 - binary_bits)
    codes = {0, 31, 33, 63}
    codes |= {1 << bit for bit in range(binary_bits)}
    codes |= {unit << binary_bits for unit in range(1, units)}
    codes |= {(unit << binary_bits) - 1 for unit in range(1, units + 1)}
    return sorted(codes)


def trim_table(thresholds, binary_bits=BINARY_BITS):
    """Threshold at all 64 codes from the measured ones, and the sign that makes the trim rise.

    A code's threshold is its thermometer level, measured at the code with no binary bit
    set, plus the binary bits' weights, each measured from code 0.
    """
    missing = [code for code in trim_codes(binary_bits) if code not in thresholds]
    if missing:
        raise SlicerError(f"no threshold at codes {missing}")
    sign = np.sign(thresholds[63] - thresholds[0])
    if sign == 0:
        raise SlicerError("the thresholds at codes 0 and 63 are equal")
    weights = [thresholds[1 << bit] - thresholds[0] for bit in range(binary_bits)]
    table = np.empty(64)
    for code in range(64):
        base = (code >> binary_bits) << binary_bits
        table[code] = thresholds[base] + sum(weights[bit] for bit in range(binary_bits) if code >> bit & 1)
    return table, sign


def trim_figures(thresholds, binary_bits=BINARY_BITS):
    """Reach each way, largest and smallest step and additivity residue of one trim, in mV.

    thresholds maps the codes of trim_codes to thresholds in volts. The steps are those of
    trim_table over all 63 transitions, together with the steps measured directly between
    neighbouring codes (each carry into a thermometer unit, 31 to 32 and 32 to 33). The
    residue is the largest difference between a measured threshold and trim_table.
    """
    table, sign = trim_table(thresholds, binary_bits)
    steps = list(sign * np.diff(table))
    steps += [sign * (thresholds[code + 1] - thresholds[code]) for code in thresholds if code + 1 in thresholds]
    residue = max(abs(thresholds[code] - table[code]) for code in thresholds)
    return {
        "reach": [abs(thresholds[0] - thresholds[32]) * 1e3, abs(thresholds[63] - thresholds[32]) * 1e3],
        "step_max": max(steps) * 1e3,
        "step_min": min(steps) * 1e3,
        "residue": residue * 1e3,
    }


def trim_thresholds(found, pair, mode):
    """{code: threshold} of one pair's trim, the other trim at mid code, from group_thresholds."""
    table = {}
    for (code_n, code_p, level), (threshold, _) in found.items():
        if abs(level - mode) > MODE_GAP:
            continue
        code, other = (code_n, code_p) if pair == "n" else (code_p, code_n)
        if other == 32:
            if code in table:
                raise SlicerError(f"{pair} trim: code {code} measured twice")
            table[code] = threshold
    return table


# DECISIONS

def decision_time(t, q, edge, supply):
    """Clock edge to q's mid-rail crossing, either way, within the resolve time."""
    times = np.concatenate([crossings(t, q, supply / 2, way) for way in ("rise", "fall")])
    times = times[(times > edge) & (times < edge + RESOLVE)]
    if times.size == 0:
        raise SlicerError(f"q did not change within {RESOLVE * 1e9:g} ns of the edge at {edge:g} s")
    return float(np.min(times) - edge)


def fixed_words(words, level=DECISION_LEVEL, slack=0.05e-3):
    """Words at +level or -level without a step and not settling."""
    return [word for word in words if not word.settle and np.isnan(word.step) and abs(abs(word.level) - level) < slack]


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
    bits = np.array([int(value_at(t, q, [edge + RESOLVE])[0] > supply / 2) for edge in edges])
    if bits[0] != 0 or bits[-1] != 1 or np.any(np.diff(bits) < 0):
        raise SlicerError(f"the staircase decisions {''.join(map(str, bits))} do not run low then high")
    first = int(np.argmax(bits))
    return float((levels[first - 1] + levels[first]) / 2)


# NOISE

NOISE_MODES = (0.25, 0.6, 0.95)


def noise_rms(frequency, density, window):
    """rms input noise of one decision: the input-referred density integrated over the
    power response of an integration over window, sinc(f window) squared."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0) or window <= 0:
        raise SlicerError("the noise spectrum or its window is not usable")
    power = density ** 2 * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def noise_figures(folder):
    """rms input noise at each level of NOISE_MODES, from the slicer_cap deck's spectra."""
    figures, errors = [], []
    for index, mode in enumerate(NOISE_MODES):
        path = Path(folder) / f"noise{index}.txt"
        try:
            frequency, vectors = read_wrdata(path, single_scale=True)
            window = _vector(vectors, "span")
            if np.ptp(window) > 0:
                raise SlicerError("the window is not one number")
            rms = noise_rms(frequency, _vector(vectors, "inoise_spectrum"), float(window[0]))
        except (SlicerError, ValueError) as error:
            errors.append(f"noise at {mode:g} V: {error}")
            continue
        figures.append(("noise_window_ps", float(window[0]) * 1e12))
        figures.append(("noise_rms_v", rms))
    return figures, errors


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
    clocks = [y for name, y in vectors.items() if re.fullmatch(r"v\(ck?\d+\)", name)]
    if not clocks:
        raise SlicerError("no clock in the run's data")
    return float(max(np.max(y) for y in clocks))


def read_trials(path, trials):
    """Every trial's words from a search run, and the errors of trials that could not be read."""
    t, vectors = read_wrdata(path, single_scale=True)
    supply = _supply(vectors)
    words, errors = {}, []
    for trial, clock in trials.items():
        try:
            words[trial] = trial_words(t, vectors, trial, clock, supply)
        except SlicerError as error:
            errors.append(f"trial {trial}: {error}")
    return t, vectors, supply, words, errors


def slicer_figures(path):
    """The aperture from the slicer deck, and the errors of what it could not measure."""
    _, _, _, words, errors = read_trials(path, SLICER_TRIALS)
    if errors:
        return [], errors
    try:
        return [("aperture_ps", aperture(words) * 1e12)], []
    except SlicerError as error:
        return [], [f"aperture: {error}"]


def aperture(words):
    """Largest difference between a data slicer's sampling instant at APERTURE_MODES and the edge slicer's,
    step for step of the same direction."""
    instants = {}
    for trial, trial_list in words.items():
        for (mode, rising), (instant, width) in group_instants(trial_list).items():
            if width > TIME_BRACKET:
                raise SlicerError(f"trial {trial}: the bracket at {mode:g} V is {width * 1e12:.2f} ps wide")
            instants[(trial, mode, rising)] = instant
        own = group_thresholds(trial_list)
        for word in trial_list:
            if np.isnan(word.step) or word.settle:
                continue
            threshold = own.get((word.code_n, word.code_p, word.mode))
            if threshold is None:
                raise SlicerError(f"trial {trial} has no threshold at {word.mode:g} V to centre its steps on")
            if abs(word.level - threshold[0]) > CENTRE_SLACK:
                raise SlicerError(f"trial {trial}: a step at {word.mode:g} V is centred {1e3 * (word.level - threshold[0]):.2f} mV off the threshold")
    edge = {rising: instant for (trial, mode, rising), instant in instants.items() if trial in EDGE_TRIALS}
    if sorted(edge) != [False, True]:
        raise SlicerError("the edge slicer has no instant for a rising and a falling step")
    worst = None
    for mode in APERTURE_MODES:
        for rising in (True, False):
            data = [instant for (trial, level, way), instant in instants.items()
                    if trial not in EDGE_TRIALS and way == rising and abs(level - mode) <= MODE_GAP]
            if len(data) != 1:
                raise SlicerError(f"{len(data)} data slicer instants for {'rising' if rising else 'falling'} steps at {mode:g} V")
            shift = abs(data[0] - edge[rising])
            worst = shift if worst is None else max(worst, shift)
    return worst


def mid_figures(path):
    """Untrimmed offsets at mid code, decision time and imbalance errors from the slicer_mid deck."""
    t, vectors, supply, words, errors = read_trials(path, MID_TRIALS)
    figures = []

    # UNTRIMMED OFFSETS
    for trial, mode in ((0, TRIM_MODES["n"]), (1, TRIM_MODES["p"])):
        if trial not in words:
            continue
        try:
            # the trial's 10 mV decisions at other levels form no bracket of their own
            found = group_thresholds([word for word in words[trial] if abs(word.mode - mode) <= MODE_GAP])
            match = [value for (code_n, code_p, level), value in found.items()
                     if (code_n, code_p) == (32, 32) and abs(level - mode) <= MODE_GAP]
            if len(match) != 1:
                raise SlicerError(f"no threshold at mid code and {mode:g} V")
            threshold, width = match[0]
            if width > OFFSET_BRACKET:
                raise SlicerError(f"bracket {width * 1e3:.3f} mV wide at {mode:g} V")
            figures.append(("offset_sys_mv", abs(threshold) * 1e3))
        except SlicerError as error:
            errors.append(f"trial {trial}: {error}")

    # DECISION TIME
    # q moves only where the decision differs from the word before.
    times, modes = [], set()
    for trial in sorted(set(words) - set(IMBALANCE_TRIALS)):
        q = _vector(vectors, f"v(q{trial})")
        fixed = {id(word) for word in fixed_words(words[trial])}
        for before, word in zip(words[trial], words[trial][1:]):
            if id(word) not in fixed or word.decision == before.decision:
                continue
            try:
                times.append(decision_time(t, q, word.edge, supply))
                modes.add((word.mode, word.level > 0))
            except SlicerError as error:
                errors.append(f"trial {trial}: {error}")
    wanted = {(mode, sign) for mode in DECISION_MODES for sign in (True, False)}
    missing = [f"{mode:g} V {'+' if sign else '-'}" for mode, sign in sorted(wanted)
               if not any(abs(level - mode) <= MODE_GAP and way == sign for level, way in modes)]
    if missing:
        errors.append(f"decision time: no 10 mV decision at {', '.join(missing)}")
    elif times:
        figures.append(("decision_ps", max(times) * 1e12))

    # IMBALANCE
    wrong, seen = 0, set()
    for trial in IMBALANCE_TRIALS:
        if trial not in words:
            continue
        for word in fixed_words(words[trial]):
            wrong += int(word.decision != int(word.level > 0))
            seen.add((trial, round(word.mode, 2), word.level > 0))
    wanted = {(trial, mode, sign) for trial in IMBALANCE_TRIALS for mode in DECISION_MODES for sign in (True, False)}
    if not wanted <= seen:
        errors.append(f"imbalance: no decision for {sorted(wanted - seen)}")
    else:
        figures.append(("imbalance_errors", wrong))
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
    parser.add_argument("deck", choices=("slicer", "mid", "cap", "kick", "sys"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.deck == "slicer":
            figures, errors = slicer_figures(folder / "slicer.txt")
        elif args.deck == "mid":
            figures, errors = mid_figures(folder / "slicer_mid.txt")
        elif args.deck == "cap":
            figures, errors = noise_figures(folder)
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
