import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from duplex import channel as channel_model
from duplex import measure, spice
from duplex.spice import uncomment_top
from duplex.prbs import prbs7
from duplex.waves import read_wrdata, value_at

UI = 800e-12
WORD = 4 * UI
RATE = 1.25e9
LEAF_CELLS = ["ser4", "predrv", "sst_slice", "ref_net", "slicer", "des4", "clk_rx", "dly_line", "clk_div", "zq_cmp", "clk_copy", "edge_ref", "edge_slicer"]

# PRBS7 seeds, one for each end and each wire
SEED_OWN = 0x7F
SEED_FAR = 0x35
SEED_NEAR = {"n1": 0x11, "n2": 0x4C}
SEED_FAR_NEIGHBOUR = {"fn1": 0x26, "fn2": 0x5A}

COMPARED_BITS = 128
SETTLE_WORDS = 3
TAIL_WORDS = 2
MAX_LAG = 24
WORKERS = 3                     # simulations at once, LANE_WORKERS to change

# The PRBS7 run can be split into parts that run side by side, each comparing its
# share of the bits. A later part's settling words carry the bits that come
# before its data, so its first bits see the same history as in one long run.
# One part takes the least CPU time, because every part settles and ends on its own.
PRBS_PARTS = 1
LAG_WORDS = 2                   # 8 bits past the compared ones for the receive pipeline's lag
TMAX = 20e-12

# The far die's sources ramp linearly over 125 ps (75 ps from 20 to 80 %), the
# middle of the pad edge window. The forwarded clock gets the same ramp in the
# clock phase run and in the long runs, because its edge moves ck0.
FAR_EDGE = 125e-12

# ser4 sends bit k of a word in the window that ck_k opens one word after the
# word's launch edge.
SELECT_WORDS = 1

# own bits of the transmit phase run: after a word of zeros, every ser4 slot
# rises and falls at least once
PHASE_BITS = [0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0]


@dataclass
class Codes:
    zqp: int = 16
    zqn: int = 16
    zqt: int = 16
    delay: int = 0
    trim_n: list = field(default_factory=lambda: [32] * 4)
    trim_p: list = field(default_factory=lambda: [32] * 4)


@dataclass
class Plan:
    """One transient of the lane: the own bits after the settling words and the far side's grid.

    offset is the index, in every source's own sequence, of the bit in the first data slot.
    own_history holds the own bits sent in the last settling words, and the grid sources
    likewise send the bits before offset over the settling words. compared is the count of
    bits compared each way from the first data slot, and window the data words, first and
    last (None for the end of the data), of the eye, latency and energy.
    """
    own_bits: np.ndarray
    settle_words: int = SETTLE_WORDS
    ck0_tx: float = 0.0
    far_t0: float = 0.0
    far_active: bool = False
    near_t0: float = 0.0
    near_edge: float = FAR_EDGE
    near_active: bool = False
    offset: int = 0
    own_history: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.uint8))
    compared: int = COMPARED_BITS
    window: tuple = (2, None)

    @property
    def data_words(self):
        return len(self.own_bits) // 4

    @property
    def total_words(self):
        return self.settle_words + self.data_words + TAIL_WORDS

    @property
    def stop(self):
        return self.word_start(self.total_words)

    def word_start(self, word):
        return self.ck0_tx + word * WORD

    def launch(self, word):
        return self.word_start(word) + 0.5 * UI

    def slots(self, t0):
        return int((self.stop - t0) / UI) + 2

    def first_slot(self, t0):
        """First slot of a grid at t0 that starts after the own data does."""
        return int(np.ceil((self.word_start(self.settle_words) - t0) / UI))

    def far_bits(self):
        """The far die's bits from the first data slot on."""
        return grid_sequence(self, self.far_t0, SEED_FAR, True)[self.first_slot(self.far_t0):].astype(np.uint8)

    def window_times(self):
        first, last = self.window
        last = self.data_words if last is None else last
        if not 0 <= first < last <= self.data_words:
            raise ValueError(f"window of data words {first} to {last} outside the {self.data_words} data words")
        return self.word_start(self.settle_words + first), self.word_start(self.settle_words + last)


def grid_sequence(plan, t0, seed, active):
    """Bit of every slot of a grid at t0, or -1 while the source rests at mid-rail.

    The first data slot carries bit plan.offset of the source's sequence. Slots before
    it carry the bits that precede it, from the start of the settling words, but
    never a slot at time zero, because the operating point sees every source at rest.
    """
    slots = plan.slots(t0)
    first = plan.first_slot(t0)
    levels = np.full(slots, -1, dtype=int)
    if not active:
        return levels
    sequence = prbs7(plan.offset + slots - first, seed)
    earliest = max(first - 4 * plan.settle_words, first - plan.offset)
    if t0 + earliest * UI < 1e-12:
        earliest += 1
    levels[earliest:] = sequence[plan.offset + earliest - first:]
    return levels


def de_bruijn(order):
    """Binary de Bruijn sequence: every word of the given length once in one cycle."""
    word = [0] * (order + 1)
    sequence = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for value in range(word[t - p] + 1, 2):
            word[t] = value
            extend(t + 1, t)

    extend(1, 1)
    return np.array(sequence, dtype=np.uint8)


def echo_bits():
    """A word of zeros, then every 5-bit history once: the order-5 cycle and its first four bits again."""
    cycle = de_bruijn(5)
    return np.concatenate([np.zeros(4, dtype=np.uint8), cycle, cycle[:4]])


