import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from duplex import measure, spice
from duplex.waves import read_wrdata

UI = 800e-12
WORD = 4 * UI
LEAF_CELLS = ["ser4", "predrv", "sst_slice", "ref_net", "slicer", "des4", "clk_rx", "dly_line", "clk_div"]

# PULSE RESPONSES
DT = 5e-12                 # s, sample spacing of every response
RESPONSE_UI = 8            # responses die away to under 0.1 mV within 6 UI
CLOCK_EDGE = 50e-12        # local clock and data edges at the bench ports
PULSE_SOURCES = ("own", "far", "next1", "next2", "fext1", "fext2")
NODE_OF = {"far": "far_s", "next1": "n1_s", "next2": "n2_s", "fext1": "fn1_s", "fext2": "fn2_s"}


class BlockError(RuntimeError):
    pass


@dataclass
class Codes:
    zqp: int = 16
    zqn: int = 16
    zqt: int = 16
    delay: int = 0
    trim_n: list = field(default_factory=lambda: [32] * 4)
    trim_p: list = field(default_factory=lambda: [32] * 4)


@dataclass
class Setup:
    folder: Path
    header: str
    cells: str
    vdd: float
    corner: str
    signoff: bool
    temp: float = 25.0


# RUN FOLDER

def setup_from_environment(corner=None, folder=None):
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        missing = [cell for cell in LEAF_CELLS if f".subckt {cell} " not in cells.lower()]
        if missing:
            raise BlockError(f"the sign-off netlist lacks {', '.join(missing)}")
        return Setup(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                     cells, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], True,
                     float(os.environ.get("SIGNOFF_TEMP", "nan")))

    corner = corner or "tt"
    parts = []
    for cell in LEAF_CELLS:
        path = spice.ROOT / f"build/netlist/{cell}.spice"
        if not path.exists():
            raise BlockError(f"missing netlist {path}: run make netlist")
        parts.append(uncomment_top(path.read_text()))
    table = spice.CORNERS[corner]
    return Setup(Path(folder or f"build/blocks/{corner}"), spice.corner_header(corner), "\n".join(parts),
                 table["vdd"], corner, False, table["temp"])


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


def code_sources(codes, vdd):
    """Static code inputs through 1 kohm, as the core's flops would hold them."""
    lines = []

    def bus(prefix, value, width):
        for bit in range(width - 1, -1, -1):
            level = vdd if (value >> bit) & 1 else 0.0
            lines.append(f"v{prefix}{bit} {prefix}{bit}_s 0 dc {level}\nr{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 1k")

    bus("zqp", codes.zqp, 5)
    bus("zqn", codes.zqn, 5)
    bus("zqt", codes.zqt, 5)
    for slicer in range(4):
        bus(f"tn{slicer}", codes.trim_n[slicer], 6)
        bus(f"tp{slicer}", codes.trim_p[slicer], 6)
    return "\n".join(lines) + "\n"


def workers():
    return max(1, min(4, os.cpu_count() or 1, int(os.environ.get("BLOCKS_WORKERS", "4"))))


def run_in(setup, sub, bench, inputs, fill=None, log=None):
    """Write a deck of benches/ with its inputs into its own folder and run it there."""
    folder = spice.prepare_folder(setup.folder / sub)
    for name, content in inputs.items():
        (folder / name).write_text(content)
    deck = (spice.ROOT / "benches" / bench).read_text()
    for key, value in (fill or {}).items():
        deck = deck.replace("{" + key + "}", value)
    (folder / bench).write_text(spice.expand_root(deck))
    return folder, spice.run(folder, bench, log)


def lane_inputs(setup):
    return {"header.spice": setup.header, "cells.spice": setup.cells,
            "levels.spice": spice.levels_text(),
            "channel.spice": (spice.ROOT / "spice/channel.spice").read_text()}


# PULSE STIMULUS

def pwl_text(points):
    return " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in points)


def pulse_points(low, high, start, width, edge):
    """A pulse whose 50 % points are start and start + width, with linear edges."""
    return [(start - edge / 2, low), (start + edge / 2, high),
            (start + width - edge / 2, high), (start + width + edge / 2, low)]


def local_clock(vdd, stop):
    """625 MHz from 100 ps, low for good after stop."""
    points, t = [(0.0, 0.0)], 100e-12
    while t + UI < stop:
        points += [(t, 0.0), (t + CLOCK_EDGE, vdd), (t + UI, vdd), (t + UI + CLOCK_EDGE, 0.0)]
        t += 2 * UI
    return points


