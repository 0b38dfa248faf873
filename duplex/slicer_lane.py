import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from duplex import measure, spice
from duplex.prbs import prbs7
from duplex.spice import uncomment_top
from duplex.waves import read_wrdata, value_at

UI = 800e-12
WORD = 4 * UI
CELLS = ["slicer", "des4", "clk_rx", "dly_line", "clk_div", "clk_buf", "clk_copy", "edge_ref", "edge_slicer"]

DELAY_CODE = 32                 # where delay_loop's search starts
TRIM_CODE = 32
EDGE = 100e-12                  # far and own edges, 0 to 100 %
SETTLE = 12e-9                  # the clock path has reached its phase by then
CLOCK_STOP = 20e-9
TMAX = 20e-12

# Seeds chosen so that on every slicer the pad reaches ground at least twice from each of
# the three other states within the 144 bits.
BITS = 144
SEED_FAR = 0x71
SEED_OWN = 0x54
ENTRIES = 2

# RC delays of the source networks with four slicer inputs of about 8 fF each, so that the
# node crossings rather than the sources' land on their marks
PAD_DELAY = 31 * (150e-15 + 32e-15)
REF_DELAY = 123 * (40e-15 + 32e-15)

FAR_LIMIT = 20e-12
OWN_LIMIT = 10e-12
SETTLED = 0.1                   # q within this share of VDD from a rail at the next instant
VECTORS = ["v(pad)", "v(ref)"] + [f"v(ck{k}r)" for k in range(4)] + [f"v(q{k})" for k in range(4)]


class BenchError(RuntimeError):
    pass


# LEVELS

def lane_levels(params, vdd):
    """Pad and ref Thevenin levels of the lane's four (own, far) states.

    The resting levels with the own driver high and low and the far end at mid-rail are the
    hybrid group of the model's parameter file, and the far bit moves pad by half the peak
    of the far end's pulse response each way, as at an isolated far bit's eye centre.
    """
    if abs(params["vdd"] - vdd) > 1e-3:
        raise BenchError(f"the parameter file is for {params['vdd']} V, the run for {vdd} V")
    hybrid = params["hybrid"]
    half = 0.5 * max(params["pulse"]["far"])
    if not 0.05 * vdd < half < 0.5 * vdd:
        raise BenchError(f"far swing of {2 * half:.3f} V in the parameter file")
    pad = {(own, far): hybrid[f"pad_{'high' if own else 'low'}"] + (2 * far - 1) * half
           for own in (0, 1) for far in (0, 1)}
    ref = {own: hybrid[f"ref_{'high' if own else 'low'}"] for own in (0, 1)}
    return pad, ref


def load_params(corner):
    path = spice.ROOT / "duplex" / "data" / f"{corner}.json"
    if not path.is_file():
        raise BenchError(f"no model parameter file {path}")
    return json.loads(path.read_text())


# STIMULUS

def instants_from_phases(phases, start, stop):
    """(slicer, time) of every instant from start to stop, each slicer one a word at its phase."""
    out = []
    for k, phase in phases.items():
        first = start + (phase - start) % WORD
        out += [(k, s) for s in np.arange(first, stop, WORD)]
    return sorted(out, key=lambda pair: pair[1])


def entries(own, far, slicers):
    """Times the pad reaches ground from each other state, by slicer: {(slicer, (own, far)): count}."""
    counts = {}
    for n in range(1, len(own)):
        if own[n] == 0 and far[n] == 0:
            key = (slicers[n], (int(own[n - 1]), int(far[n - 1])))
            counts[key] = counts.get(key, 0) + 1
    return counts


def ramp_points(times, levels, initial, shift):
    """Breakpoints of a level that steps to levels[n] over EDGE centred on times[n] - shift."""
    points = [(0.0, initial)]
    value = initial
    for when, level in zip(times, levels):
        if level != value:
            centre = when - shift
            points += [(centre - EDGE / 2, value), (centre + EDGE / 2, level)]
            value = level
    return points + [(points[-1][0] + 1e-6, value)]


def sample(points, grid):
    t, y = zip(*points)
    return np.interp(grid, t, y)