# STIMULUS

def pwl(levels, t0, slot, edge, initial):
    """PWL breakpoints: initial until t0, then one level a slot, with linear edges."""
    points = [(0.0, initial)]
    value = initial
    for index, level in enumerate(levels):
        start = t0 + index * slot
        if level != value:
            points.append((start, value))
            points.append((start + edge, level))
            value = level
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def source(name, node, text, impedance, target):
    return f"v{name} {node} 0 pwl({text})\nr{name} {node} {target} {impedance}\n"


def code_sources(codes, vdd):
    lines = []

    def bus(prefix, value, width):
        for bit in range(width - 1, -1, -1):
            node = f"{prefix}{bit}"
            level = vdd if (value >> bit) & 1 else 0.0
            lines.append(f"v{node} {node}_s 0 dc {level}\nr{node} {node}_s {node} 1k")

    bus("zqp", codes.zqp, 5)
    bus("zqn", codes.zqn, 5)
    bus("zqt", codes.zqt, 5)
    bus("code", codes.delay, 6)
    for slicer in range(4):
        bus(f"tn{slicer}", codes.trim_n[slicer], 6)
        bus(f"tp{slicer}", codes.trim_p[slicer], 6)
    return "\n".join(lines) + "\n"


def far_network():
    """Ideal copy of the replica termination for the far die's hybrid."""
    r_total = float(np.real(channel_model.input_impedance(1e3, pad=False)))
    r_a = 50.0
    r_b = r_total - r_a
    return {
        "far_ra": 4 * r_a,
        "far_rb": 4 * r_b,
        "far_cb": 175e-12 / (4 * r_b),
        "far_csh": channel_model.C_PAD / 4,
    }


def local_clock(vdd):
    edge = 50e-12
    return f"vloc loc_s 0 pulse(0 {vdd} 100p {edge} {edge} {UI - edge} {2 * UI})\n"