@dataclass
class PulsePlan:
    data_start: float = 1.35e-9        # half a UI from every local clock edge
    first_launch: float = 0.5e-9
    spacing: float = (RESPONSE_UI + 1) * UI

    @property
    def clock_stop(self):
        # the bit leaves at the latest one word after its retime, and its window closes a UI later
        return self.data_start + 2 * WORD + 3 * UI

    @property
    def own_stop(self):
        return self.data_start + 2 * WORD + (RESPONSE_UI + 1) * UI

    def launch(self, index):
        return self.first_launch + index * self.spacing

    def stop(self, count):
        return self.launch(count - 1) + (RESPONSE_UI + 0.5) * UI


def own_stimulus(pulsed, plan, codes, vdd):
    """The own bit in d1 for exactly one word, far end and neighbours quiet at mid-rail."""
    text = [code_sources(codes, vdd), "vquiet quiet 0 0\n",
            f"vloc loc_s 0 pwl({pwl_text(local_clock(vdd, plan.clock_stop))})\n"]
    for node in NODE_OF.values():
        text.append(f"v{node} {node} 0 dc {vdd / 2}\n")
    for k in range(4):
        points = [(0.0, 0.0)]
        if pulsed and k == 1:
            points += pulse_points(0.0, vdd, plan.data_start, WORD, CLOCK_EDGE)
        text.append(f"vd{k} d{k}_s 0 pwl({pwl_text(points)})\nrd{k} d{k}_s d{k} 100\n")
    return "".join(text)


def sequence_stimulus(names, plan, codes, vdd, edge):
    """Each named source pulses in turn from its steady low, the own driver held low."""
    text = [code_sources(codes, vdd), "vquiet quiet 0 0\n", "vloc loc_s 0 dc 0\n"]
    for name, node in NODE_OF.items():
        if name in names:
            points = [(0.0, 0.0)] + pulse_points(0.0, vdd, plan.launch(names.index(name)), UI, edge)
            text.append(f"v{node} {node} 0 pwl({pwl_text(points)})\n")
        else:
            text.append(f"v{node} {node} 0 dc 0\n")
    for k in range(4):
        text.append(f"vd{k} d{k}_s 0 dc 0\nrd{k} d{k}_s d{k} 100\n")
    return "".join(text)


def run_pulse_deck(setup, name, stimulus, stop):
    inputs = lane_inputs(setup)
    inputs["stimulus.inc"] = stimulus
    folder, _ = run_in(setup, name, "pulse.sp", inputs,
                       {"tstep": "5p", "tstop": f"{stop * 1e9:.4f}n", "tmax": "20p"})
    return read_wrdata(folder / "pulse.txt", single_scale=True)


def run_own(setup, pulsed, plan, codes):
    name = "pulse_own" if pulsed else "pulse_own_steady"
    return run_pulse_deck(setup, name, own_stimulus(pulsed, plan, codes, setup.vdd), plan.own_stop)


def run_sequence(setup, names, plan, codes, edge):
    name = "pulse_" + "_".join(names)
    return run_pulse_deck(setup, name, sequence_stimulus(names, plan, codes, setup.vdd, edge),
                          plan.stop(len(names)))


# PULSE ANALYSIS

def difference(pulse_run, steady_run, start, length, dt=DT):
    """Pad minus ref of a pulse run less that of its steady run, on a grid from start."""
    grid = start + dt * np.arange(int(round(length / dt)))
    values = []
    for t, v in (pulse_run, steady_run):
        if grid[0] < t[0] or grid[-1] > t[-1]:
            raise BlockError(f"a run covers {t[0]:.3g} to {t[-1]:.3g} s, not the response "
                             f"from {grid[0]:.3g} to {grid[-1]:.3g} s")
        values.append(np.interp(grid, t, v["v(pad)"] - v["v(ref)"]))
    return values[0] - values[1]


