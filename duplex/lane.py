import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from duplex import channel as channel_model
from duplex import measure, spice
from duplex.prbs import prbs7
from duplex.waves import read_wrdata, value_at

UI = 800e-12
WORD = 4 * UI
RATE = 1.25e9
LEAF_CELLS = ["ser4", "predrv", "sst_slice", "ref_net", "slicer", "des4", "clk_rx", "dly_line", "clk_div"]

# seeds of the bench's PRBS7 sources
SEED_OWN = 0x7F
SEED_FAR = 0x35
SEED_NEIGHBOUR = {"n1": 0x11, "n2": 0x4C, "fn1": 0x26, "fn2": 0x5A}

COMPARED_BITS = 128


@dataclass
class Codes:
    zqp: int = 16
    zqn: int = 16
    zqt: int = 16
    delay: int = 0
    trim_n: list = field(default_factory=lambda: [32] * 4)
    trim_p: list = field(default_factory=lambda: [32] * 4)


@dataclass
class Timing:
    """Phases found by the short run: TX word grid, own pad edges, sampling instants."""
    ck0_tx: float
    own_edge_phase: float
    sample_phase: float
    pad_edge: float
    flight: float


@dataclass
class Plan:
    settle_words: int = 3
    static_words: int = 2
    echo_words: int = 8
    both_words: int = 36
    far_shift: float = 0.0
    far_edge: float = 90e-12
    ck0_tx: float = 0.0
    pre_run: bool = False

    def word_start(self, word):
        return self.ck0_tx + word * WORD

    @property
    def static_high(self):
        return self.settle_words

    @property
    def static_low(self):
        return self.settle_words + self.static_words

    @property
    def echo_start(self):
        return self.settle_words + 2 * self.static_words

    @property
    def both_start(self):
        return self.echo_start + self.echo_words

    @property
    def total_words(self):
        return self.both_start + self.both_words + 2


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

    def bus(prefix, value, width, nodes=None):
        for bit in range(width - 1, -1, -1):
            node = f"{prefix}{bit}" if nodes is None else nodes[bit]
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
    z = [channel_model.input_impedance(1e3, pad=False)]
    r_total = float(np.real(z[0]))
    r_a = 50.0
    r_b = r_total - r_a
    return {
        "far_ra": 4 * r_a,
        "far_rb": 4 * r_b,
        "far_cb": 175e-12 / (4 * r_b),
        "far_csh": channel_model.C_PAD / 4,
    }


def stimulus(plan, codes, vdd):
    mid = vdd / 2
    edge = 50e-12
    total = plan.word_start(plan.total_words)
    text = []

    # local 625 MHz clock and quarter-rate words
    text.append(f"vloc loc_s 0 pulse(0 {vdd} 100p {edge} {edge} {UI - edge} {2 * UI})\n")
    words = plan.total_words
    own = prbs7(4 * words, SEED_OWN)
    quiet = []
    data = [[] for _ in range(4)]
    for word in range(words):
        if plan.pre_run:
            bits = [1, 0, 1, 0]
            quiet.append(vdd if word < plan.settle_words else 0.0)
        elif word < plan.static_high:
            bits = [0, 0, 0, 0]
            quiet.append(vdd)
        elif word < plan.static_low:
            bits = [1, 1, 1, 1]
            quiet.append(0.0)
        elif word < plan.echo_start:
            bits = [0, 0, 0, 0]
            quiet.append(0.0)
        else:
            bits = list(own[4 * word:4 * word + 4])
            quiet.append(0.0)
        for k in range(4):
            data[k].append(vdd * bits[k])
    launch = plan.word_start(0) + 0.5 * UI
    for k in range(4):
        text.append(source(f"d{k}", f"d{k}_s", pwl(data[k], launch, WORD, edge, data[k][0]), 100, f"d{k}"))
    text.append(source("quiet", "quiet_s", pwl(quiet, launch, WORD, edge, vdd), 100, "quiet"))

    # far die and neighbours on the far grid
    far_t0 = plan.far_shift % (2 * UI)
    slots = int((total - far_t0) / UI) + 2
    far_start = int(np.ceil((plan.word_start(plan.both_start) - far_t0) / UI))
    far_bits = prbs7(slots, SEED_FAR)
    far = [mid if (j < far_start or plan.pre_run) else vdd * far_bits[j] for j in range(slots)]
    clock = [vdd if j % 2 == 0 else 0.0 for j in range(slots)]
    text.append(f"vfar far_s 0 pwl({pwl(far, far_t0, UI, plan.far_edge, mid)})\n")
    text.append(f"vfclk fclk_s 0 pwl({pwl(clock, far_t0, UI, plan.far_edge, 0.0)})\n")
    for name, seed in SEED_NEIGHBOUR.items():
        bits = prbs7(slots, seed)
        levels = [mid if (j < far_start or plan.pre_run) else vdd * bits[j] for j in range(slots)]
        text.append(f"v{name} {name}_s 0 pwl({pwl(levels, far_t0, UI, plan.far_edge, mid)})\n")

    text.append(code_sources(codes, vdd))
    text.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in far_network().items()) + "\n")
    return "".join(text), far_t0, far_start, far_bits, own, total


