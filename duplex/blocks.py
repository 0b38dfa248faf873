import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duplex import measure, slicer, spice, vote_search, zq
from duplex.lane import Codes, lane_levels
from duplex.spice import uncomment_top
from duplex.waves import read_wrdata

UI = 800e-12
WORD = 4 * UI


def leaf_cells():
    """The library's leaf cells, as sign-off lists them."""
    config = tomllib.loads((spice.ROOT / "signoff/duplex.toml").read_text())
    return list(config["library"]["cells"])


# PULSE RESPONSES
DT = 5e-12                 # s, sample spacing of every response
RESPONSE_UI = 8            # responses die away to under 0.1 mV within 6 UI
CLOCK_EDGE = 50e-12        # local clock and data edges at the bench ports
PULSE_SOURCES = ("own", "far", "next1", "next2", "fext1", "fext2")
NODE_OF = {"far": "far_s", "next1": "n1_s", "next2": "n2_s", "fext1": "fn1_s", "fext2": "fn2_s"}


class BlockError(RuntimeError):
    pass


class TrainingFailed(BlockError):
    """The logic ran on the model and did not train."""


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

CLOCK_CELLS = ["clk_rx", "dly_line", "clk_div", "clk_buf", "clk_copy", "edge_ref", "edge_slicer"]


def setup_from_environment(corner=None, folder=None, needed=None):
    """The corner's run folder, models and cells, from sign-off or from build/netlist.

    needed lists the cells that the runs instantiate, by default every leaf cell.
    """
    needed = leaf_cells() if needed is None else needed
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        missing = [cell for cell in needed if f".subckt {cell} " not in cells.lower()]
        if missing:
            raise BlockError(f"the sign-off netlist lacks {', '.join(missing)}")
        return Setup(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                     cells, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], True,
                     float(os.environ.get("SIGNOFF_TEMP", "nan")))

    corner = corner or "tt"
    parts = []
    for cell in needed:
        path = spice.ROOT / f"build/netlist/{cell}.spice"
        if not path.exists():
            raise BlockError(f"missing netlist {path}: run make netlist")
        parts.append(uncomment_top(path.read_text()))
    table = spice.CORNERS[corner]
    return Setup(Path(folder or f"build/blocks/{corner}"), spice.corner_header(corner), "\n".join(parts),
                 table["vdd"], corner, False, table["temp"])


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
            "levels.spice": lane_levels(setup),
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


def own_stimulus(plan, codes, vdd):
    """The own bit in d1 for exactly one word, far end and neighbours quiet at mid-rail."""
    text = [code_sources(codes, vdd), "vquiet quiet 0 0\n",
            f"vloc loc_s 0 pwl({pwl_text(local_clock(vdd, plan.clock_stop))})\n"]
    for node in NODE_OF.values():
        text.append(f"v{node} {node} 0 dc {vdd / 2}\n")
    for k in range(4):
        points = [(0.0, 0.0)]
        if k == 1:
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


def run_own(setup, plan, codes):
    return run_pulse_deck(setup, "pulse_own", own_stimulus(plan, codes, setup.vdd), plan.own_stop)


def run_sequence(setup, names, plan, codes, edge):
    name = "pulse_" + "_".join(names)
    return run_pulse_deck(setup, name, sequence_stimulus(names, plan, codes, setup.vdd, edge),
                          plan.stop(len(names)))


# PULSE ANALYSIS

def split_sequence(run, names, plan, edge, dt=DT, tolerance=0.1e-3):
    """Responses of a run in which the named sources pulsed in turn from rest.

    The rest level is pad minus ref before the first edge. Each response must have
    died away to within tolerance before the next source starts, because the
    responses are cut apart at the launches.
    """
    t, v = run
    diff = v["v(pad)"] - v["v(ref)"]
    rest = rest_level(t, diff, plan.first_launch - edge / 2, tolerance)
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


def rest_level(t, y, until, tolerance=0.1e-3):
    """Mean of y over the 200 ps before until, which must be flat within tolerance."""
    before = (t > until - 200e-12) & (t < until)
    if np.count_nonzero(before) < 2:
        raise BlockError("the run has no rest level before its first pulse")
    if np.ptp(y[before]) > tolerance:
        raise BlockError(f"pad minus ref moves by {1e3 * np.ptp(y[before]):.3f} mV at rest")
    return float(np.mean(y[before]))


def own_launch(run, vdd, rest_until=None):
    """Select edge of the own bit, the pad's 50 % crossings and its 20-80 % rise."""
    t, v = run
    rest_until = PulsePlan().data_start if rest_until is None else rest_until
    pad = v["v(pad)"] - rest_level(t, v["v(pad)"], rest_until)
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


def own_response(run, launch, rest_until, dt=DT):
    """Pad minus ref from the own bit's launch, against its level before the bit was applied.

    The transmit clocks leave pad minus ref still to well under a microvolt while the
    data is steady, so the rest level stands for a steady run.
    """
    t, v = run
    diff = v["v(pad)"] - v["v(ref)"]
    rest = rest_level(t, diff, rest_until)
    grid = launch + dt * np.arange(int(round(RESPONSE_UI * UI / dt)))
    if grid[-1] > t[-1]:
        raise BlockError(f"the own run ends at {t[-1]:.3g} s, inside its response")
    return np.interp(grid, t, diff) - rest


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


# two runs side by side, each source in a run long after the one before it
SEQUENCES = (("far", "next1", "fext1"), ("next2", "fext2"))