def pwl(grid, values):
    return " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in zip(grid, values))


def stimulus(instants, own, far, pad_levels, ref_levels, vdd):
    """Pad and ref sources: far bit n centred on instant n, own bit n from instant n on."""
    times = np.array([s for _, s in instants])
    far_times = times - UI / 2
    own_pad = ramp_points(times, own, own[0], PAD_DELAY)
    own_ref = ramp_points(times, own, own[0], REF_DELAY)
    far_pad = ramp_points(far_times, far, far[0], PAD_DELAY)
    grid = np.unique([t for points in (own_pad, own_ref, far_pad) for t, _ in points])

    low, high = pad_levels[(0, 0)], pad_levels[(1, 0)]
    swing = pad_levels[(0, 1)] - pad_levels[(0, 0)]
    pad = low + (high - low) * sample(own_pad, grid) + swing * sample(far_pad, grid)
    ref = ref_levels[0] + (ref_levels[1] - ref_levels[0]) * sample(own_ref, grid)
    return source_lines(grid, pad, ref, vdd)


def source_lines(grid, pad, ref, vdd):
    fclk = f"pulse(0 {vdd} 200p 125p 125p {UI - 125e-12:.4g} {2 * UI:.4g})"
    lines = [f"vfclk fclk_s 0 {fclk}",
             f"vpad pad_s 0 pwl({pwl(grid, pad)})",
             f"vref ref_s 0 pwl({pwl(grid, ref)})"]
    lines += code_lines(vdd)
    return "\n".join(lines) + "\n"


def code_lines(vdd):
    lines = []

    def bus(prefix, value):
        for bit in range(5, -1, -1):
            level = vdd if (value >> bit) & 1 else 0.0
            lines.append(f"v{prefix}{bit} {prefix}{bit}_s 0 dc {level}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 1k")

    bus("code", DELAY_CODE)
    for k in range(4):
        bus(f"tn{k}", TRIM_CODE)
        bus(f"tp{k}", TRIM_CODE)
    return lines


# WAVEFORM ANALYSIS

def read_run(path):
    t, v = read_wrdata(path, single_scale=True)
    missing = [name for name in VECTORS if name not in v]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return t, v


def clock_instants(t, v, vdd, after):
    """(slicer, time) of every rising receive phase at VDD/2 after a time, in order."""
    out = [(k, s) for k in range(4) for s in measure.crossings(t, v[f"v(ck{k}r)"], vdd / 2, "rise") if s > after]
    return sorted(out, key=lambda pair: pair[1])


def phases(t, v, vdd, after):
    """Each phase's instant modulo a word, from the clock run; the phases must be UI apart."""
    found = {}
    for k, s in clock_instants(t, v, vdd, after):
        found.setdefault(k, []).append(s)
    if sorted(found) != [0, 1, 2, 3] or min(len(x) for x in found.values()) < 2:
        raise BenchError("the clock run gave fewer than two instants on some phase")
    out = {}
    for k, times in found.items():
        times = np.array(times)
        spread = np.ptp(np.diff(times))
        # the solver's steps move single edges by a picosecond or two
        if spread > 5e-12 or abs(np.median(np.diff(times)) - WORD) > 2e-12:
            raise BenchError(f"ck{k}r is not one word a period ({spread * 1e12:.1f} ps spread)")
        out[k] = float(np.median(times % WORD))
    ordered = sorted(out.values())
    gaps = np.diff(ordered + [ordered[0] + WORD])
    if np.any(np.abs(gaps - UI) > 50e-12):
        raise BenchError(f"the phases are {', '.join(f'{g * 1e12:.0f}' for g in gaps)} ps apart")
    return out


