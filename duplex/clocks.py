import argparse
import sys

import numpy as np

from duplex.measure import crossings
from duplex.waves import read_wrdata, value_at

UI = 800e-12
QUARTER = 4 * UI          # ck0 period
WORD = 16 * UI            # wck period
TARGET = UI / 2
CODES = 64
SETTLE = 1e-9             # SR latch output read this long after the edge clock
STEP_SETTLE = 6e-9        # bank switches settled this long after a code step
LAUNCH = "fall"           # pad crossing that launches a ck0 rise


class ClockError(ValueError):
    pass


def _times(name, times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ClockError(f"{name} must be finite and increasing")
    return times


def _table(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ClockError(f"{name} must be a non-empty 1-D array of finite values")
    if length is not None and values.size != length:
        raise ClockError(f"{name} has {values.size} entries, expected {length}")
    return values


# CODE TABLES

def nearest_code(delays):
    """Code whose delay is nearest a far-eye centre, UI/2 + n UI with n >= 0; of two equally
    near, the lower code."""
    delays = _table("delays", delays)
    centres = TARGET + UI * np.maximum(np.round((delays - TARGET) / UI), 0)
    distance = np.round(np.abs(delays - centres) / 1e-15)    # whole femtoseconds, so ties are exact
    return int(np.argmin(distance))


def within_ui(delay):
    """A delay less whole UIs, since a whole UI later samples the next bit alike."""
    return delay - UI * np.floor(delay / UI)


def steps(delays):
    delays = _table("delays", delays)
    if delays.size < 2:
        raise ClockError("a step needs two codes")
    return np.diff(delays)


def copy_match(main, copy):
    """Largest |copy - main| over the codes."""
    main = _table("main", main)
    copy = _table("copy", copy, main.size)
    return float(np.max(np.abs(copy - main)))


def vote_boundary(votes, delays):
    """Low-to-high changes of the votes, and the main delay less whole UIs at the first one.

    The edge clock samples the clock pad main + copy after the falling crossing that
    launched ck0, so a low vote is early and a high one late at every code. A low-to-high
    change lies where D_clk is UI/2 + n UI, a far-eye centre, and a high-to-low one where
    it is n UI, the far data's crossing. The delay returned is the mean of the two codes
    around the first low-to-high change, or None where there is none.
    """
    votes = _votes(votes)
    delays = _table("delays", delays, votes.size)
    rises = np.flatnonzero((votes[:-1] == 0) & (votes[1:] == 1)) + 1
    if rises.size == 0:
        return 0, None
    first = rises[0]
    return int(rises.size), float(within_ui((delays[first - 1] + delays[first]) / 2))


def vote_mismatches(votes, main, copy, guard=20e-12):
    """Codes whose vote disagrees with the pad level that the delay tables give.

    The pad is low while main + copy lies between an even and the next odd number of
    UIs and high between an odd and the next even number. Codes whose sum is within
    guard of a whole number of UIs are left out, because there the slicer's aperture
    and offset decide.
    """
    votes = _votes(votes)
    main = _table("main", main, votes.size)
    copy = _table("copy", copy, votes.size)
    reach = main + copy
    level = np.floor(reach / UI).astype(int) % 2
    judged = np.abs(reach - UI * np.round(reach / UI)) >= guard
    return int(np.count_nonzero((votes != level) & judged))


def _votes(votes):
    votes = np.asarray(votes)
    if votes.ndim != 1 or votes.size == 0 or not np.all((votes == 0) | (votes == 1)):
        raise ClockError("votes must be a non-empty 1-D array of 0 and 1")
    return votes.astype(int)


def path_figures(main, copy, votes):
    """Rows of the clock path that read the tables of every code, delays in seconds."""
    main = _table("main", main, CODES)
    copy = _table("copy", copy, CODES)
    votes = _votes(votes)
    if votes.size != CODES:
        raise ClockError(f"votes has {votes.size} entries, expected {CODES}")
    step = steps(main)
    count, boundary = vote_boundary(votes, main)
    figures = {
        "range_ps": (main[-1] - main[0]) * 1e12,
        "step_max_ps": np.max(step) * 1e12,
        "step_min_ps": np.min(step) * 1e12,
        "copy_match_ps": copy_match(main, copy) * 1e12,
        "vote_boundaries": count,
        "vote_mismatches": vote_mismatches(votes, main, copy),
    }
    if boundary is not None:
        figures["vote_boundary_ps"] = boundary * 1e12
    return figures


def period_error(edges, period):
    """Largest |interval - period| between successive edges."""
    edges = _times("edges", edges)
    if edges.size < 2:
        raise ClockError("a period needs two edges")
    return float(np.max(np.abs(np.diff(edges) - period)))


def transitions(time, wave, low, high):
    """10-90 % style transition times: each crossing of one level paired with the next crossing of the other."""
    if not low < high:
        raise ClockError("low must be below high")
    found = []
    for first, second, edge in ((low, high, "rise"), (high, low, "fall")):
        starts = crossings(time, wave, first, edge)
        ends = crossings(time, wave, second, edge)
        for start in starts:
            later = ends[ends > start]
            if later.size:
                found.append(later[0] - start)
    if not found:
        raise ClockError("no complete transition")
    return np.array(found)


# WAVEFORM HELPERS

def _one(name, values):
    if values.size != 1:
        raise ClockError(f"{name}: found {values.size} candidates, expected one")
    return float(values[0])


def _between(times, low, high):
    return times[(times > low) & (times <= high)]


def _level(value, half, name):
    if value > 1.6 * half:
        return 1
    if value < 0.4 * half:
        return 0
    raise ClockError(f"{name} is unresolved at {value:.3f} V")


# CODE SWEEP

def sweep(time, vectors, hold, window, first=0, count=CODES):
    """Figures of the code sweep: one code a window from hold on, codes first to first + count - 1.

    Each code is read on the last ck0 rise of its window that comes at least 2 UI
    before the code changes again and at least half a window after it changed. A
    run from code 0 tracks the delay from code to code, since code 0 is less than
    a UI long at every corner. A run that starts further up takes its first delay
    from the last pad crossing of the launching polarity, which is unique within
    2 UI. The duty-cycle and phase errors are taken at the code nearest a far-eye
    centre (code_for_400), and dclk_ps is D_clk there less whole UIs. Only a run over
    all 64 codes gives the rows that read every code; a part gives its tables, the
    figures at its own code nearest an eye centre, the copy's largest difference over
    its codes (copy_window_ps), and from code 0 the fixed delay and the first vote.
    """
    need = ["v(pad)", "v(ck0)", "v(ck1)", "v(ck2)", "v(ck3)", "v(wck)", "v(xpath.ck)",
            "v(xpath.ck_edge)", "v(edge_q)", "v(xpath.edge_ref)", "v(vdd)"]
    missing = [name for name in need if name not in vectors]
    if missing:
        raise ClockError(f"missing vectors {', '.join(missing)}")
    if not (hold > 0 and window >= 2 * QUARTER):
        raise ClockError("hold must be positive and a window at least two ck0 periods")
    if not (0 <= first and 1 <= count and first + count <= CODES):
        raise ClockError(f"codes {first} to {first + count - 1} are not within 0 to {CODES - 1}")
    if time[-1] < hold + count * window - 1e-12:
        raise ClockError(f"the run ends at {time[-1]:g} s, before the last code's window")
    whole = first == 0 and count == CODES

    supply = vectors["v(vdd)"]
    half = float(np.median(supply)) / 2
    launching = crossings(time, vectors["v(pad)"], half, LAUNCH)
    pad = np.sort(np.concatenate([crossings(time, vectors["v(pad)"], half, "rise"),
                                  crossings(time, vectors["v(pad)"], half, "fall")]))
    rises = {k: crossings(time, vectors[f"v(ck{k})"], half, "rise") for k in range(4)}
    edge_clock = crossings(time, vectors["v(xpath.ck_edge)"], half, "rise")

    codes = np.arange(first, first + count)
    main = np.zeros(count)
    copy = np.zeros(count)
    votes = np.zeros(count, dtype=int)
    reads = np.zeros(count)
    samples = np.zeros(count)
    previous = None
    for index, code in enumerate(codes):
        start = hold + index * window
        stop = start + window
        ck0 = _between(rises[0], start + window / 2, stop - 2 * UI)
        if ck0.size == 0:
            raise ClockError(f"code {code}: no ck0 rise in its window")
        edge = ck0[-1]
        reads[index] = edge

        # main path, from the pad crossing that launched this edge
        if previous is not None:
            source = _between(pad, edge - previous - UI / 2, edge - previous + UI / 2)
        elif first == 0:
            source = _between(pad, edge - UI, edge)[-1:]
            if not np.all(np.isin(source, launching)):
                raise ClockError(f"code 0: ck0 was not launched by a pad {LAUNCH}, so a part of the sweep would misread")
        else:
            source = _between(launching, edge - 2 * UI, edge)[-1:]
        main[index] = edge - _one(f"code {code}: pad crossing", source)
        previous = main[index]

        # copy, from this ck0 rise to the edge clock it launched
        launched = _between(edge_clock, edge, edge + QUARTER)
        if launched.size == 0:
            raise ClockError(f"code {code}: no edge clock after ck0")
        copy[index] = launched[0] - edge
        samples[index] = launched[0]
        votes[index] = _level(value_at(time, vectors["v(edge_q)"], [launched[0] + SETTLE])[0], half,
                              f"code {code}: edge_q")

    # four phases and D_clk at a code
    def phase_delays(index):
        edge = reads[index]
        found = []
        for k in range(4):
            if k == 0:
                own = edge
            else:
                own = _one(f"code {codes[index]}: ck{k} rise",
                           _between(rises[k], edge + (k - 0.5) * UI, edge + (k + 0.5) * UI))
            source = _between(pad, own - main[index] - UI / 2, own - main[index] + UI / 2)
            found.append((own, own - _one(f"code {codes[index]}: pad crossing for ck{k}", source)))
        return found

    chosen = nearest_code(main)
    at_target = phase_delays(chosen)
    dclk = within_ui(np.mean([delay for _, delay in at_target]))
    offsets = np.array([own for own, _ in at_target]) - at_target[0][0]
    phase_err = np.max(np.abs(offsets - np.arange(4) * UI))

    # duty cycle at the divider input, same code
    start = hold + chosen * window
    ck = vectors["v(xpath.ck)"]
    rise = _between(crossings(time, ck, half, "rise"), start + window / 2, start + window - 2 * UI)
    if rise.size == 0:
        raise ClockError("no rise of the divider input at the chosen code")
    fall = _between(crossings(time, ck, half, "fall"), rise[-1], rise[-1] + 2 * UI)
    if fall.size == 0:
        raise ClockError("no fall of the divider input at the chosen code")
    dcd = abs(fall[0] - rise[-1] - UI) / (2 * UI) * 100

    # edge_ref against VDD/2 once the divider has settled
    settled = time >= hold
    ref_error = np.max(np.abs(vectors["v(xpath.edge_ref)"][settled] - supply[settled] / 2))

    figures = {}
    if first == 0:
        # the vote at code 0 must be the pad level before the next edge
        pad_level = value_at(time, vectors["v(pad)"], [samples[0]])[0] > half
        figures["fixed_delay_ps"] = np.mean([delay for _, delay in phase_delays(0)]) * 1e12
        figures["vote_early_ok"] = int(votes[0] == int(pad_level))
    figures.update({
        "code_for_400": int(codes[chosen]),
        "dclk_ps": dclk * 1e12,
        "dcd_pct": dcd,
        "phase_err_ps": phase_err * 1e12,
        "edge_ref_error_mv": ref_error * 1e3,
    })
    if whole:
        figures.update(path_figures(main, copy, votes))
    else:
        figures["copy_window_ps"] = copy_match(main, copy) * 1e12
    for index, code in enumerate(codes):
        figures[f"main_c{code:02d}_ps"] = main[index] * 1e12
    for index, code in enumerate(codes):
        figures[f"copy_c{code:02d}_ps"] = copy[index] * 1e12
    for index, code in enumerate(codes):
        figures[f"vote_c{code:02d}"] = votes[index]
    return figures


# CODE STEPS

def code_steps(time, vectors, start, steps, clock="v(ck0)", word="v(wck)", gates=()):
    """Figures of a run whose code steps at the given times, clocks checked from start on.

    The period errors include the clock's excursion while the bank switches ramp. A
    slip is a ck0 edge that, once a step has settled, sits UI/2 or more off the grid
    of the edges before the first step; a runt that steps the divider moves it a
    whole UI, and an excursion dies out within the settling time.
    """
    for name in (clock, word, "v(vdd)", *gates):
        if name not in vectors:
            raise ClockError(f"missing vector {name}")
    steps = _times("steps", steps)
    if steps[0] <= start + QUARTER:
        raise ClockError("the first step must leave a ck0 period after the start")
    half = float(np.median(vectors["v(vdd)"])) / 2
    ck0 = crossings(time, vectors[clock], half, "rise")
    words = crossings(time, vectors[word], half, "rise")
    ck0 = ck0[ck0 > start]
    words = words[words > start]
    span = time[-1] - start
    if ck0.size < span / QUARTER - 1 or words.size < span / WORD - 1:
        raise ClockError("too few clock edges after the start")

    # the last step's window is as long as the others, since the bench's code keeps toggling
    reference = ck0[ck0 < steps[0]][-1]
    spacing = steps[-1] - steps[-2] if steps.size > 1 else time[-1] - steps[-1]
    ends = np.append(steps[1:], min(steps[-1] + spacing, time[-1]))
    settled = np.concatenate([ck0[(ck0 > step + STEP_SETTLE) & (ck0 < end)] for step, end in zip(steps, ends)])
    if settled.size < steps.size:
        raise ClockError("a step leaves no settled ck0 edge")
    offset = (settled - reference + QUARTER / 2) % QUARTER - QUARTER / 2

    found = {
        "step_ck0_error_ps": period_error(ck0, QUARTER) * 1e12,
        "step_wck_error_ps": period_error(words, WORD) * 1e12,
        "step_offset_ps": float(np.max(np.abs(offset))) * 1e12,
        "step_slip": int(np.max(np.abs(offset)) >= UI / 2),
    }
    if gates:
        slews = [transitions(time, vectors[gate], 0.2 * half, 1.8 * half).min() for gate in gates]
        found["switch_slew_ps"] = min(slews) * 1e12
    return found


# COMMAND LINE

def seconds(text):
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # ngspice only passes stdout on, and a bad command line must not read as a quiet pass
        print(f"error: clock measurement not run: {message}")
        sys.exit(1)


def step_times(text):
    try:
        first, spacing, count = text.split(":")
        return seconds(first) + seconds(spacing) * np.arange(int(count))
    except ValueError:
        raise ClockError(f"steps must read FIRST:SPACING:COUNT, not {text!r}") from None


def main(argv=None):
    parser = Parser(description="clock-path measurements on an ngspice wrdata file")
    parser.add_argument("mode", choices=["sweep", "step"])
    parser.add_argument("file")
    parser.add_argument("--hold", type=seconds, default=12e-9)
    parser.add_argument("--window", type=seconds, default=9.6e-9)
    parser.add_argument("--first", type=int, default=0, help="first code of the sweep")
    parser.add_argument("--count", type=int, default=CODES, help="codes in the sweep")
    parser.add_argument("--start", type=seconds, default=12e-9)
    parser.add_argument("--steps", default="", help="first step, spacing and count, as 12n:9.8n:16")
    parser.add_argument("--clock", default="ck0", help="node of the quarter clock")
    parser.add_argument("--word", default="wck", help="node of the word clock")
    parser.add_argument("--gate", action="append", default=[], help="a bank-switch gate node")
    parser.add_argument("--tag", default="", help="prefix of the figure names")
    args = parser.parse_args(argv)
    try:
        time, vectors = read_wrdata(args.file, single_scale=True)
        if args.mode == "sweep":
            found = sweep(time, vectors, args.hold, args.window, args.first, args.count)
        else:
            gates = [f"v({gate})" for gate in args.gate]
            found = code_steps(time, vectors, args.start, step_times(args.steps),
                               f"v({args.clock})", f"v({args.word})", gates)
    except ValueError as error:
        print(f"error: clock measurement failed: {error}")
        return 1
    prefix = f"{args.tag}_" if args.tag else ""
    for name, value in found.items():
        print(f"{prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