# RUN FOLDER

@dataclass
class Setup:
    folder: Path
    header: str
    cells: str
    vdd: float
    corner: str
    signoff: bool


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
    return Setup(folder, header, "\n".join(parts), vdd, args.corner, False)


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


def write_lane_deck(setup, sub, stim, tstop):
    folder = spice.prepare_folder(setup.folder / sub)
    (folder / "header.spice").write_text(setup.header)
    (folder / "cells.spice").write_text(setup.cells)
    (folder / "levels.spice").write_text(spice.levels_text())
    (folder / "channel.spice").write_text((spice.ROOT / "spice/channel.spice").read_text())
    (folder / "stimulus.inc").write_text(stim)
    deck = (spice.ROOT / "benches/lane.sp").read_text()
    deck = deck.replace("{tstep}", "2p").replace("{tstop}", f"{tstop * 1e9:.3f}n").replace("{tmax}", "10p")
    (folder / "lane.sp").write_text(deck)
    return folder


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


def search_zq(setup, codes):
    _, found = run_deck(setup, "zq", "zq_search.sp", names=("zqp_code", "zqn_code", "zqt_code"))
    codes.zqp, codes.zqn, codes.zqt = (int(found[n]) for n in ("zqp_code", "zqn_code", "zqt_code"))


def search_delay(setup, codes):
    _, found = run_deck(setup, "delay", "clkpath.sp", names=("code_for_400",))
    codes.delay = int(found["code_for_400"])


def hybrid_rest(setup, codes):
    """Pad and ref with the own driver held high and low, far end and neighbours quiet."""
    names = ("pad_high", "ref_high", "pad_low", "ref_low")
    _, found = run_deck(setup, "hybrid", "hybrid_dc.sp",
                        {"hybrid_codes.inc": code_sources(codes, setup.vdd)}, names)
    return {name: found[name] for name in names}


def search_trims(setup, codes):
    """SAR on both trims of the four slicers at once, one decision a step."""
    rest = hybrid_rest(setup, codes)
    folder = spice.prepare_folder(setup.folder / "trim")
    text = (spice.ROOT / "benches/trim.sp").read_text()
    deck = spice.compose_deck(folder, "trim.sp", text, setup.header, setup.cells)
    levels = ".param " + " ".join(f"{name}={value:.6f}" for name, value in rest.items()) + "\n"
    trim_n, trim_p = [0] * 4, [0] * 4
    for bit in range(5, -1, -1):
        test_n = [code | (1 << bit) for code in trim_n]
        test_p = [code | (1 << bit) for code in trim_p]
        trial = Codes(codes.zqp, codes.zqn, codes.zqt, codes.delay, test_n, test_p)
        (folder / "trim_step.inc").write_text(levels + code_sources(trial, setup.vdd))
        found = spice.figures(spice.run(folder, deck.name, f"trim_bit{bit}.log"))
        for k in range(4):
            high, low = found.get(f"qhigh_{k}"), found.get(f"qlow_{k}")
            if high is None or low is None:
                raise spice.SpiceError(f"trim step {bit} gave no decision for slicer {k}")
            # q high: the input is above the threshold, so the code may rise
            if high > setup.vdd / 2:
                trim_n[k] = test_n[k]
            if low > setup.vdd / 2:
                trim_p[k] = test_p[k]
    codes.trim_n, codes.trim_p = trim_n, trim_p
    return rest