def split_sequence(run, names, plan, edge, dt=DT, tolerance=0.1e-3):
    """Responses of a run in which the named sources pulsed in turn from rest.

    The rest level is pad minus ref before the first edge. Each response must have
    died away to within tolerance before the next source starts, because the
    responses are cut apart at the launches.
    """
    t, v = run
    diff = v["v(pad)"] - v["v(ref)"]
    before = (t > plan.first_launch - edge / 2 - 200e-12) & (t < plan.first_launch - edge / 2)
    if np.count_nonzero(before) < 2:
        raise BlockError("the sequence run has no rest level before its first pulse")
    rest = float(np.mean(diff[before]))
    if np.ptp(diff[before]) > tolerance:
        raise BlockError(f"pad minus ref moves by {1e3 * np.ptp(diff[before]):.3f} mV at rest")
    length = RESPONSE_UI * UI
    responses = {}
    for index, name in enumerate(names):
        grid = plan.launch(index) + dt * np.arange(int(round(length / dt)))
        if grid[-1] > t[-1]:
            raise BlockError(f"the sequence run ends at {t[-1]:.3g} s, inside the {name} response")
        responses[name] = np.interp(grid, t, diff) - rest
        settled = (t > plan.launch(index + 1) - edge / 2 - 200e-12) & (t < plan.launch(index + 1) - edge / 2)
        if np.any(settled) and np.max(np.abs(diff[settled] - rest)) > tolerance:
            raise BlockError(f"the {name} response has not died away before the next pulse")
    return responses


def own_launch(pulse_run, steady_run, vdd):
    """Select edge of the own bit, the pad's 50 % crossings and its 20-80 % rise."""
    t, v = pulse_run
    t_s, v_s = steady_run
    pad = v["v(pad)"] - np.interp(t, t_s, v_s["v(pad)"])
    peak = float(np.max(pad))
    if peak < 0.2 * vdd:
        raise BlockError(f"the own bit moved the pad by only {1e3 * peak:.1f} mV")
    rises = measure.crossings(t, pad, 0.5 * peak, "rise")
    falls = measure.crossings(t, pad, 0.5 * peak, "fall")
    if rises.size != 1 or falls.size != 1:
        raise BlockError(f"the own bit gave {rises.size} rising and {falls.size} falling pad edges, not one each")
    width = falls[0] - rises[0]
    if abs(width - UI) > 0.25 * UI:
        raise BlockError(f"the own bit lasted {1e12 * width:.0f} ps at the pad, not one UI")

    # the select edge is the last rising phase before the pad crossing
    selects = np.sort(np.concatenate([measure.crossings(t, v[f"v(ck{k}t)"], vdd / 2, "rise") for k in range(4)]))
    before = selects[selects < rises[0]]
    if before.size == 0 or rises[0] - before[-1] > UI:
        raise BlockError("no transmit select edge within a UI before the own pad edge")
    launch = float(before[-1])
    closing = selects[selects > launch + UI / 2]
    if closing.size == 0 or closing[0] > launch + 1.5 * UI:
        raise BlockError("no select edge closes the own bit")

    low = measure.crossings(t, pad, 0.2 * peak, "rise")
    high = measure.crossings(t, pad, 0.8 * peak, "rise")
    return {"launch": launch, "pad_rise": float(rises[0]), "pad_fall": float(falls[0]),
            "pad_edge": float(high[0] - low[0]), "rise_delay": float(rises[0]) - launch,
            "fall_delay": float(falls[0] - closing[0])}


def arrival(response, dt=DT):
    """Time from launch to the first 50 % point of the response's largest excursion."""
    response = np.asarray(response, dtype=float)
    peak = int(np.argmax(np.abs(response)))
    level = 0.5 * abs(response[peak])
    index = int(np.flatnonzero(np.abs(response[:peak + 1]) >= level)[0])
    if index == 0:
        raise BlockError("the response starts above half its peak at its launch")
    before, after = abs(response[index - 1]), abs(response[index])
    return dt * (index - 1 + (level - before) / (after - before))


# The neighbours that switch at the same time as the far data share a run with it.
SEQUENCES = (("far", "next1", "fext1"), ("next2", "fext2"))


def pulse_responses(setup, codes, pool):
    plan = PulsePlan()
    own = pool.submit(run_own, setup, True, plan, codes)
    quiet = pool.submit(run_own, setup, False, plan, codes)
    own_run, quiet_run = own.result(), quiet.result()
    tx = own_launch(own_run, quiet_run, setup.vdd)

    # the far die and the neighbours switch with the edges of this corner's pad
    edge = tx["pad_edge"] / 0.6
    runs = [(names, pool.submit(run_sequence, setup, names, plan, codes, edge)) for names in SEQUENCES]
    responses = {"own": difference(own_run, quiet_run, tx["launch"], RESPONSE_UI * UI)}
    for names, future in runs:
        responses.update(split_sequence(future.result(), names, plan, edge))
    for name in PULSE_SOURCES:
        if not np.all(np.isfinite(responses[name])):
            raise BlockError(f"the {name} response is not finite")
    return responses, tx, edge


# HYBRID AT REST