def own_sources(plan, vdd):
    """d0..d3 and quiet: the driver quiet while the lane settles, then the own bits a word at a time.

    Settling words that carry own history drive it with the driver on. Every source
    starts low, and quiet high, whatever the plan, so one operating point serves all.
    """
    edge = 50e-12
    history = np.asarray(plan.own_history, dtype=np.uint8)
    if history.size % 4 or history.size > 4 * plan.settle_words:
        raise ValueError(f"{history.size} own history bits do not fill whole settling words")
    resting = plan.settle_words - history.size // 4
    words = [[0, 0, 0, 0]] * resting
    words += [list(history[4 * w:4 * w + 4]) for w in range(history.size // 4)]
    words += [list(plan.own_bits[4 * w:4 * w + 4]) for w in range(plan.data_words)]
    words += [[plan.own_bits[-1]] * 4] * TAIL_WORDS
    quiet = [vdd] * resting + [0.0] * (len(words) - resting)
    launch = plan.launch(0)
    text = []
    for k in range(4):
        levels = [vdd * word[k] for word in words]
        text.append(source(f"d{k}", f"d{k}_s", pwl(levels, launch, WORD, edge, 0.0), 100, f"d{k}"))
    text.append(source("quiet", "quiet_s", pwl(quiet, launch, WORD, edge, vdd), 100, "quiet"))
    return "".join(text)


def grid_source(name, plan, t0, edge, seed, active, vdd):
    """A 50 ohm Thevenin source on a grid at t0: mid-rail, then its PRBS7 sequence."""
    mid = vdd / 2
    levels = [mid if bit < 0 else vdd * bit for bit in grid_sequence(plan, t0, seed, active)]
    return f"v{name} {name}_s 0 pwl({pwl(levels, t0, UI, edge, mid)})\n"


def far_sources(plan, vdd):
    """The far die and the far-end neighbours, all on the far grid."""
    text = [grid_source("far", plan, plan.far_t0, FAR_EDGE, SEED_FAR, plan.far_active, vdd)]
    for name, seed in SEED_FAR_NEIGHBOUR.items():
        text.append(grid_source(name, plan, plan.far_t0, FAR_EDGE, seed, plan.far_active, vdd))
    return "".join(text)


def forwarded_clock(plan, vdd):
    slots = plan.slots(plan.far_t0)
    levels = [vdd if j % 2 == 0 else 0.0 for j in range(slots)]
    return f"vfclk fclk_s 0 pwl({pwl(levels, plan.far_t0, UI, FAR_EDGE, 0.0)})\n"


def near_sources(plan, vdd):
    """Near-end neighbours on this die's transmit grid, so their crosstalk lands on the instants."""
    return "".join(grid_source(name, plan, plan.near_t0, plan.near_edge, seed, plan.near_active, vdd)
                   for name, seed in SEED_NEAR.items())


def network_params():
    return ".param " + " ".join(f"{k}={v:.6g}" for k, v in far_network().items()) + "\n"


def merge_parallel(netlist):
    """Instances of one subcircuit on exactly the same nodes, written once with m set to their count.

    The four slices that a driver forces up when quiet share every node, and so do the
    four it forces down, so each four solve as one. Lines with parameters or continuation
    lines are kept as they are.
    """
    lines = netlist.splitlines()
    kept, first, count = [], {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if words and words[0].lower().startswith(".subckt"):
            first = {}
        simple = words and words[0][0] in "xX" and len(words) > 2 and not any("=" in w for w in words) \
            and not following.lstrip().startswith("+")
        if simple:
            key = tuple(w.lower() for w in words[1:])
            if key in first:
                count[first[key]] += 1
                continue
            first[key] = len(kept)
            count[len(kept)] = 1
        kept.append(line)
    for index, number in count.items():
        if number > 1:
            kept[index] = f"{kept[index]} m={number}"
    return "\n".join(kept) + "\n"


def lane_levels(setup):
    """The level netlists, parallel slices merged unless the corner carries mismatch.

    Under mismatch every slice draws its own devices, so merged slices would not be the same circuit.
    """
    text = spice.levels_text()
    return text if "mismatch" in setup.header.lower() else merge_parallel(text)


# RUN FOLDER

@dataclass
class Setup:
    folder: Path
    header: str
    cells: str
    vdd: float
    corner: str
    signoff: bool
    tmax: float = TMAX
    workers: int = WORKERS


def setup_from_environment(args):
    if os.environ.get("SIGNOFF_NETLIST"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        missing = [cell for cell in LEAF_CELLS if f".subckt {cell} " not in cells.lower()]
        if missing:
            raise spice.SpiceError(f"the sign-off netlist lacks {', '.join(missing)}")
        return Setup(folder, header, cells, vdd, corner, True)

    # design runs outside sign-off, optionally on stand-ins
    folder = Path(args.folder or f"build/lane/{args.corner}")
    header = spice.corner_header(args.corner)
    standins = set(args.standin.split(",")) if args.standin else set()
    parts = []
    if standins:
        parts.append((spice.ROOT / "benches/standins/common.spice").read_text())
    for cell in LEAF_CELLS:
        if cell in standins or "all" in standins:
            parts.append((spice.ROOT / f"benches/standins/{cell}.spice").read_text())
        else:
            path = spice.ROOT / f"build/netlist/{cell}.spice"
            if not path.exists():
                raise spice.SpiceError(f"missing netlist {path}: run make netlist")
            parts.append(uncomment_top(path.read_text()))
    vdd = spice.CORNERS[args.corner]["vdd"]
    return Setup(folder, header, "\n".join(parts), vdd, args.corner, False, args.tmax * 1e-12)


def write_lane_deck(setup, sub, bench, stim, tstop):
    """A lane deck in its run folder."""
    folder = spice.prepare_folder(setup.folder / sub)
    (folder / "header.spice").write_text(setup.header)
    (folder / "cells.spice").write_text(setup.cells)
    (folder / "levels.spice").write_text(lane_levels(setup))
    (folder / "channel.spice").write_text((spice.ROOT / "spice/channel.spice").read_text())
    (folder / "stimulus.inc").write_text(stim)
    deck = spice.expand_root((spice.ROOT / "benches" / bench).read_text())
    deck = deck.replace("{tstep}", "2p").replace("{tstop}", f"{tstop * 1e9:.3f}n")
    deck = deck.replace("{tmax}", f"{setup.tmax * 1e12:g}p")
    (folder / bench).write_text(deck)
    return folder


def run_lane_deck(setup, sub, bench, stim, tstop):
    folder = write_lane_deck(setup, sub, bench, stim, tstop)
    spice.run(folder, bench)
    return folder


def parallel(*calls, workers=WORKERS):
    """Run (function, arguments...) tuples at most workers at a time; results in call order."""
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        return [future.result() for future in futures]


# CODE SEARCHES

def run_deck(setup, sub, bench, inputs=None, names=()):
    """Run one of the benches' decks in its own folder; every name must come back as a figure."""
    folder = spice.prepare_folder(setup.folder / sub)
    text = (spice.ROOT / "benches" / bench).read_text()
    deck = spice.compose_deck(folder, bench, text, setup.header, setup.cells)
    for name, content in (inputs or {}).items():
        (folder / name).write_text(content)
    found = spice.figures(spice.run(folder, deck.name))
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"{bench} printed no {', '.join(missing)}")
    return folder, found


def hybrid_rest(setup, codes):
    """Pad and ref with the own driver held high and low, far end and neighbours quiet."""
    names = ("pad_high", "ref_high", "pad_low", "ref_low")
    _, found = run_deck(setup, "hybrid", "hybrid_dc.sp",
                        {"hybrid_codes.inc": code_sources(codes, setup.vdd)}, names)
    return {name: found[name] for name in names}


def codes_from_logic(setup):
    """Block benches and phy_ctrl trained on the model at this corner, as the blocks bench runs them."""
    from duplex import blocks
    found = blocks.run(setup)
    print(f"train_us = {found['train_us']:.6g}")
    codes = found["codes"]
    print(f"codes: found by phy_ctrl on the model at {setup.corner} (end A, wire 0), "
          f"from this corner's block benches on the schematics")
    return codes, found["params"]


def clock_lane_energy(setup, codes):
    """This die's forwarded-clock lane, its share of one wire's energy per bit."""
    _, found = run_deck(setup, "clklane", "clklane.sp",
                        {"clklane_codes.inc": code_sources(codes, setup.vdd), "levels.spice": lane_levels(setup)},
                        ("clklane_avg_i", "ckfar_high", "ckfar_low"))
    if found["ckfar_high"] - found["ckfar_low"] < setup.vdd / 2:
        raise spice.SpiceError("the forwarded clock does not toggle at the far end")
    return -setup.vdd * found["clklane_avg_i"] / 8 / (2 * RATE) * 1e12


# WAVEFORM ANALYSIS

def rising(t, y, vdd, after=0.0):
    edges = measure.crossings(t, y, vdd / 2, "rise")
    return edges[edges > after]


def both_edges(t, y, level, after=0.0):
    edges = np.sort(np.concatenate([measure.crossings(t, y, level, "rise"),
                                    measure.crossings(t, y, level, "fall")]))
    return edges[edges > after]


def phase(times, period):
    """Circular mean of event times modulo period."""
    angle = 2 * np.pi * np.asarray(times) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


def centre_phase(times, period):
    """Middle of the spread of event times modulo period, so the worst distance to it is least."""
    times = np.asarray(times, dtype=float)
    mean = phase(times, period)
    offsets = (times - mean + period / 2) % period - period / 2
    return (mean + 0.5 * (offsets.max() + offsets.min())) % period


def read_run(folder, names):
    """A run's lane.txt, which must hold every named vector."""
    t, v = read_wrdata(Path(folder) / "lane.txt", single_scale=True)
    missing = [name for name in names if name not in v]
    if missing:
        raise ValueError(f"{folder}/lane.txt lacks {', '.join(missing)}")
    return t, v


TX_CLOCKS = [f"v(ck{k}t)" for k in range(4)]
RX_CLOCKS = [f"v(ck{k}r)" for k in range(4)]


def sampling_instants(t, v, vdd, after):
    instants = [(k, s) for k in range(4) for s in rising(t, v[f"v(ck{k}r)"], vdd, after)]
    instants.sort(key=lambda pair: pair[1])
    return instants


def check_divider(t, v, vdd, plan):
    """The transmit divider must run on the word grid that the data was launched on."""
    ck0 = rising(t, v["v(ck0t)"], vdd, plan.word_start(1))
    if ck0.size == 0:
        raise spice.SpiceError("the transmit divider gave no ck0")
    error = (phase(ck0, WORD) - plan.ck0_tx + WORD / 2) % WORD - WORD / 2
    if abs(error) > UI / 4:
        raise spice.SpiceError(f"ck0 runs {error * 1e12:.0f} ps from the phase run's word grid")
    return ck0


def select_edges(t, v, vdd, plan):
    """Select edge of every own bit after the settling words, by its ser4 slot."""
    ck0 = check_divider(t, v, vdd, plan)
    edges = []
    for n in range(len(plan.own_bits)):
        word, k = divmod(n, 4)
        later = ck0[ck0 > plan.launch(plan.settle_words + word)]
        if later.size <= SELECT_WORDS - 1:
            raise spice.SpiceError(f"no ck0 to select own bit {n}")
        opening = later[SELECT_WORDS - 1]
        ck = rising(t, v[f"v(ck{k}t)"], vdd, opening - UI / 4)
        if ck.size == 0:
            raise spice.SpiceError(f"no ck{k} to select own bit {n}")
        edges.append(ck[0])
    return np.array(edges)


def analyse_tx_phase(folder, vdd, plan):
    """Own pad edges by phase, the pad's 20-80 % time and the flight to the far pad."""
    t, v = read_run(folder, ["v(pad)", "v(fpad)", "v(frep)"] + TX_CLOCKS)
    after = plan.word_start(plan.settle_words + 2) - UI / 2
    ck0 = rising(t, v["v(ck0t)"], vdd)
    if ck0.size < 4:
        raise spice.SpiceError("the transmit divider gave no ck0")
    pad_edges = both_edges(t, v["v(pad)"], vdd / 2, after)
    if pad_edges.size < 8:
        raise spice.SpiceError(f"{pad_edges.size} own pad edges in the transmit phase run, expected 8 or more")

    # own pad swing and its 20-80 % edge
    top, bottom = np.percentile(v["v(pad)"][t > after], [95, 5])
    low, high = bottom + 0.2 * (top - bottom), bottom + 0.8 * (top - bottom)
    rise20 = measure.crossings(t, v["v(pad)"], low, "rise")
    rise80 = measure.crossings(t, v["v(pad)"], high, "rise")
    rise20, rise80 = rise20[rise20 > after], rise80[rise80 > after]
    count = min(rise20.size, rise80.size)
    if count == 0:
        raise spice.SpiceError("no whole rising pad edge in the transmit phase run")
    pad_edge = float(np.median(rise80[:count] - rise20[:count]))

    # flight to the far pad, seen through the far hybrid
    far_edges = both_edges(t, v["v(fpad)"] - v["v(frep)"], 0.0, after)
    flights = [far_edges[far_edges > e][0] - e for e in pad_edges if np.any(far_edges > e)]
    if not flights:
        raise spice.SpiceError("no own edge reached the far pad")
    return {
        "ck0_tx": phase(ck0[ck0 > plan.word_start(1)], WORD),
        "own_edge_phase": centre_phase(pad_edges, UI),
        "pad_edge": pad_edge,
        "flight": float(np.median(flights)),
    }


def analyse_clock_phase(folder, vdd, plan):
    """Sampling instants by phase against a far grid at plan.far_t0."""
    t, v = read_run(folder, RX_CLOCKS)
    instants = [s for _, s in sampling_instants(t, v, vdd, plan.word_start(plan.settle_words))]
    if len(instants) < 8:
        raise spice.SpiceError(f"{len(instants)} sampling instants in the clock phase run, expected 8 or more")
    return (centre_phase(instants, UI) - plan.far_t0) % UI


def analyse_echo(folder, vdd, plan, rest):
    """Echo, own edges against the instants and the transmit latency, far end quiet."""
    t, v = read_run(folder, ["v(pad)", "v(ref)"] + TX_CLOCKS + RX_CLOCKS)
    diff = v["v(pad)"] - v["v(ref)"]
    static_high = rest["pad_high"] - rest["ref_high"]
    static_low = rest["pad_low"] - rest["ref_low"]
    middle = 0.5 * (rest["pad_high"] + rest["pad_low"])
    results = {}

    # own edges after the leading zeros, each by its own bit's select edge
    selects = select_edges(t, v, vdd, plan)
    first = 4
    pad_edges = both_edges(t, v["v(pad)"], middle, selects[first])
    bits = plan.own_bits[first - 1:]
    tx = measure.tx_latency(selects[first:], bits, pad_edges, UI)
    results["latency_tx_ns"] = 1e9 * tx

    # instants over every own history
    lo, hi = selects[first], selects[-1] + UI
    instants = np.array([s for _, s in sampling_instants(t, v, vdd, lo) if s < hi])
    if instants.size < len(plan.own_bits) - first - 2:
        raise spice.SpiceError(f"{instants.size} sampling instants in the echo window")
    before = value_at(t, v["v(pad)"], instants - UI / 2) > middle
    after = value_at(t, v["v(pad)"], instants + UI / 2) > middle
    echo = measure.echo_peak(value_at(t, diff, instants), before.astype(np.uint8),
                             static_high, static_low, before != after)
    results["echo_mv"] = 1e3 * echo
    results["static_high_mv"] = 1e3 * static_high
    results["static_low_mv"] = 1e3 * static_low

    # own edges against the nearest instant
    edges = pad_edges[(pad_edges > instants[0] - UI / 2) & (pad_edges < instants[-1] + UI / 2)]
    if edges.size == 0:
        raise spice.SpiceError("no own edge among the echo run's instants")
    nearest = np.array([instants[np.argmin(np.abs(instants - e))] - e for e in edges])
    results["own_edge_offset_ps"] = 1e12 * float(np.max(np.abs(nearest)))
    return results


def analyse_prbs_part(folder, vdd, plan, timing):
    """One part of the PRBS7 run: its compared bits both ways, eye samples, receive latency and energy."""
    names = ["v(pad)", "v(ref)", "v(fpad)", "v(frep)", "i(vtx)", "i(vrx)", "i(vck)"] + TX_CLOCKS + RX_CLOCKS
    t, v = read_run(folder, names + [f"v(q{k})" for k in range(4)] + [f"v(rq{k})" for k in range(4)])
    check_divider(t, v, vdd, plan)
    if t[-1] < plan.stop - UI / 4:
        raise spice.SpiceError(f"{folder} stops at {t[-1] * 1e9:.3f} ns, short of its {plan.stop * 1e9:.3f} ns")
    diff = v["v(pad)"] - v["v(ref)"]
    far_start = plan.first_slot(plan.far_t0)
    far_bits = plan.far_bits()
    part = {}

    # far to near: des4 words on ck0 against the far PRBS7
    ck0r = rising(t, v["v(ck0r)"], vdd, plan.word_start(plan.settle_words))
    ck0r = ck0r[ck0r + WORD / 2 < t[-1]]
    if ck0r.size == 0:
        raise spice.SpiceError("no receive word clock in the PRBS7 run")
    words = np.array([[value_at(t, v[f"v(rq{k})"], [e + WORD / 2])[0] > vdd / 2 for k in range(4)]
                      for e in ck0r], dtype=np.uint8)
    part["far_to_near"] = measure.align_and_compare(far_bits[:plan.compared], words.reshape(-1),
                                                    MAX_LAG, plan.compared)

    # near to far: the far die's ideal hybrid, sampled mid-eye
    flight = timing["flight"]
    start = plan.word_start(plan.settle_words)
    first_far = start + (timing["own_edge_phase"] + flight + UI / 2 - start) % UI
    far_instants = np.arange(first_far, t[-1] - UI, UI)
    received_far = measure.decide(t, v["v(fpad)"] - v["v(frep)"], far_instants, 0.0)
    part["near_to_far"] = measure.align_and_compare(plan.own_bits[:plan.compared], received_far,
                                                    MAX_LAG, plan.compared)

    # eye at the slicer input by the far bit under each instant
    lo, hi = plan.window_times()
    both = [(k, s) for k, s in sampling_instants(t, v, vdd, lo) if s < hi]
    if len(both) < 8:
        raise spice.SpiceError(f"{len(both)} sampling instants in the PRBS7 window")
    samples, bits = [[] for _ in range(4)], [[] for _ in range(4)]
    for k, s in both:
        index = int(np.floor((s - flight - plan.far_t0) / UI)) - far_start
        if 0 <= index < far_bits.size:
            samples[k].append(value_at(t, diff, [s])[0])
            bits[k].append(far_bits[index])
    part["samples"] = [np.array(x) for x in samples]
    part["bits"] = [np.array(b, dtype=np.uint8) for b in bits]
    part["patterns"] = lane_patterns(t, v, vdd, plan, timing, both, lo)

    # receive latency: far crossing to its own slicer's SR latch
    instants = np.array([s for _, s in both])
    slicers = np.array([k for k, _ in both])
    crossings = both_edges(t, diff, 0.0, instants[0])
    crossings = crossings[crossings < instants[-1] - UI]
    q_edges = [both_edges(t, v[f"v(q{k})"], vdd / 2, instants[0]) for k in range(4)]
    part["latency_rx"] = measure.rx_latency(crossings, instants, slicers, q_edges, UI)

    # energy of this die's wire over the window, clocking shared by eight wires
    wire = sum(measure.energy_pj_per_bit(t, v[f"i({s})"], vdd, lo, hi, 2 * RATE) for s in ("vtx", "vrx"))
    clocks = measure.energy_pj_per_bit(t, v["i(vck)"], vdd, lo, hi, 2 * RATE) / 8
    part["energy_pj_per_bit"] = wire + clocks
    part["window_s"] = hi - lo
    return part


def check_parts(plans, compared):
    """The parts must take the compared bits and the eye window in turn, each exactly once, on one grid."""
    if not plans:
        raise ValueError("no part of the PRBS7 run")
    grid = ("settle_words", "ck0_tx", "far_t0", "far_active", "near_t0", "near_edge", "near_active")
    offset, seam = 0, None
    for number, plan in enumerate(plans, 1):
        if any(getattr(plan, name) != getattr(plans[0], name) for name in grid):
            raise ValueError(f"part {number} of the PRBS7 run is not on the first part's grids")
        if plan.offset != offset or plan.offset % 4:
            raise ValueError(f"part {number} starts at bit {plan.offset}, expected {offset}")
        if not 0 < plan.compared <= len(plan.own_bits):
            raise ValueError(f"part {number} compares {plan.compared} of its {len(plan.own_bits)} bits")
        history = len(plan.own_history)
        own = prbs7(plan.offset + len(plan.own_bits), SEED_OWN)
        if history > plan.offset or not np.array_equal(plan.own_history, own[plan.offset - history:plan.offset]) \
                or not np.array_equal(plan.own_bits, own[plan.offset:]):
            raise ValueError(f"part {number} does not send the own sequence from bit {plan.offset}")
        first, last = plan.window
        last = plan.data_words if last is None else last
        if seam is not None and plan.offset // 4 + first != seam:
            raise ValueError(f"part {number}'s window starts at word {plan.offset // 4 + first}, expected {seam}")
        offset += plan.compared
        seam = plan.offset // 4 + last
    if offset != compared:
        raise ValueError(f"the parts compare {offset} bits each way, expected {compared}")


def analyse_prbs(runs, vdd, timing, compared=COMPARED_BITS):
    """Errors both ways, eye, receive latency and energy with PRBS7 everywhere, over the parts of the run.

    runs holds (folder, plan) of each part in sequence order. Every direction must
    align at one lag in every part, because a part that slipped against the others
    would compare its bits against the wrong part of the sequence.
    """
    check_parts([plan for _, plan in runs], compared)
    parts = [analyse_prbs_part(folder, vdd, plan, timing) for folder, plan in runs]
    results = {}
    for way in ("far_to_near", "near_to_far"):
        lags = [part[way][2] for part in parts]
        if len(set(lags)) > 1:
            errors = [part[way][0] for part in parts]
            raise spice.SpiceError(f"{way.replace('_', ' ')}: the parts align at lags {lags} "
                                   f"with errors {errors}, so they do not join")
        results[f"errors_{way}"] = sum(part[way][0] for part in parts)
        results[f"compared_{way}"] = sum(part[way][1] for part in parts)
    results["errors"] = results["errors_far_to_near"] + results["errors_near_to_far"]
    results["bits_each_way"] = min(results.pop("compared_far_to_near"), results.pop("compared_near_to_far"))

    samples = [np.concatenate([part["samples"][k] for part in parts]) for k in range(4)]
    bits = [np.concatenate([part["bits"][k] for part in parts]) for k in range(4)]
    eye, _ = measure.worst_eye_height(samples, bits)
    results["eye_height_mv"] = 1e3 * eye
    results["latency_rx_ns"] = 1e9 * max(part["latency_rx"] for part in parts)
    windows = np.array([part["window_s"] for part in parts])
    energies = np.array([part["energy_pj_per_bit"] for part in parts])
    results["energy_wire_pj_per_bit"] = float(np.sum(energies * windows) / np.sum(windows))
    results["_patterns"] = place_patterns([part["patterns"] for part in parts])
    return results


# MODEL AGREEMENT

HISTORY_UI = 12                 # instants ahead of the eye window that only give the model its history


def grid_bits(plan, t0, seed, active, count_from, instants, edge):
    """Bit of a grid source whose 50 % point falls nearest each instant; 0.5 while it is quiet."""
    levels = grid_sequence(plan, t0, seed, active)
    out = []
    for s in instants:
        j = int(round((s - count_from - t0 - edge / 2) / UI))
        out.append(0.5 if j < 0 or j >= levels.size or levels[j] < 0 else float(levels[j]))
    return np.array(out)


def lane_patterns(t, v, vdd, plan, timing, both, lo):
    """Every source's bit at each sampling instant of the PRBS7 run, in the model's terms.

    Far bit n is the one that the instant samples, and own bit n the one whose edge the
    instant sits on, read from ref half a UI later because ref carries no far signal.
    """
    flight = timing["flight"]
    window = [s for _, s in sampling_instants(t, v, vdd, lo - HISTORY_UI * UI) if s < both[-1][1] + UI / 4]
    slicers = {s: k for k, s in sampling_instants(t, v, vdd, lo - HISTORY_UI * UI)}
    instants = np.array(window)
    if instants.size < HISTORY_UI + 8 or np.any(np.abs(np.diff(instants) - UI) > UI / 4):
        raise spice.SpiceError("the sampling instants of the PRBS7 run are not one UI apart")

    # far grid, its boundary at the pad
    far = grid_bits(plan, plan.far_t0, SEED_FAR, plan.far_active, flight, instants, FAR_EDGE)
    fext = [grid_bits(plan, plan.far_t0, seed, plan.far_active, flight, instants, FAR_EDGE)
            for seed in SEED_FAR_NEIGHBOUR.values()]
    boundaries = plan.far_t0 + FAR_EDGE / 2 + flight
    phases = (instants[instants >= lo] - boundaries) % UI

    # own grid: own bit from ref, near-end neighbours by their ramps
    ref = v["v(ref)"]
    window_ref = ref[(t >= instants[0]) & (t <= instants[-1])]
    middle = 0.5 * (np.percentile(window_ref, 95) + np.percentile(window_ref, 5))
    own = (value_at(t, ref, instants + UI / 2) > middle).astype(float)
    near = [grid_bits(plan, plan.near_t0, seed, plan.near_active, 0.0, instants, plan.near_edge)
            for seed in SEED_NEAR.values()]

    # own edges from ref against the nearest instant, each edge in one part's window only
    crossings = np.sort(np.concatenate([measure.crossings(t, ref, middle, edge) for edge in ("rise", "fall")]))
    crossings = crossings[(crossings >= lo) & (crossings < both[-1][1])]
    offsets = np.array([e - instants[np.argmin(np.abs(instants - e))] for e in crossings])
    return {"own": own, "far": far, "next1": near[0], "next2": near[1], "fext1": fext[0], "fext2": fext[1],
            "phase_ps": 1e12 * float(np.median(phases)), "own_offset_ps": 1e12 * own_edge_offset(offsets),
            "first_slicer": slicers[instants[0]], "history": int(np.sum(instants < lo)),
            "eye_from": int(np.sum(instants < both[0][1])), "phases": phases, "own_offsets": offsets}


def own_edge_offset(offsets):
    """Mean own edge against the instants, from ref's crossings.

    Pad crossings are no use here, because the far bit moves them by about 50 ps either
    way. Ref carries no far signal, but its edges still spread over a few ps in two
    clusters, so the mean is taken, which moves little with the mix of edges.
    """
    if len(offsets) == 0:
        raise spice.SpiceError("no own edge on ref in the PRBS7 window")
    return float(np.mean(offsets))


def place_patterns(parts):
    """One sampling phase and one own edge offset for every part, from the instants and edges of all."""
    phase = float(np.median(np.concatenate([part["phases"] for part in parts])))
    offset = own_edge_offset(np.concatenate([part["own_offsets"] for part in parts]))
    return [dict(part, phase_ps=1e12 * phase, own_offset_ps=1e12 * offset) for part in parts]


def model_agreement(params, patterns, lane_eye):
    """The model's eye on the lane's own bits against the lane's eye (V), in percent.

    patterns is one run's patterns or a list of them, one for each part of the run,
    whose levels are pooled by slicer.
    """
    from duplex import model
    corner = model.Corner.load(params)
    parts = [patterns] if isinstance(patterns, dict) else list(patterns)
    if not parts:
        raise ValueError("no patterns for the model")
    levels_by_slicer, far_by_slicer = [[] for _ in range(4)], [[] for _ in range(4)]
    for part in parts:
        superposed = corner.eye_height(part["own"], part["far"], part["next1"], part["next2"],
                                       part["fext1"], part["fext2"], phase_ps=part["phase_ps"],
                                       first_slicer=part["first_slicer"], own_offset_ps=part["own_offset_ps"])
        start = part["eye_from"]
        levels = np.asarray(superposed.levels)[start:]
        far = np.asarray(part["far"])[start:]
        slicer_of = (part["first_slicer"] + start + np.arange(levels.size)) % 4
        chosen = far != 0.5
        for k in range(4):
            levels_by_slicer[k].append(levels[chosen & (slicer_of == k)])
            far_by_slicer[k].append(far[chosen & (slicer_of == k)])
    heights = [measure.eye_height(np.concatenate(levels_by_slicer[k]), np.concatenate(far_by_slicer[k]).astype(np.uint8))
               for k in range(4)]
    model_eye = min(heights)
    return model_eye, model.model_error_pct(model_eye, lane_eye)


# MAIN

def phase_runs(setup, codes):
    """Transmit side and clock side in parallel; far and near grids for the long runs.

    The transmit side runs on the long deck with every source starting as in the long
    runs, so its operating point is theirs. The divider could start in either of two
    states half a word apart, so the deck nodesets the one its leak devices give.
    """
    tx_plan = Plan(own_bits=np.array(PHASE_BITS, dtype=np.uint8))
    clock_plan = Plan(own_bits=np.zeros(8, dtype=np.uint8))
    tx_stim = long_stimulus(tx_plan, codes, setup.vdd)
    clock_stim = forwarded_clock(clock_plan, setup.vdd) + code_sources(codes, setup.vdd)
    tx_folder, clock_folder = parallel(
        (run_lane_deck, setup, "phase_tx", "lane.sp", tx_stim, tx_plan.stop),
        (run_lane_deck, setup, "phase_clock", "lane_clock_phase.sp", clock_stim, clock_plan.stop),
        workers=setup.workers)
    timing = analyse_tx_phase(tx_folder, setup.vdd, tx_plan)
    timing["sample_phase"] = analyse_clock_phase(clock_folder, setup.vdd, clock_plan)
    return timing


def long_plans(timing, parts=PRBS_PARTS):
    """Echo run and the PRBS7 run's parts, with the instants moved onto the own edges."""
    far_t0 = (timing["own_edge_phase"] - timing["sample_phase"]) % UI
    near_t0 = (timing["own_edge_phase"] - timing["pad_edge"] / 0.6 / 2) % UI
    common = dict(ck0_tx=timing["ck0_tx"], far_t0=far_t0, near_t0=near_t0, near_edge=timing["pad_edge"] / 0.6)
    echo = Plan(own_bits=echo_bits(), **common)
    return echo, prbs_parts(common, parts)


def prbs_parts(common, parts):
    """Parts of the PRBS7 run, each comparing its share of the bits.

    Part p sends every sequence from bit p * share on, after the bits of its settling
    words, and its eye window runs from its data word 2 to the next part's.
    """
    share = COMPARED_BITS // parts
    if share * parts != COMPARED_BITS or share % 4:
        raise ValueError(f"{COMPARED_BITS} compared bits do not split into {parts} parts of whole words")
    words = share // 4 + LAG_WORDS
    history = 4 * SETTLE_WORDS
    plans = []
    for number in range(parts):
        offset = number * share
        own = prbs7(offset + 4 * words, SEED_OWN)
        plans.append(Plan(own_bits=own[offset:], own_history=own[max(0, offset - history):offset], offset=offset,
                          compared=share, window=(2, 2 + share // 4), far_active=True, near_active=True, **common))
    return plans


def long_stimulus(plan, codes, vdd):
    return local_clock(vdd) + own_sources(plan, vdd) + far_sources(plan, vdd) + near_sources(plan, vdd) \
        + forwarded_clock(plan, vdd) + code_sources(codes, vdd) + network_params()


def print_codes(codes):
    print(f"zqp_code = {codes.zqp}\nzqn_code = {codes.zqn}\nzqt_code = {codes.zqt}\ndelay_code = {codes.delay}")
    for k in range(4):
        print(f"trim_n{k}_code = {codes.trim_n[k]}\ntrim_p{k}_code = {codes.trim_p[k]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The whole transistor lane at one corner, PRBS7 both ways at once.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder")
    parser.add_argument("--standin", help="comma list of leaf cells (or all) run as behavioural stand-ins")
    parser.add_argument("--codes", help="zqp,zqn,zqt,delay and optionally trim_n0..3,trim_p0..3 "
                        "to skip the searches (design runs only)")
    parser.add_argument("--tmax", type=float, default=TMAX * 1e12, help="largest time step in ps (design runs only)")
    parser.add_argument("--workers", type=int, default=None, help="simulations at once (LANE_WORKERS, else 3)")
    parser.add_argument("--params", help="the model's parameter file, for model_error_pct with fixed codes "
                        "(design runs only)")
    args = parser.parse_args(argv)

    setup = setup_from_environment(args)
    if setup.signoff and (args.standin or args.codes or args.tmax != TMAX * 1e12 or args.params):
        raise SystemExit("stand-ins, fixed codes, another tmax and a parameter file are for design runs only")
    setup.workers = max(1, args.workers or int(os.environ.get("LANE_WORKERS", WORKERS)))

    # CODES
    if args.codes:
        values = [int(x) for x in args.codes.split(",")]
        if len(values) not in (4, 12):
            raise SystemExit("--codes takes 4 or 12 numbers")
        codes = Codes(*values[:4])
        if len(values) == 12:
            codes.trim_n, codes.trim_p = values[4:8], values[8:12]
        params = Path(args.params) if args.params else None
    else:
        codes, params = codes_from_logic(setup)
    print_codes(codes)
    rest = hybrid_rest(setup, codes)

    # PHASES
    timing = phase_runs(setup, codes)
    echo_plan, prbs_plans = long_plans(timing)

    # ECHO AND PRBS7 RUNS, CLOCK LANE
    # The echo run and the parts start together and the clock lane takes the first free worker.
    calls = [(run_lane_deck, setup, "echo", "lane.sp", long_stimulus(echo_plan, codes, setup.vdd), echo_plan.stop)]
    calls += [(run_lane_deck, setup, f"prbs{number}", "lane.sp", long_stimulus(plan, codes, setup.vdd), plan.stop)
              for number, plan in enumerate(prbs_plans, 1)]
    echo_folder, *prbs_folders, clock_lane = parallel(*calls, (clock_lane_energy, setup, codes),
                                                      workers=setup.workers)
    results = analyse_echo(echo_folder, setup.vdd, echo_plan, rest)
    results.update(analyse_prbs(list(zip(prbs_folders, prbs_plans)), setup.vdd, timing))
    results["latency_ns"] = results["latency_tx_ns"] + results["latency_rx_ns"]
    results["energy_clock_lane_pj_per_bit"] = clock_lane
    results["energy_pj_per_bit"] = results.pop("energy_wire_pj_per_bit") + clock_lane

    patterns = results.pop("_patterns")
    if params is not None:
        model_eye, error = model_agreement(params, patterns, 1e-3 * results["eye_height_mv"])
        results["model_eye_height_mv"] = 1e3 * model_eye
        results["model_error_pct"] = error
    else:
        print("model_error_pct: not computed, the codes were given by hand with no parameter file")

    print(f"pad_edge_ps = {1e12 * timing['pad_edge']:.1f}")
    print(f"flight_ps = {1e12 * timing['flight']:.1f}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