def placement(t, v, instants):
    """Worst far crossing (pad minus ref through zero) from UI/2 before its instant, and worst
    own edge (ref through its middle) from its instant, over the instants given."""
    times = np.array([s for _, s in instants])
    lo, hi = times[0] - UI, times[-1]
    diff = v["v(pad)"] - v["v(ref)"]
    far = np.concatenate([measure.crossings(t, diff, 0.0, edge) for edge in ("rise", "fall")])
    far = far[(far > lo) & (far < hi)]
    ref = v["v(ref)"][(t > lo) & (t < hi)]
    middle = 0.5 * (ref.max() + ref.min())
    own = np.concatenate([measure.crossings(t, v["v(ref)"], middle, edge) for edge in ("rise", "fall")])
    own = own[(own > lo) & (own < hi)]
    if far.size == 0 or own.size == 0:
        raise ValueError("no far crossing or no own edge among the instants")
    marks = times - UI / 2
    far_offset = np.array([e - marks[np.argmin(np.abs(marks - e))] for e in far])
    own_offset = np.array([e - times[np.argmin(np.abs(times - e))] for e in own])
    return far_offset, own_offset


def decisions(t, v, vdd, instants):
    """Every decision whose slicer clocks again within the run.

    A decision's bit is the sign of pad minus ref a quarter UI after its instant, where the
    own edge has passed and the far bit stands, and it counts as at the low common mode when
    the pad is then below VDD/8. q is read at the slicer's next instant, where it must be
    within SETTLED of a rail on the bit's side. Where q changes, its delay is from the
    instant to its last VDD/2 crossing before the next instant.
    """
    rows = []
    by_slicer = {}
    for k, s in instants:
        by_slicer.setdefault(k, []).append(s)
    for k, times in by_slicer.items():
        q = v[f"v(q{k})"]
        for s, following in zip(times, times[1:]):
            middle = s + UI / 4
            pad = value_at(t, v["v(pad)"], [middle])[0]
            bit = int(pad > value_at(t, v["v(ref)"], [middle])[0])
            before, after = value_at(t, q, [s, following])
            settled = after < SETTLED * vdd or after > (1 - SETTLED) * vdd
            value = int(after > vdd / 2)
            delay = None
            if value != int(before > vdd / 2):
                edges = np.concatenate([measure.crossings(t, q, vdd / 2, edge) for edge in ("rise", "fall")])
                edges = edges[(edges > s) & (edges < following)]
                if edges.size == 0:
                    raise ValueError(f"q{k} changes between {s * 1e9:.3f} and {following * 1e9:.3f} ns "
                                     "without a crossing")
                delay = float(edges.max() - s)
            rows.append({"slicer": k, "instant": s, "bit": bit, "low": pad < vdd / 8,
                         "wrong": (not settled) or value != bit, "delay": delay})
    return sorted(rows, key=lambda row: row["instant"])


def summary(rows):
    """Error counts and clock-to-q figures, worst and median at the low common mode and at the others."""
    if not rows:
        raise ValueError("no decision to judge")
    out = {"decisions": len(rows), "decisions_low": sum(row["low"] for row in rows),
           "errors": sum(row["wrong"] for row in rows),
           "errors_low": sum(row["wrong"] and row["low"] for row in rows)}
    delays = {}
    for group, low in (("low", True), ("other", False)):
        values = [row["delay"] for row in rows if row["low"] == low and row["delay"] is not None]
        if not values:
            raise ValueError(f"no decision changed q at the {group} common mode{'s' if not low else ''}")
        delays[group] = values
        out[f"decision_{group}_ps"] = 1e12 * max(values)
        out[f"decision_{group}_median_ps"] = 1e12 * float(np.median(values))
    out["decision_ps"] = max(out["decision_low_ps"], out["decision_other_ps"])
    return out


def analyse(path, vdd, start):
    """Figures of a data run from its waveform file, decisions from the first instant after start."""
    t, v = read_run(path)
    instants = clock_instants(t, v, vdd, start)
    instants = [(k, s) for k, s in instants if s < t[-1]]
    if len(instants) < 8:
        raise ValueError(f"{len(instants)} instants after {start * 1e9:.3f} ns")
    rows = decisions(t, v, vdd, instants)
    out = summary(rows)
    far_offset, own_offset = placement(t, v, instants)
    out["far_offset_ps"] = 1e12 * float(np.max(np.abs(far_offset)))
    out["own_offset_ps"] = 1e12 * float(np.max(np.abs(own_offset)))
    return out, rows