def clock_lane_energy(setup, codes):
    """This die's forwarded-clock lane, its share of one wire's energy per bit."""
    _, found = run_deck(setup, "clklane", "clklane.sp",
                        {"clklane_codes.inc": code_sources(codes, setup.vdd)},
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


def sampling_instants(t, v, vdd, after):
    instants = [(k, s) for k in range(4) for s in rising(t, v[f"v(ck{k}r)"], vdd, after)]
    instants.sort(key=lambda pair: pair[1])
    return instants


def analyse_pre_run(folder, vdd, plan):
    t, v = read_wrdata(folder / "lane.txt", single_scale=True)
    after = plan.word_start(plan.settle_words) + WORD
    ck0 = rising(t, v["v(ck0t)"], vdd)
    if ck0.size < 4:
        raise spice.SpiceError("the transmit divider gave no ck0")
    pad_edges = both_edges(t, v["v(pad)"], vdd / 2, after)
    instants = [s for _, s in sampling_instants(t, v, vdd, after)]
    if pad_edges.size < 4 or len(instants) < 4:
        raise spice.SpiceError("no own pad edges or no sampling instants in the short run")

    # own pad swing and its 20-80 % edge
    top, bottom = np.percentile(v["v(pad)"][t > after], [95, 5])
    low, high = bottom + 0.2 * (top - bottom), bottom + 0.8 * (top - bottom)
    rise20 = measure.crossings(t, v["v(pad)"], low, "rise")
    rise80 = measure.crossings(t, v["v(pad)"], high, "rise")
    rise20, rise80 = rise20[rise20 > after], rise80[rise80 > after]
    count = min(rise20.size, rise80.size)
    pad_edge = float(np.median(rise80[:count] - rise20[:count]))

    # flight to the far pad, seen through the far hybrid
    far_edges = both_edges(t, v["v(fpad)"] - v["v(frep)"], 0.0, after)
    flights = [far_edges[far_edges > e][0] - e for e in pad_edges if np.any(far_edges > e)]
    flight = float(np.median(flights))
    return Timing(ck0_tx=phase(ck0[ck0 > after - WORD], WORD), own_edge_phase=phase(pad_edges, UI), sample_phase=phase(instants, UI),
                  pad_edge=pad_edge, flight=flight)


def analyse_lane(folder, vdd, plan, far_t0, far_start, far_bits, own_bits, flight):
    t, v = read_wrdata(folder / "lane.txt", single_scale=True)
    diff = v["v(pad)"] - v["v(ref)"]
    results = {}

    # sampling instants by window
    def window(first_word, last_word, margin=UI):
        lo, hi = plan.word_start(first_word) + margin, plan.word_start(last_word)
        return [(k, s) for k, s in sampling_instants(t, v, vdd, 0.0) if lo <= s < hi]

    # static levels, as the trim search sees them (late in each window)
    high_window = window(plan.static_low - 1, plan.static_low + 1, UI)[-6:]
    low_window = window(plan.echo_start - 1, plan.echo_start + 1, UI)[-6:]
    if len(high_window) < 4 or len(low_window) < 4:
        raise spice.SpiceError("too few sampling instants in the static windows")
    static_high = float(np.median(value_at(t, diff, [s for _, s in high_window])))
    static_low = float(np.median(value_at(t, diff, [s for _, s in low_window])))

    # echo with the far end quiet: own levels half a UI either side of each instant
    echo_window = window(plan.echo_start + 2, plan.both_start)
    instants = np.array([s for _, s in echo_window])
    before = value_at(t, v["v(pad)"], instants - UI / 2) > vdd / 2
    after = value_at(t, v["v(pad)"], instants + UI / 2) > vdd / 2
    echo = measure.echo_peak(value_at(t, diff, instants), before.astype(np.uint8),
                             static_high, static_low, before != after)
    results["echo_mv"] = 1e3 * echo
    results["static_high_mv"] = 1e3 * static_high
    results["static_low_mv"] = 1e3 * static_low

    # own edges against the sampling instants
    pad_edges = both_edges(t, v["v(pad)"], vdd / 2, instants[0])
    pad_edges = pad_edges[pad_edges < instants[-1]]
    nearest = np.array([instants[np.argmin(np.abs(instants - e))] - e for e in pad_edges])
    results["own_edge_offset_ps"] = 1e12 * float(np.max(np.abs(nearest)))

    # far to near: des4 words on ck0 against the far PRBS7
    ck0r = rising(t, v["v(ck0r)"], vdd, plan.word_start(plan.both_start))
    ck0r = ck0r[ck0r + WORD / 2 < t[-1]]
    words = np.array([[value_at(t, v[f"v(rq{k})"], [e + WORD / 2])[0] > vdd / 2 for k in range(4)]
                      for e in ck0r], dtype=np.uint8)
    received = words.reshape(-1)
    sent = far_bits[far_start:far_start + COMPARED_BITS]
    errors_rx, compared_rx, lag_rx = measure.align_and_compare(sent, received, 24, COMPARED_BITS)

    # near to far: the far die's ideal hybrid, sampled mid-eye
    own_phase = phase(pad_edges, UI)
    far_instants = np.arange(plan.word_start(plan.both_start) + own_phase + flight + UI / 2,
                             t[-1] - UI, UI)
    far_diff = v["v(fpad)"] - v["v(frep)"]
    received_far = measure.decide(t, far_diff, far_instants, 0.0)
    first_own = 4 * plan.both_start
    sent_own = own_bits[first_own:first_own + COMPARED_BITS]
    errors_tx, compared_tx, lag_tx = measure.align_and_compare(sent_own, received_far, 24, COMPARED_BITS)

    results["errors"] = errors_rx + errors_tx
    results["errors_far_to_near"] = errors_rx
    results["errors_near_to_far"] = errors_tx
    results["bits_each_way"] = min(compared_rx, compared_tx)

    # eye at the slicer input by the far bit under each instant
    both = window(plan.both_start + 2, plan.total_words - 2)
    samples, bits = [[] for _ in range(4)], [[] for _ in range(4)]
    for k, s in both:
        index = int(np.floor((s - flight - far_t0) / UI))
        if far_start <= index < far_bits.size:
            samples[k].append(value_at(t, diff, [s])[0])
            bits[k].append(far_bits[index])
    eye, worst = measure.worst_eye_height([np.array(x) for x in samples], [np.array(b) for b in bits])
    results["eye_height_mv"] = 1e3 * eye

    # latency: select edge to pad with the far end quiet, far crossing to SR latch in the data window
    lo, hi = plan.word_start(plan.echo_start + 2), plan.word_start(plan.both_start)
    pad_tx = both_edges(t, v["v(pad)"], vdd / 2, lo)
    pad_tx = pad_tx[pad_tx < hi]
    selects = np.sort(np.concatenate([rising(t, v[f"v(ck{k}t)"], vdd, lo - UI) for k in range(4)]))
    launching = np.array([e for e in selects if np.any((pad_tx > e) & (pad_tx < e + UI))])
    q_changes = np.sort(np.concatenate([both_edges(t, v[f"v(q{k})"], vdd / 2, 0.0) for k in range(4)]))
    far_cross = both_edges(t, diff, 0.0, both[0][1])
    far_cross = far_cross[far_cross < both[-1][1] - UI]
    instants_both = np.array([s for _, s in both])
    slicer_of = {s: k for k, s in both}
    resolved = []
    for c in far_cross:
        s = instants_both[instants_both > c][0]
        own_q = both_edges(t, v[f"v(q{slicer_of[s]})"], vdd / 2, s)
        if own_q.size and own_q[0] < s + UI:
            resolved.append(c)
    total, tx, rx = measure.latency(launching, pad_tx, np.array(resolved), q_changes)
    results["latency_tx_ns"] = 1e9 * tx
    results["latency_rx_ns"] = 1e9 * rx
    results["latency_ns"] = 1e9 * total

    # energy of this die's wire over the data window, clocking shared by eight wires
    t0, t1 = plan.word_start(plan.both_start + 2), plan.word_start(plan.total_words - 2)
    wire = sum(measure.energy_pj_per_bit(t, v[f"i({s})"], vdd, t0, t1, 2 * RATE) for s in ("vtx", "vrx"))
    clocks = measure.energy_pj_per_bit(t, v["i(vck)"], vdd, t0, t1, 2 * RATE) / 8
    results["energy_pj_per_bit"] = wire + clocks
    return results, (t, v, both, far_bits, far_t0, flight)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="The whole transistor lane at one corner, PRBS7 both ways at once.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder")
    parser.add_argument("--standin", help="comma list of leaf cells (or all) run as behavioural stand-ins")
    parser.add_argument("--codes", help="zqp,zqn,zqt,delay to skip the searches (design runs only)")
    args = parser.parse_args(argv)

    setup = setup_from_environment(args)
    if setup.signoff and (args.standin or args.codes):
        raise SystemExit("stand-ins and fixed codes are for design runs only")
    codes = Codes()
    if args.codes:
        codes.zqp, codes.zqn, codes.zqt, codes.delay = (int(x) for x in args.codes.split(","))
    else:
        search_zq(setup, codes)
        search_delay(setup, codes)
        search_trims(setup, codes)
    print("codes: plain search at the corner inside this bench (ZQ against the precision resistor, "
          "trims with the far end quiet and the own driver static, delay code from a sweep), "
          "not yet the logic's")
    print(f"zqp_code = {codes.zqp}\nzqn_code = {codes.zqn}\nzqt_code = {codes.zqt}\ndelay_code = {codes.delay}")
    for k in range(4):
        print(f"trim_n{k}_code = {codes.trim_n[k]}\ntrim_p{k}_code = {codes.trim_p[k]}")

    # short run: phases of the own edges and of the sampling instants
    plan = Plan(settle_words=3, both_words=0, echo_words=3, static_words=1, pre_run=True)
    stim, *_ = stimulus(plan, codes, setup.vdd)
    folder = write_lane_deck(setup, "phase", stim, plan.word_start(plan.total_words))
    spice.run(folder, "lane.sp")
    timing = analyse_pre_run(folder, setup.vdd, plan)
    shift = (timing.own_edge_phase - timing.sample_phase) % UI

    # whole lane: echo with the far end quiet, then PRBS7 both ways with both neighbours
    plan = Plan(settle_words=3, far_shift=shift, far_edge=timing.pad_edge / 0.6,
                ck0_tx=timing.ck0_tx)
    stim, far_t0, far_start, far_bits, own_bits, total = stimulus(plan, codes, setup.vdd)
    folder = write_lane_deck(setup, "lane", stim, total)
    spice.run(folder, "lane.sp")
    results, _ = analyse_lane(folder, setup.vdd, plan, far_t0, far_start, far_bits, own_bits, timing.flight)
    clock_lane = clock_lane_energy(setup, codes)
    results["energy_clock_lane_pj_per_bit"] = clock_lane
    results["energy_pj_per_bit"] += clock_lane
    print(f"pad_edge_ps = {1e12 * timing.pad_edge:.1f}")
    print(f"flight_ps = {1e12 * timing.flight:.1f}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