def pulse_responses(setup, codes, pool):
    plan = PulsePlan()
    own_run = pool.submit(run_own, setup, plan, codes).result()
    tx = own_launch(own_run, setup.vdd, plan.data_start)

    # the far die and the neighbours switch with the edges of this corner's pad
    edge = tx["pad_edge"] / 0.6
    runs = [(names, pool.submit(run_sequence, setup, names, plan, codes, edge)) for names in SEQUENCES]
    responses = {"own": own_response(own_run, tx["launch"], plan.data_start)}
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
    _, log = composed_run(setup, "hybrid", "hybrid_dc.sp", {"hybrid_codes.inc": code_sources(codes, setup.vdd)})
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

THRESHOLD_TRIALS = 4            # trial slicers of a thresholds run, one on each phase
THRESHOLD_RESOLUTION = 0.1e-3   # V, widest bracket of a search
THRESHOLD_WORDS = 16            # words a code may take, for the run's length


def threshold_jobs(pair, levels, codes=None):
    """thresholds.inc for one pair's run: the hybrid's level and resistances, and the codes as jobs
    for whichever trial is free.

    The codes go farthest first from those before them, so that most searches start from a
    guess between two codes already found.
    """
    own = "high" if pair == "n" else "low"
    rest = levels[f"ref_{own}"]
    left = sorted(codes or slicer.trim_codes())
    order = [left.pop(0)]
    while left:
        order.append(left.pop(int(np.argmax([min(abs(code - chosen) for chosen in order) for code in left]))))
    measured = [32 if pair == "p" else code for code in order], [code if pair == "p" else 32 for code in order]
    share = -(-len(order) // THRESHOLD_TRIALS)

    def vector(name, values):
        return f"compose {name} values {' '.join(str(value) for value in values)}\n"

    lines = [f".param pad_ohm={levels[f'pad_ohm_{own}']:.6g} ref_ohm={levels[f'ref_ohm_{own}']:.6g} rest_ref={rest:.6g}\n",
             ".control\n",
             vector("phase", range(THRESHOLD_TRIALS)),
             vector("hasref", [1] * THRESHOLD_TRIALS),
             vector("hascode", [1] * THRESHOLD_TRIALS),
             vector("jtrial", [99] * len(order)),
             vector("jkind", [1] * len(order)),
             vector("jmode", [f"{rest:.6g}"] * len(order)),
             vector("jcn", measured[0]),
             vector("jcp", measured[1]),
             vector("jpair", [0 if pair == "n" else 1] * len(order)),
             vector("jcount", [0] * len(order)),
             vector("jlevel", [0] * len(order)),
             f"let limit = {(3 + share * THRESHOLD_WORDS) * WORD:.6g}\n",
             "let largest = 20e-12\nlet lstep = 1e-3\n",
             f"let lres = {THRESHOLD_RESOLUTION:.6g}\n",
             "let tstep = 8e-12\nlet tres = 0.5e-12\nlet tguess = 60e-12\nlet amplitude = 20e-3\n",
             "let edge = 50e-12\nlet lsb = 2.4e-3\nset output = thresholds.txt\n",
             ".endc\n"]
    return "".join(lines)


# A search stops and resumes its transient after every decision, and ngspice reports each
# pause as an interrupted analysis, the first as one without convergence.
PAUSES = re.compile(r"doanalyses: (pause requested|too many iterations without convergence)|(tran )?simulation interrupted")


def run_search(setup, sub, bench, inputs):
    """A search deck of benches/ with its inputs in its own folder: the folder and the log."""
    folder = spice.prepare_folder(setup.folder / sub)
    for name, content in inputs.items():
        (folder / name).write_text(content)
    (folder / bench).write_text(spice.expand_root((spice.ROOT / "benches" / bench).read_text()))
    result = subprocess.run(["ngspice", "-b", bench], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise spice.SpiceError(f"ngspice exited {result.returncode} on {bench}, see {folder / 'run.log'}")
    for line in result.stdout.splitlines():
        low = line.strip().lower()
        if PAUSES.fullmatch(low):
            continue
        if low.startswith(("error", "search:")) or "fatal" in low or "interrupted" in low \
                or "doanalyses" in low or "timestep too small" in low:
            raise spice.SpiceError(f"ngspice reported '{line.strip()}' on {bench}, see {folder / 'run.log'}")
    return folder, result.stdout


def read_thresholds(path, pair, rest):
    """{code: threshold} of one pair's run, pad minus ref in volts, and the widest bracket."""
    try:
        _, _, _, words, errors = slicer.read_trials(path, {k: f"ck{k}" for k in range(THRESHOLD_TRIALS)})
        if errors:
            raise slicer.SlicerError("; ".join(errors))
        found = {}
        for trial_words in words.values():
            found.update(slicer.group_thresholds(trial_words))
        table = slicer.trim_thresholds(found, pair, rest)
    except (slicer.SlicerError, ValueError) as error:
        raise BlockError(f"thresholds of the {pair} trim: {error}") from None
    widths = [width for (code_n, code_p, mode), (_, width) in found.items()]
    return table, max(widths)


def measure_thresholds(setup, pair, levels, codes=None):
    """Threshold of one pair at each code of slicer.trim_codes, and the widest bracket, in volts."""
    own = "high" if pair == "n" else "low"
    inputs = {"header.spice": setup.header, "cells.spice": setup.cells,
              "thresholds.inc": threshold_jobs(pair, levels, codes)}
    folder, _ = run_search(setup, f"thresholds_{pair}", "thresholds.sp", inputs)
    table, widest = read_thresholds(folder / "thresholds.txt", pair, levels[f"ref_{own}"])
    missing = [code for code in (codes or slicer.trim_codes()) if code not in table]
    if missing:
        raise BlockError(f"thresholds of the {pair} trim: none at codes {missing}")
    if widest > 1.5 * THRESHOLD_RESOLUTION:
        raise BlockError(f"thresholds of the {pair} trim: a bracket {1e3 * widest:.3f} mV wide")
    return table, widest


def rising(values):
    """The non-decreasing sequence nearest to values in least squares (pooling adjacent violators)."""
    pools = []
    for value in values:
        pools.append([float(value), 1])
        while len(pools) > 1 and pools[-2][0] > pools[-1][0]:
            value, count = pools.pop()
            pools[-1] = [(pools[-1][0] * pools[-1][1] + value * count) / (pools[-1][1] + count), pools[-1][1] + count]
    return np.concatenate([np.full(count, value) for value, count in pools])


def segment_table(measured, binary_bits):
    """Threshold at all 64 codes, each segment's span shared by the binary weights."""
    span = 1 << binary_bits
    weights = np.array([measured[1 << bit] - measured[0] for bit in range(binary_bits)])
    if abs(weights.sum()) == 0:
        raise BlockError("threshold table: the binary weights sum to zero")
    table = np.empty(64)
    for code in range(64):
        base = code & ~(span - 1)
        share = sum(weights[bit] for bit in range(binary_bits) if code >> bit & 1) / weights.sum()
        table[code] = measured[base] + share * (measured[base + span - 1] - measured[base])
    return table


def threshold_table(measured, binary_bits=None):
    """The model's threshold at every code, its largest distance from a measured threshold, and the trim's figures.

    Each thermometer segment runs from its measured base to the measured code below the next
    unit, and the binary bits share that span in proportion to their weights measured from code
    0. Their weights sum to more than a segment's span on the folded-summing slicer, so the
    additive table of slicer.trim_table, which the trim rows judge, steps back at the carries.
    Where a step still goes backwards, the model takes the nearest table that never falls,
    because the logic's trim search assumes one. The distance then shows in the fit figure.
    """
    try:
        bits = slicer.BINARY_BITS if binary_bits is None else binary_bits
        _, sign = slicer.trim_table(measured, bits)
        figures = slicer.trim_figures(measured, bits)
    except slicer.SlicerError as error:
        raise BlockError(f"threshold table: {error}") from None
    if sign < 0:
        raise BlockError("threshold table: the threshold falls from code 0 to code 63")
    table = rising(segment_table(measured, bits))
    distance = max(abs(table[code] - value) for code, value in measured.items())
    return table, distance, figures


# OTHER BLOCK BENCHES

def composed_run(setup, sub, bench, inputs=None):
    """A plain deck of benches/ with the corner's header and cells written in ahead of it."""
    folder = spice.prepare_folder(setup.folder / sub)
    for name, content in (inputs or {}).items():
        (folder / name).write_text(content)
    deck = spice.compose_deck(folder, bench, (spice.ROOT / "benches" / bench).read_text(), setup.header, setup.cells)
    return folder, spice.run(folder, deck.name)


def zq_codes_deck():
    """zq_table.sp without the decisions on transistors and the timing run, which only the ZQ rows read."""
    deck = (spice.ROOT / "benches/zq_table.sp").read_text()
    start, stop = deck.find("\n* DECISIONS ON TRANSISTORS\n"), deck.find("\nquit\n")
    if start < 0 or stop < start:
        raise BlockError("zq_table.sp has no '* DECISIONS ON TRANSISTORS' section ahead of its quit")
    return deck[:start] + deck[stop:]


def zq_tables(setup, lean=False):
    """Leg resistance at every code in the zq_cal arrangement, the codes nearest the targets and every figure of the run."""
    folder = spice.prepare_folder(setup.folder / "zq_table")
    text = zq_codes_deck() if lean else (spice.ROOT / "benches/zq_table.sp").read_text()
    deck = spice.compose_deck(folder, "zq_table.sp", text, setup.header, setup.cells)
    spice.run(folder, deck.name, "run.log")
    try:
        found = zq.table_figures(folder, transistor_decisions=not lean)
    except (zq.ZqError, ValueError, OSError) as error:
        raise BlockError(f"zq_table.sp: {error}") from None
    table = {}
    for leg, prefix in (("p", "zqp"), ("n", "zqn"), ("t", "zqt")):
        table[f"{leg}_ohm"] = [round(float(found[f"{prefix}_ohm_c{code:02d}"]), 3) for code in range(32)]
        table[f"target_{leg}"] = round(float(found[f"{prefix}_target_ohm"]), 3)
    if "zq_cal_offset_mv" in found:
        table["cmp_offset_v"] = round(float(found["zq_cal_offset_mv"]) * 1e-3, 6)
    codes = Codes(int(found["zqp_code"]), int(found["zqn_code"]), int(found["zqt_code"]))
    return table, codes, found


# the logic's codes are printed as zqp_code and so on, so the table's nearest codes take other names
TABLE_NAMES = {f"{leg}_code": f"{leg}_nearest_code" for leg in ("zqp", "zqn", "zqt")}


def zq_table_figures(found):
    """Every figure of the zq_table run under the name the blocks bench prints it."""
    return {TABLE_NAMES.get(name, name): value for name, value in found.items()}


SLICE_TABLES = {"up_low": "slice_up_low_ohm", "up_high": "slice_up_high_ohm",
                "down_low": "slice_dn_low_ohm", "down_high": "slice_dn_high_ohm"}


SLICE_OPEN_OHM = 1e5             # ohm, far above one slice at code 0


def slice_tables(log):
    """One slice's resistance at every ZQ code at 0.227 V and 0.455 V."""
    found = spice.figures(log)
    tables = {}
    for key, prefix in SLICE_TABLES.items():
        names = [f"{prefix}_c{code:02d}" for code in range(32)]
        absent = [name for name in names if name not in found]
        if absent:
            raise BlockError(f"slice.sp printed no {', '.join(absent[:3])}")
        values = [found[name] for name in names]
        wrong = [name for name, value in zip(names, values) if not 0 < value < SLICE_OPEN_OHM]
        if wrong:
            raise BlockError(f"slice.sp gave {', '.join(wrong[:3])} outside 0 to {SLICE_OPEN_OHM:g} ohm, an open slice")
        tables[key] = [round(value, 3) for value in values]
    return tables


def slice_resistance(setup):
    """The slice tables, and every figure line of the run in its order, since slice_ohm is printed twice."""
    _, log = composed_run(setup, "slice", "slice.sp")
    return slice_tables(log), [line.strip() for line in log.splitlines() if spice.FIGURE.match(line)]


CLOCK_HALVES = (0, 32)          # first code of each clkpath run


def clock_half_deck(first):
    """clkpath.sp cut to the 32 codes from first, with the hold and window of the whole sweep."""
    from duplex.clocks import seconds
    deck = (spice.ROOT / "benches/clkpath.sp").read_text()
    timing = re.search(r"^\.param hold=(\S+) window=(\S+) first=0\b", deck, re.MULTILINE)
    if timing is None:
        raise BlockError("clkpath.sp has no '.param hold=... window=... first=0' line")
    stop = seconds(timing.group(1)) + 32 * seconds(timing.group(2)) + 3.6e-9
    edits = ((r"(^\.param hold=\S+ window=\S+ first=)0\b", rf"\g<1>{first}"),
             (r"^(tran \S+ )\S+( .*)$", rf"\g<1>{stop * 1e9:.1f}n\g<2>"),
             (r"^(shell .*duplex\.clocks sweep clkpath\.txt .*)$", rf"\g<1> --first {first} --count 32"))
    for pattern, replacement in edits:
        deck, found = re.subn(pattern, replacement, deck, flags=re.MULTILINE)
        if found != 1:
            raise BlockError(f"clkpath.sp: {found} lines match {pattern!r}, expected one")
    return deck


def clock_half(setup, first):
    folder = spice.prepare_folder(setup.folder / f"clkpath_{first:02d}")
    deck = spice.compose_deck(folder, "clkpath.sp", clock_half_deck(first), setup.header, setup.cells)
    return spice.run(folder, deck.name)


class ClockPath:
    """The logs of both halves of the codes, once they have run."""

    def __init__(self, halves):
        self.halves = halves

    def result(self):
        return [half.result() for half in self.halves]


def clock_path(setup, pool):
    """D_clk at every delay code through the main path and the copy, and the path's duty and phase errors.

    The codes run as two halves side by side on pool. Each half starts with the code
    before it held, so its first code meets the same change and window as in the whole
    sweep.
    """
    return ClockPath([pool.submit(clock_half, setup, first) for first in CLOCK_HALVES])


def clock_tables(logs, bench="clkpath.sp"):
    """D_clk at every code through the main path (main_cNN_ps) and the copy (copy_cNN_ps),
    with the received clock's duty-cycle error and the divider's phase error.

    logs is one log of the whole sweep or the logs of its parts. The duty-cycle and
    phase errors come from the part that holds the code nearest a far-eye centre
    (UI/2 + n UI), as clocks.nearest_code picks it.
    """
    from duplex.clocks import nearest_code
    if isinstance(logs, str):
        logs = [logs]
    parts = [spice.figures(log) for log in logs]
    tables = {}
    for path in ("main", "copy"):
        table = []
        for code in range(64):
            name = f"{path}_c{code:02d}_ps"
            holders = [part for part in parts if name in part]
            if len(holders) != 1:
                raise BlockError(f"{bench} printed {name} in {len(holders)} of its runs, expected one")
            table.append(holders[0][name])
        tables[f"{path}_ps"] = table

    chosen = nearest_code(np.array(tables["main_ps"]) * 1e-12)
    holder = [log for log, part in zip(logs, parts) if f"main_c{chosen:02d}_ps" in part][0]
    found = figures_of(holder, ("dcd_pct", "phase_err_ps"), bench)
    if len(logs) > 1 and figures_of(holder, ("code_for_400",), bench)["code_for_400"] != chosen:
        raise BlockError(f"{bench}: the run that holds code {chosen} took another code as nearest an eye centre")
    tables.update({"dcd_ps": found["dcd_pct"] / 100 * 2 * UI * 1e12, "phase_error_ps": found["phase_err_ps"],
                   "code_for_400": chosen})
    return {key: tables[key] for key in ("dcd_ps", "phase_error_ps", "main_ps", "copy_ps", "code_for_400")}


def clock_figures(logs, bench="clkpath.sp"):
    """The clock path's rows from the parts of the sweep, as one run over the 64 codes prints them.

    The fixed delay and the first vote come from the part that holds code 0, the figures
    at the code nearest an eye centre from the part that holds that code, and the reference error
    is the worst of the parts.
    """
    from duplex.clocks import ClockError, path_figures
    parts = [spice.figures(log) for log in logs]
    tables = clock_tables(logs, bench)
    votes = clock_votes(logs, bench)
    try:
        figures = path_figures(np.array(tables["main_ps"]) * 1e-12, np.array(tables["copy_ps"]) * 1e-12, votes)
    except ClockError as error:
        raise BlockError(f"{bench}: {error}") from None

    first = [log for log, part in zip(logs, parts) if "main_c00_ps" in part][0]
    figures.update(figures_of(first, ("fixed_delay_ps", "vote_early_ok"), bench))
    chosen = [log for log, part in zip(logs, parts) if f"main_c{int(tables['code_for_400']):02d}_ps" in part][0]
    figures.update(figures_of(chosen, ("code_for_400", "dclk_ps", "dcd_pct", "phase_err_ps"), bench))
    figures["edge_ref_error_mv"] = max(figures_of(log, ("edge_ref_error_mv",), bench)["edge_ref_error_mv"] for log in logs)
    for path in ("main", "copy"):
        figures.update({f"{path}_c{code:02d}_ps": value for code, value in enumerate(tables[f"{path}_ps"])})
    figures.update({f"vote_c{code:02d}": vote for code, vote in enumerate(votes)})
    return figures


def clock_votes(logs, bench="clkpath.sp"):
    """The edge vote (edge_q's level) at every code, from the parts of the sweep."""
    if isinstance(logs, str):
        logs = [logs]
    parts = [spice.figures(log) for log in logs]
    votes = []
    for code in range(64):
        holders = [part for part in parts if f"vote_c{code:02d}" in part]
        if len(holders) != 1:
            raise BlockError(f"{bench} printed vote_c{code:02d} in {len(holders)} of its runs, expected one")
        vote = holders[0][f"vote_c{code:02d}"]
        if vote not in (0, 1):
            raise BlockError(f"{bench} printed vote_c{code:02d} = {vote:g}, not a level")
        votes.append(int(vote))
    return votes


def clock_search(main_ps, votes, folder):
    """delay_loop's search in Icarus on the sweep's votes, and D_clk at the code it returns.

    A failed search returns a code too, but training stops there, so D_clk is left out
    and its row fails by the missing value.
    """
    try:
        found = vote_search.search(votes, folder)
    except vote_search.SearchError as error:
        raise BlockError(f"delay search on the clock path's votes: {error}") from None
    figures = {"vote_search_code": found.code, "vote_search_pass": int(found.passed)}
    if found.passed:
        figures["trained_dclk_ps"] = float(main_ps[found.code])
        figures["trained_phase_ps"] = float(main_ps[found.code]) % (UI * 1e12)
    return figures


def clock_only(setup):
    """The clock path's sweep and delay_loop's search on its votes, and nothing else of the corner."""
    with ThreadPoolExecutor(len(CLOCK_HALVES)) as pool:
        logs = clock_path(setup, pool).result()
    tables = clock_tables(logs)
    found = {**clock_figures(logs), **clock_search(tables["main_ps"], clock_votes(logs), setup.folder / "vote_search")}
    print(f"blocks: the clock path alone at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, from the schematics")
    zq.print_figures(found)
    if not found["vote_search_pass"]:
        print(f"blocks: delay_loop's search fails on the clock path's votes at code {found['vote_search_code']}, "
              "so trained_dclk_ps and trained_phase_ps are not printed", file=sys.stderr)
    return 0


# PARAMETER FILE

# Figures that no block bench gives yet, taken from the plan's budgets and the design review.
ASSUMED = {
    "slicers.offset_sigma_n": (9e-3, "mismatch estimate of the design review (finding R1), until the offset bench's codes are recorded"),
    "slicers.offset_sigma_p": (9e-3, "mismatch estimate of the design review (finding R1), until the offset bench's codes are recorded"),
    "slicers.residue_sigma": (10e-3 / 3, "the specification's 10 mV after trim taken as three sigma, until the offset bench is recorded"),
    "slicers.residue_worst": (10e-3, "the specification's limit after trim, until the offset bench is recorded"),
    "slicers.noise_rms": (1e-3, "input noise assumed by the model, ngspice transients being noiseless"),
    "clock.jitter_rms_ps": (3.0, "random jitter per clock assumed by the specification"),
    "timing.aperture_ps": (10.0, "slicer aperture offset of the timing budget, until the slicer bench is recorded"),
    "zq.cmp_offset_v": (0.0, "used only where the zq table bench gives no offset of zq_cal"),
    "zq.cmp_sigma_v": (2e-3, "zq_cmp's offset budget of 6 mV at three sigma"),
    "timing.pipeline_qclk": (3, "ser4 one word, des4 and the gearbox one word, pad to pad under one word"),
}


def rounded(values, digits):
    return [round(float(x), digits) + 0.0 for x in values]


def corner_temp(setup):
    temp = getattr(setup, "temp", None)
    if temp is None or temp != temp:
        temp = float(os.environ.get("SIGNOFF_TEMP", spice.CORNERS.get(setup.corner, {}).get("temp", "nan")))
    if temp != temp:
        raise BlockError(f"no temperature known for corner {setup.corner}")
    return temp


def assemble(setup, codes, responses, tx, levels, thresholds, clock, zq, slices, missing):
    """The corner's parameter file as a dictionary, its first key saying how it was made."""
    ui_ps = UI * 1e12
    data = {
        "generated": (f"by duplex/blocks.py (make model-params) from the schematics at {setup.corner}; "
                      "every table is a block bench's unless listed under missing, assumed or recorded; do not edit"),
        "source": f"blocks bench, schematics, {setup.corner}",
        "corner": setup.corner,
        "vdd": setup.vdd,
        "temp": corner_temp(setup),
        "ui_ps": ui_ps,
        "pulse": {
            "dt_ps": DT * 1e12,
            **{name: rounded(responses[name], 6) for name in PULSE_SOURCES},
            "own_start_ps": round(tx["rise_delay"] * 1e12, 2),
            "far_start_ps": round(arrival(responses["far"]) * 1e12, 2),
            "next_start_ps": 0.0,
            "about": ("pad minus ref for a one-UI pulse against the rest level before it, from the pulse's "
                      "launch: the own bit's ser4 select edge, the 50 % point of every other source's edge at "
                      "its port; own_start_ps is the own pad's 50 % crossing and far_start_ps the far pulse's "
                      "arrival at half its peak"),
        },
        "hybrid": {
            "diff_high": levels["pad_high"] - levels["ref_high"],
            "diff_low": levels["pad_low"] - levels["ref_low"],
            **{name: levels[name] for name in ("pad_high", "ref_high", "pad_low", "ref_low",
                                                "pad_ohm_high", "ref_ohm_high", "pad_ohm_low", "ref_ohm_low")},
        },
        "slicers": {
            "threshold_n": [rounded(thresholds["n"]["table"], 6)] * 4,
            "threshold_p": [rounded(thresholds["p"]["table"], 6)] * 4,
            "offset_sigma_n": ASSUMED["slicers.offset_sigma_n"][0],
            "offset_sigma_p": ASSUMED["slicers.offset_sigma_p"][0],
            "noise_rms": ASSUMED["slicers.noise_rms"][0],
            "residue_sigma": ASSUMED["slicers.residue_sigma"][0],
            "residue_worst": ASSUMED["slicers.residue_worst"][0],
            "measured_codes": sorted(thresholds["n"]["measured"]),
            "measured_n": rounded([thresholds["n"]["measured"][code] for code in sorted(thresholds["n"]["measured"])], 6),
            "measured_p": rounded([thresholds["p"]["measured"][code] for code in sorted(thresholds["p"]["measured"])], 6),
            "about": ("the four slicers are one schematic on equal source impedances, so they share one table: "
                      "each thermometer segment spans its measured base to the measured code below the next "
                      "unit, shared by the binary bits in proportion to their weights measured from code 0, "
                      "from the thresholds measured at measured_codes"),
        },
        "zq": zq,
        "slice_ohm": slices,
        "clock": {
            "main_ps": rounded(clock["main_ps"], 2),
            "copy_ps": rounded(clock["copy_ps"], 2),
            "drift_main_ps": clock.get("drift_main_ps"),
            "drift_copy_ps": clock.get("drift_copy_ps"),
            "jitter_rms_ps": ASSUMED["clock.jitter_rms_ps"][0],
            "dcd_ps": round(clock["dcd_ps"], 3),
            "phase_error_ps": round(clock["phase_error_ps"], 3),
            "votes": clock["votes"],
            "search_code": clock["search_code"],
        },
        "timing": {
            "tx_rise_fall_ps": round(abs(tx["rise_delay"] - tx["fall_delay"]) * 1e12, 2),
            "pipeline_qclk": ASSUMED["timing.pipeline_qclk"][0],
            "aperture_ps": ASSUMED["timing.aperture_ps"][0],
            "tx_rise_ps": round(tx["rise_delay"] * 1e12, 2),
            "tx_fall_ps": round(tx["fall_delay"] * 1e12, 2),
            "pad_edge_ps": round(tx["pad_edge"] * 1e12, 2),
        },
        "codes_used": {"zqp": codes.zqp, "zqn": codes.zqn, "zqt": codes.zqt,
                       "about": "ZQ codes nearest the targets, under which the pulse, hybrid and slicer runs were made"},
        "missing": missing,
        "assumed": {key: reason for key, (_, reason) in ASSUMED.items()},
    }
    return data


DRIFT = spice.ROOT / "duplex/data/clock_drift.json"
MEASURED = spice.ROOT / "duplex/data/slicer_measured.json"
RECORDED = ("slicers.offset_sigma_n", "slicers.offset_sigma_p", "slicers.residue_sigma", "slicers.residue_worst",
            "slicers.noise_rms", "timing.aperture_ps")


def drift_tables(corner):
    """The clock path at ff, 105 C, 1.14 V, towards which a link trained at ff_cold drifts."""
    if corner != "ff_cold" or not DRIFT.exists():
        return {}
    drift = json.loads(DRIFT.read_text())
    tables = {f"drift_{path}": drift.get(path) for path in ("main_ps", "copy_ps")}
    if any(not isinstance(table, list) or len(table) != 64 for table in tables.values()):
        raise BlockError(f"{DRIFT.relative_to(spice.ROOT)} holds no 64-code main and copy tables")
    return tables


def measured_slicer(corner, path=MEASURED):
    """Recorded figures of the offset and slicer benches at the corner, by parameter key, with their runs.

    Benches share no results, so these come from a committed file (make slicer-measured).
    A corner or figure that the file lacks is left to ASSUMED.
    """
    path = Path(path)
    if not path.exists():
        return {}
    try:
        corners = json.loads(path.read_text())["corners"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BlockError(f"{path.name} can't be read: {error}") from None
    figures = {}
    for key, entry in corners.get(corner, {}).items():
        value = entry.get("value") if isinstance(entry, dict) else None
        if key not in RECORDED:
            raise BlockError(f"{path.name}: {key} is no slicer parameter")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 or not entry.get("runs"):
            raise BlockError(f"{path.name}: {key} at {corner} has no value and runs")
        figures[key] = entry
    return figures


def merge_measured(data, figures):
    """Put recorded figures in the parameter file in place of their assumptions."""
    for key, entry in figures.items():
        group, name = key.split(".")
        data[group][name] = entry["value"]
        data["assumed"].pop(key, None)
    data["recorded"] = {key: entry["runs"] for key, entry in figures.items()}
    return data


def characterise(setup, pool, lean=False):
    """Every block bench of the corner, then its parameter file as a dictionary.

    pool runs one ngspice each. The pulse responses wait on their own runs, so they
    are followed from a thread of their own, never from one of the pool's. A lean run
    (the lane's) leaves out what only the blocks bench's rows read: the ZQ decisions on
    transistors and the decision time, and the clock path's row figures.
    """
    missing = {}

    # the ZQ tables, and beside them the runs that need no ZQ codes
    # The clock path is the longest run, so it goes ahead of the slices.
    zq_run = pool.submit(zq_tables, setup, lean)
    clock = clock_path(setup, pool)
    slices = pool.submit(slice_resistance, setup)
    zq, codes, zq_figures = zq_run.result()
    assumed = {key: reason for key, (_, reason) in ASSUMED.items() if key.removeprefix("zq.") not in zq}
    for key in ("cmp_offset_v", "cmp_sigma_v"):
        zq.setdefault(key, ASSUMED[f"zq.{key}"][0])

    # runs at the ZQ codes
    hybrid = pool.submit(hybrid_levels, setup, codes)
    pulses = ThreadPoolExecutor(1).submit(pulse_responses, setup, codes, pool)
    levels = hybrid.result()
    thresholds = {}
    searches = {pair: pool.submit(measure_thresholds, setup, pair, levels) for pair in ("n", "p")}
    for pair, future in searches.items():
        measured, spread = future.result()
        table, residue, figures = threshold_table(measured)
        thresholds[pair] = {"measured": measured, "spread": spread, "table": table, "residue": residue,
                            "figures": figures}
    responses, tx, edge = pulses.result()

    clock_logs = clock.result()
    clock_table = clock_tables(clock_logs)
    clock_table["votes"] = clock_votes(clock_logs)
    search = clock_search(clock_table["main_ps"], clock_table["votes"], setup.folder / "vote_search")
    clock_table["search_code"] = search["vote_search_code"]
    clock_table.update(drift_tables(setup.corner))
    if setup.corner == "ff_cold" and "drift_main_ps" not in clock_table:
        missing["clock.drift_main_ps"] = "no drifted clock-path table in duplex/data/clock_drift.json (make clock-drift)"
    slice_table, slice_lines = slices.result()
    data = assemble(setup, codes, responses, tx, levels, thresholds, clock_table, zq, slice_table, missing)
    data["assumed"] = assumed
    merge_measured(data, measured_slicer(setup.corner))
    printed = {"zq": zq_table_figures(zq_figures), "slice": slice_lines,
               "clock": {} if lean else {**clock_figures(clock_logs), **search}}
    return data, thresholds, printed


def write_parameters(data, path):
    """The file with every table of numbers on one line."""
    text = json.dumps(data, indent=1)
    text = re.sub(r"\[\s+([-+0-9.eE,\s]*?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path


# MODEL AND LOGIC

def model_figures(path):
    """The model's timing margins and peak-distortion eye on the parameter file."""
    from duplex import model
    corner = model.Corner.load(path)
    summary = corner.summary()
    left, right = corner.margin_ui()
    return {"margin_left": left, "margin_right": right, "pda_eye_mv": summary["pda_eye_mv"],
            "delay_code": summary["delay_code"], "d_clk_ps": summary["d_clk_ps"]}


NOT_TRAINED = 3           # tb.train's exit when the link ran and did not train
TRAINED = re.compile(r"^(?:a_)?(zqp_code|zqn_code|zqt_code|delay_code|trim_n_\d|trim_p_\d|train_us) = ([-+0-9.eE]+)$")


def train(path):
    """Codes that phy_ctrl found on the model at this corner (end A, wire 0) and the training time."""
    result = subprocess.run([sys.executable, "-m", "tb.train", str(path)], cwd=spice.ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        failure = TrainingFailed if result.returncode == NOT_TRAINED else BlockError
        raise failure(f"tb.train exited {result.returncode}: {tail}")
    return trained_codes(result.stdout)


def trained_codes(text):
    """End A's codes and the longer training time of the two ends from tb.train's output."""
    found = {}
    for line in text.splitlines():
        match = TRAINED.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    needed = ["zqp_code", "zqn_code", "zqt_code", "delay_code", "train_us"] + \
             [f"trim_{pair}_{k}" for pair in "np" for k in range(4)]
    absent = [name for name in needed if name not in found]
    if absent:
        raise BlockError(f"tb.train printed no {', '.join(absent)}")
    whole = [name for name in needed if name != "train_us"]
    if any(found[name] != int(found[name]) for name in whole):
        raise BlockError("tb.train printed a code that is not a whole number")
    codes = Codes(int(found["zqp_code"]), int(found["zqn_code"]), int(found["zqt_code"]), int(found["delay_code"]),
                  [int(found[f"trim_n_{k}"]) for k in range(4)], [int(found[f"trim_p_{k}"]) for k in range(4)])
    return codes, found["train_us"]


def driver_ohm(setup, codes):
    """Pull-up and pull-down of the whole driver on transistors at the logic's ZQ codes."""
    bench = spice.ROOT / "benches/driver.sp"
    if not bench.exists():
        raise BlockError("benches/driver.sp is missing, so the driver is not measured at the logic's codes")
    _, log = composed_run(setup, "driver", "driver.sp", {"driver_codes.inc": code_sources(codes, setup.vdd)})
    found = figures_of(log, ("driver_up_ohm", "driver_dn_ohm"), "driver.sp")
    return found["driver_up_ohm"], found["driver_dn_ohm"]


# RUN

def run(setup, params_path=None):
    """The lane's characterisation at one corner: block benches, parameter file and logic.

    setup needs folder, header, cells, vdd and corner. Returns the parameter file's
    path and contents and the codes that phy_ctrl found on the model, which the lane
    bench then uses on transistors. Every table of the parameter file is measured as
    the blocks bench measures it, since training and the model's eye read them all.
    Raises BlockError, or spice.SpiceError, on the first part that can't run.
    """
    with ThreadPoolExecutor(workers()) as pool:
        data, thresholds, _ = characterise(setup, pool, lean=True)
    path = write_parameters(data, params_path or Path(setup.folder) / f"{setup.corner}.json")
    codes, train_us = train(path)
    return {"params": path, "data": data, "thresholds": thresholds, "codes": codes, "train_us": train_us}


# MAIN

def print_codes(codes):
    print(f"zqp_code = {codes.zqp}\nzqn_code = {codes.zqn}\nzqt_code = {codes.zqt}\ndelay_code = {codes.delay}")
    for k in range(4):
        print(f"trim_n{k}_code = {codes.trim_n[k]}\ntrim_p{k}_code = {codes.trim_p[k]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches, the model's parameter file, the model and the logic at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", help="run folder outside sign-off")
    parser.add_argument("--params", help="where to write the parameter file")
    parser.add_argument("--params-only", action="store_true", help="stop once the parameter file is written")
    parser.add_argument("--clock-only", action="store_true", help="run only the clock path's sweep and search")
    args = parser.parse_args(argv)

    if args.clock_only:
        return clock_only(setup_from_environment(args.corner, args.folder, CLOCK_CELLS))
    setup = setup_from_environment(args.corner, args.folder)
    failures = []
    with ThreadPoolExecutor(workers()) as pool:
        data, thresholds, printed = characterise(setup, pool)
    path = write_parameters(data, args.params or setup.folder / f"{setup.corner}.json")
    print(f"blocks: {setup.corner} from the schematics, parameters in {path}")
    for name, reason in data["missing"].items():
        print(f"missing: {name}: {reason}")
        failures.append(name)
    for name, reason in data["assumed"].items():
        print(f"assumed: {name}: {reason}")
    for name, runs in data["recorded"].items():
        print(f"recorded: {name}: {'; '.join(run['command'] + ' at ' + run['commit'] for run in runs)}")

    # BLOCK FIGURES
    print(f"zq codes of the block runs: {data['codes_used']['zqp']} / {data['codes_used']['zqn']} / {data['codes_used']['zqt']}")
    zq.print_figures(printed["zq"])
    print("\n".join(printed["slice"]))
    zq.print_figures(printed["clock"])
    if not printed["clock"]["vote_search_pass"]:
        print(f"blocks: delay_loop's search fails on the clock path's votes at code "
              f"{printed['clock']['vote_search_code']}, so trained_dclk_ps and trained_phase_ps are not printed",
              file=sys.stderr)
    for pair in ("n", "p"):
        figures = thresholds[pair]["figures"]
        print(f"threshold_{pair}_fit_mv = {1e3 * thresholds[pair]['residue']:.4g}")
        print(f"threshold_{pair}_spread_mv = {1e3 * thresholds[pair]['spread']:.4g}")
        print(f"trim_{pair}_lsb_mv = {1e3 * (thresholds[pair]['table'][63] - thresholds[pair]['table'][0]) / 63:.4g}")
        for reach in figures["reach"]:
            print(f"trim_{pair}_reach_mv = {reach:.4g}")
        print(f"trim_{pair}_residue_mv = {figures['residue']:.4g}")
    print(f"trim_step_max_mv = {max(thresholds[pair]['figures']['step_max'] for pair in 'np'):.4g}")
    print(f"trim_step_min_mv = {min(thresholds[pair]['figures']['step_min'] for pair in 'np'):.4g}")
    for name in ("tx_rise_ps", "tx_fall_ps", "tx_rise_fall_ps", "pad_edge_ps"):
        print(f"{name} = {data['timing'][name]}")
    print(f"far_peak_mv = {1e3 * max(data['pulse']['far']):.4g}")
    print(f"own_peak_mv = {1e3 * max(abs(x) for x in data['pulse']['own']):.4g}")
    if args.params_only:
        return 1 if failures else 0

    # MODEL
    # Edge votes that no sampling offset reproduces are a finding on the clock path at this
    # corner, like a link that does not train: the model and the logic can't run on them, so
    # their figures are left out and their rows are not met, while the rows of the block runs
    # are still judged. Any other fault of the model fails the bench.
    from duplex.model import VoteFitError
    refused = None
    try:
        model = model_figures(path)
        print(f"pda_eye_mv = {model['pda_eye_mv']:.4g}")
        print(f"margin_ui = {model['margin_left']:.4g}\nmargin_ui = {model['margin_right']:.4g}")
    except VoteFitError as error:
        refused = error
        print(f"blocks: the model refuses the clock path's votes: {error}", file=sys.stderr)
        print("blocks: so margin_ui, pda_eye_mv, the codes, train_us and driver_ohm are not printed",
              file=sys.stderr)
    except (ImportError, ValueError) as error:
        print(f"blocks: the model did not run: {error}", file=sys.stderr)
        failures.append("model")

    # LOGIC ON THE MODEL
    # A link that does not train on the model leaves out only the figures of its codes, so the
    # rows of the block runs are still judged. A logic bench that can't run fails the bench.
    codes = None
    try:
        if refused is not None:
            raise TrainingFailed(f"not run: the model refuses this corner's parameters ({refused})")
        codes, train_us = train(path)
        print(f"codes: found by phy_ctrl on the model at {setup.corner} (end A, trims of wire 0)")
        print_codes(codes)
        print(f"train_us = {train_us:.4g}")
    except TrainingFailed as error:
        print(f"blocks: {error}", file=sys.stderr)
        print("blocks: no trained codes, so the codes, train_us and driver_ohm are not printed", file=sys.stderr)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        failures.append("logic")

    # DRIVER AT THE LOGIC'S CODES
    if codes is not None:
        try:
            up, down = driver_ohm(setup, codes)
            print(f"driver_ohm = {up:.4g}\ndriver_ohm = {down:.4g}")
        except (BlockError, spice.SpiceError) as error:
            print(f"blocks: {error}", file=sys.stderr)
            failures.append("driver")

    if failures:
        print(f"blocks: failed or missing: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, spice.SpiceError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