def check_placement(figures):
    """The run only stands for the lane when its edges sit where the lane's do."""
    if figures["far_offset_ps"] > FAR_LIMIT * 1e12:
        raise BenchError(f"far crossings up to {figures['far_offset_ps']:.1f} ps from UI/2 before the instants")
    if figures["own_offset_ps"] > OWN_LIMIT * 1e12:
        raise BenchError(f"own edges up to {figures['own_offset_ps']:.1f} ps from the instants")


# RUN FOLDER

def setup_from_environment(args):
    if os.environ.get("SIGNOFF_NETLIST"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        missing = [cell for cell in CELLS if f".subckt {cell} " not in cells.lower()]
        if missing:
            raise BenchError(f"the sign-off netlist lacks {', '.join(missing)}")
        return folder, header, cells, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    folder = Path(args.folder or f"build/slicer_lane/{args.corner}")
    parts = []
    for cell in CELLS:
        path = spice.ROOT / f"build/netlist/{cell}.spice"
        if not path.exists():
            raise BenchError(f"missing netlist {path}: run make netlist")
        parts.append(uncomment_top(path.read_text()))
    return folder, spice.corner_header(args.corner), "\n".join(parts), spice.CORNERS[args.corner]["vdd"], args.corner


def run_deck(folder, header, cells, stim, tstop):
    folder = spice.prepare_folder(folder)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    (folder / "stimulus.inc").write_text(stim)
    deck = spice.expand_root((spice.ROOT / "benches/slicer_lane.sp").read_text())
    deck = deck.replace("{tstep}", "2p").replace("{tstop}", f"{tstop * 1e9:.3f}n")
    deck = deck.replace("{tmax}", f"{TMAX * 1e12:g}p")
    (folder / "slicer_lane.sp").write_text(deck)
    spice.run(folder, "slicer_lane.sp")
    return folder / "slicer_lane.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The four data slicers on the lane's receive clock and levels.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder, header, cells, vdd, corner = setup_from_environment(args)
    pad_levels, ref_levels = lane_levels(load_params(corner), vdd)
    for (own, far), level in sorted(pad_levels.items()):
        print(f"pad_{own}{far}_v = {level:.4f}")
    print(f"ref_0_v = {ref_levels[0]:.4f}\nref_1_v = {ref_levels[1]:.4f}")

    # CLOCK RUN
    # pad and ref held at the data run's first levels, so both runs start from one operating point
    own, far = prbs7(BITS, SEED_OWN), prbs7(BITS, SEED_FAR)
    stim = stimulus([(0, 1.0)], own[:1], far[:1], pad_levels, ref_levels, vdd)
    t, v = read_run(run_deck(folder / "clock", header, cells, stim, CLOCK_STOP))
    found = phases(t, v, vdd, SETTLE - WORD)
    for k in range(4):
        print(f"ck{k}r_phase_ps = {found[k] * 1e12:.2f}")

    # DATA RUN
    instants = instants_from_phases(found, SETTLE, SETTLE + BITS * UI)[:BITS]
    counts = entries(own, far, [k for k, _ in instants])
    fewest = min(counts.get((k, state), 0) for k in range(4) for state in ((0, 1), (1, 0), (1, 1)))
    if fewest < ENTRIES:
        raise BenchError(f"the pad reaches ground only {fewest} times from some state on some slicer")
    stim = stimulus(instants, own, far, pad_levels, ref_levels, vdd)
    tstop = instants[-1][1] + WORD + 0.1e-9
    path = run_deck(folder / "data", header, cells, stim, tstop)
    figures, rows = analyse(path, vdd, instants[1][1] - UI / 4)
    for row in rows:
        if row["wrong"]:
            print(f"wrong: slicer {row['slicer']} at {row['instant'] * 1e9:.3f} ns, bit {row['bit']}, "
                  f"{'low' if row['low'] else 'other'} common mode")
    print(f"entries_min = {fewest}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    check_placement(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, ValueError) as error:
        print(f"slicer_lane: {error}", file=sys.stderr)
        sys.exit(1)