def hybrid_levels(setup, codes):
    """Pad and ref with the own driver held high and low, far end quiet, and their source resistances."""
    names = [f"{node}_{own}" for own in ("high", "low") for node in ("pad", "ref", "pad_ohm", "ref_ohm")]
    folder, log = run_in(setup, "hybrid", "hybrid_dc.sp",
                         {"header.spice": setup.header, "cells.spice": setup.cells,
                          "hybrid_codes.inc": code_sources(codes, setup.vdd)})
    found = figures_of(log, names, "hybrid_dc.sp")
    for own in ("high", "low"):
        for node in ("pad", "ref"):
            if not 0.0 < found[f"{node}_{own}"] < setup.vdd:
                raise BlockError(f"{node} sits at {found[f'{node}_{own}']:.3f} V with the own driver {own}")
            if not 1.0 < found[f"{node}_ohm_{own}"] < 1e4:
                raise BlockError(f"{node} has a source resistance of {found[f'{node}_ohm_{own}']:.3g} ohm")
    return found


def figures_of(log, names, bench):
    found = spice.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{bench} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


# SLICER THRESHOLDS

THRESHOLD_CODES = (0, 21, 42, 63)     # slicer k holds code k of these for the whole search
THRESHOLD_WINDOW = 0.16         # V either side of the resting pad minus ref
THRESHOLD_WORDS = 4             # decisions of each slicer in one run, after a word of settling
THRESHOLD_ROUNDS = 4            # 320 mV / 5^4, 0.5 mV
THRESHOLD_START = 0.55e-9       # first change, half a UI clear of the local clock's edges
READ_DELAY = 1.4e-9             # clock edge to reading the SR latch


def word_start(word):
    return THRESHOLD_START + word * WORD


def threshold_stimulus(pair, levels, codes, offsets, vdd, rest_code=32):
    """thresholds.inc for one run: each slicer's trim code and its offset word by word.

    offsets[w][k] is slicer k's pad minus ref above the resting level in word w. The
    offset is split evenly between pad and ref so the common mode stays put. The
    trims never change within a run, because the DAC units take nanoseconds to settle.
    """
    own = "high" if pair == "n" else "low"
    pad, ref = levels[f"pad_{own}"], levels[f"ref_{own}"]
    text = [f".param pad_ohm={levels[f'pad_ohm_{own}']:.6g} ref_ohm={levels[f'ref_ohm_{own}']:.6g}\n"]
    edge = 20e-12

    def steps(values):
        points = [(0.0, values[0])]
        for word in range(1, len(values)):
            if values[word] != values[word - 1]:
                t = word_start(word)
                points += [(t, values[word - 1]), (t + edge, values[word])]
        return pwl_text(points)

    for k in range(4):
        shifts = [offsets[w][k] for w in range(len(offsets))]
        text.append(f"vpad{k} pad_s{k} 0 pwl({steps([pad + x / 2 for x in shifts])})\n")
        text.append(f"vref{k} ref_s{k} 0 pwl({steps([ref - x / 2 for x in shifts])})\n")
        for prefix, trained in (("tn", pair == "n"), ("tp", pair == "p")):
            code = codes[k] if trained else rest_code
            for bit in range(6):
                text.append(f"v{prefix}{k}{bit} {prefix}{k}{bit}_s 0 dc {vdd * (code >> bit & 1)}\n"
                            f"r{prefix}{k}{bit} {prefix}{k}{bit}_s {prefix}{k}{bit} 1k\n")
    return "".join(text)


def decisions(run, vdd, words):
    """Each slicer's decision in each word, 1 when pad minus ref was above its threshold.

    A slicer decides on its clock's rising edge and is read READ_DELAY later, when its
    SR latch must hold complementary rail levels. Every word must hold exactly one
    decision of every slicer.
    """
    t, v = run
    result = np.zeros((words, 4), dtype=int)
    for k in range(4):
        edges = measure.crossings(t, v[f"v(ck{k})"], vdd / 2, "rise")
        edges = edges[(edges >= word_start(0)) & (edges < word_start(words))]
        index = np.floor((edges - word_start(0)) / WORD).astype(int)
        if edges.size != words or np.any(index != np.arange(words)):
            raise BlockError(f"slicer {k} was clocked {edges.size} times in {words} words")
        if edges[-1] + READ_DELAY > t[-1]:
            raise BlockError("the thresholds run ends before the last decision is read")
        q = np.interp(edges + READ_DELAY, t, v[f"v(q{k})"])
        qb = np.interp(edges + READ_DELAY, t, v[f"v(qb{k})"])
        high = (q > 0.8 * vdd) & (qb < 0.2 * vdd)
        low = (q < 0.2 * vdd) & (qb > 0.8 * vdd)
        if not np.all(high | low):
            word = int(np.flatnonzero(~(high | low))[0])
            raise BlockError(f"slicer {k} left q {q[word]:.2f} V and qb {qb[word]:.2f} V in word {word}")
        result[:, k] = high.astype(int)
    return result


def search_thresholds(run_step, words=THRESHOLD_WORDS, window=THRESHOLD_WINDOW, rounds=THRESHOLD_ROUNDS):
    """Each slicer's threshold by a search of a few decisions a run.

    In every run each slicer decides once in each of its test words, on offsets that
    split its interval evenly, and its interval shrinks to the offsets around its flip.
    run_step(offsets) returns the decisions for offsets[w][k], 1 where the slicer saw
    pad minus ref above its threshold. A slicer remembers its last decision by about a
    millivolt, so decisions that fall again on a rising offset keep every flip inside
    the interval, and the widest such band is returned with the thresholds.
    """
    low = np.full(4, -window)
    high = np.full(4, window)
    fractions = (np.arange(words) + 1) / (words + 1)
    spread = 0.0
    for _ in range(rounds):
        offsets = low[None, :] + (high - low)[None, :] * fractions[:, None]
        found = np.asarray(run_step(offsets))
        if found.shape != offsets.shape or not np.all((found == 0) | (found == 1)):
            raise BlockError(f"a search run gave {found.shape} decisions for {offsets.shape} offsets")
        for k in range(4):
            ones = np.flatnonzero(found[:, k] == 1)
            zeros = np.flatnonzero(found[:, k] == 0)
            if ones.size and zeros.size and ones[0] < zeros[-1]:
                spread = max(spread, offsets[zeros[-1], k] - offsets[ones[0], k])
            new_low = offsets[ones[0] - 1, k] if ones.size and ones[0] > 0 else (low[k] if ones.size else offsets[-1, k])
            new_high = offsets[zeros[-1] + 1, k] if zeros.size and zeros[-1] < words - 1 else (high[k] if zeros.size else offsets[0, k])
            low[k], high[k] = new_low, new_high
    outside = (low <= -window) | (high >= window)
    if np.any(outside):
        raise BlockError(f"slicer {int(np.argmax(outside))} flips outside +-{1e3 * window:.0f} mV of the resting level")
    return (low + high) / 2, spread


def fit_thresholds(codes, thresholds, degree=2):
    """Threshold at every trim code from a polynomial through the tested codes.

    The trim DAC is binary weighted on equal units, so the threshold runs close to a
    straight line in the code, and the square term takes up the units' compression.
    Returns the 64 thresholds and the largest residue at a tested code.
    """
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.shape != thresholds.shape or codes.size <= degree + 1 - 1 or not np.all(np.isfinite(thresholds)):
        raise BlockError("the threshold fit needs a finite threshold at more codes than it has terms")
    if np.unique(codes).size != codes.size:
        raise BlockError("the threshold fit needs distinct codes")
    coefficients = np.polyfit(codes, thresholds, degree)
    residue = float(np.max(np.abs(np.polyval(coefficients, codes) - thresholds)))
    table = np.polyval(coefficients, np.arange(64))
    if np.any(np.diff(table) <= 0):
        raise BlockError("the fitted threshold does not rise with every trim code")
    return table, residue


def measure_thresholds(setup, pair, levels, codes=THRESHOLD_CODES, words=THRESHOLD_WORDS):
    """Threshold of one pair at each tested code, pad minus ref in volts."""
    stop = word_start(words + 1) + READ_DELAY + 0.2e-9
    own = "high" if pair == "n" else "low"
    rest = levels[f"pad_{own}"] - levels[f"ref_{own}"]
    count = [0]

    def run_step(offsets):
        # word 0 settles the trim DAC and is not read
        applied = [list(offsets[0])] + [list(row) for row in offsets]
        stimulus = threshold_stimulus(pair, levels, codes, applied, setup.vdd)
        folder, _ = run_in(setup, f"thresholds_{pair}", "thresholds.sp",
                           {"header.spice": setup.header, "cells.spice": setup.cells, "thresholds.inc": stimulus},
                           {"tstop": f"{stop * 1e9:.4f}n", "tmax": "20p"}, f"round{count[0]}.log")
        count[0] += 1
        return decisions(read_wrdata(folder / "thresholds.txt", single_scale=True), setup.vdd, words + 1)[1:]

    offsets, spread = search_thresholds(run_step, words)
    return rest + offsets, spread
