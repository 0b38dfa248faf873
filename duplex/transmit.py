import argparse
import os
import sys
from pathlib import Path

import numpy as np

from duplex.measure import crossings
from duplex.waves import read_wrdata, value_at

UI = 0.8e-9
WORD = 4 * UI


class MeasureError(ValueError):
    pass


def _first_after(times, start, limit, what):
    later = times[(times > start) & (times <= start + limit)]
    if later.size == 0:
        raise MeasureError(f"{what}: no crossing within {limit * 1e12:.0f} ps of {start:g} s")
    return float(later[0])


# SELECT EDGES AND WINDOWS

def select_edges(t, clocks, level, start=0.0, stop=None):
    """Rising crossings of the four phases as (time, phase), in time order.

    The phases must follow 0, 1, 2, 3 about one UI apart, which is what the
    windows of a 4:1 serialiser need.
    """
    if len(clocks) != 4:
        raise MeasureError("need four clock phases")
    stop = t[-1] if stop is None else stop
    edges = [(float(time), phase) for phase, clock in enumerate(clocks)
             for time in crossings(t, clock, level, "rise") if start <= time <= stop]
    edges.sort()
    if len(edges) < 8:
        raise MeasureError(f"only {len(edges)} select edges between {start:g} and {stop:g} s")
    for (time, phase), (next_time, next_phase) in zip(edges, edges[1:]):
        if next_phase != (phase + 1) % 4:
            raise MeasureError(f"phase {next_phase} follows phase {phase} at {next_time:g} s")
        if not 0.75 * UI < next_time - time < 1.25 * UI:
            raise MeasureError(f"select edges {time:g} and {next_time:g} s are not one UI apart")
    return edges


def window_bits(t, y, edges, threshold):
    """Bit of y at the middle of each window, a window running from its select edge for one UI."""
    middles = [time + UI / 2 for time, _ in edges]
    return (value_at(t, y, middles) > threshold).astype(np.uint8)


def applied_bits(t, data, first_word, words, supply):
    """The serial stream that the data inputs ask for: d0 d1 d2 d3 of each word, sampled mid-word."""
    if len(data) != 4:
        raise MeasureError("need four data inputs")
    bits = []
    for word in range(words):
        middle = first_word + (word + 0.5) * WORD
        for wave in data:
            level = value_at(t, wave, [middle])[0]
            if 0.1 * supply < level < 0.9 * supply:
                raise MeasureError(f"data input between levels at {middle:g} s")
            bits.append(1 if level > supply / 2 else 0)
    return np.array(bits, dtype=np.uint8)


def align_words(sent, bits):
    """Errors of the sent stream against the applied words, at a whole-word lag.

    The stream starts on a ck0 window, so only a lag of whole words keeps d0 on
    window 0. Returns (errors, bits compared, lag in bits).
    """
    best = None
    for word_lag in range(len(sent) // 4):
        shifted = sent[4 * word_lag:]
        count = min(len(shifted), len(bits))
        if count < 4:
            break
        errors = int(np.count_nonzero(shifted[:count] != bits[:count]))
        if best is None or errors < best[0]:
            best = (errors, count, 4 * word_lag)
    if best is None:
        raise MeasureError("too few bits to compare")
    return best


# DELAYS

def transition_delays(t, y, level, edges, bits):
    """Delay from each select edge to the crossing of y that it causes.

    bits are the window bits (one per edge), and a delay is taken wherever a
    window's bit differs from the one before. Returns a list of
    (phase, "rise" or "fall", delay).
    """
    if len(bits) != len(edges):
        raise MeasureError("one bit per select edge is needed")
    rises = crossings(t, y, level, "rise")
    falls = crossings(t, y, level, "fall")
    delays = []
    for index in range(1, len(edges)):
        if bits[index] == bits[index - 1]:
            continue
        time, phase = edges[index]
        way = "rise" if bits[index] else "fall"
        crossing = _first_after(rises if way == "rise" else falls, time, UI, f"{way} after phase {phase}")
        delays.append((phase, way, crossing - time))
    return delays


def worst_delay(delays):
    if not delays:
        raise MeasureError("no transitions")
    return max(delay for _, _, delay in delays)


def rise_fall_difference(delays):
    """Largest |mean rise delay - mean fall delay| over the phases.

    Every phase must have at least one rise and one fall.
    """
    worst = None
    for phase in range(4):
        rise = [d for p, way, d in delays if p == phase and way == "rise"]
        fall = [d for p, way, d in delays if p == phase and way == "fall"]
        if not rise or not fall:
            raise MeasureError(f"phase {phase} lacks a rise or a fall")
        difference = abs(np.mean(rise) - np.mean(fall))
        worst = difference if worst is None else max(worst, difference)
    return float(worst)


def settled_middle(t, y, edges, bits):
    """Halfway between the settled high and low levels of y.

    A level is taken at the end of every window whose bit equals the bit before it.
    """
    ends = [(edges[i][0] + UI * 0.95, bits[i]) for i in range(1, len(edges)) if bits[i] == bits[i - 1]]
    high = [value_at(t, y, [time])[0] for time, bit in ends if bit == 1]
    low = [value_at(t, y, [time])[0] for time, bit in ends if bit == 0]
    if not high or not low:
        raise MeasureError("no settled high or low level")
    return (float(np.median(high)) + float(np.median(low))) / 2


def runt(t, y, edges, bits, supply):
    """Largest move of y towards the other level around a select edge between equal bits."""
    worst = 0.0
    for index in range(1, len(edges)):
        if bits[index] != bits[index - 1]:
            continue
        time = edges[index][0]
        inside = (t >= time - 0.25 * UI) & (t <= time + 0.375 * UI)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"too few samples around {time:g} s")
        excursion = supply - np.min(y[inside]) if bits[index] else np.max(y[inside])
        worst = max(worst, float(excursion))
    return worst


def retime_margin(t, retimed, edges, level):
    """Least distance of a retimed bit's change from its own select window.

    r_k may change only after window k closes (the next phase's select edge)
    and before it opens again.
    """
    worst = None
    for phase, wave in enumerate(retimed):
        opens = np.array([time for time, p in edges if p == phase])
        closes = np.array([edges[i + 1][0] for i in range(len(edges) - 1) if edges[i][1] == phase])
        changes = np.sort(np.concatenate([crossings(t, wave, level, "rise"),
                                          crossings(t, wave, level, "fall")]))
        changes = changes[(changes > closes[0]) & (changes < opens[-1])] if closes.size else changes[:0]
        for change in changes:
            close = closes[closes < change].max()
            opening = opens[opens > change].min()
            margin = min(change - close, opening - change)
            worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasureError("no retimed bit changed between windows")
    return float(worst)


# PAD AND REPLICA STEPS

def step_times(t, y, start, settled, way):
    """20, 50 and 80 % times of one step of y, on its own swing.

    The swing runs from y at start to y half a UI after the step's midpoint,
    the midpoint being halfway to y at settled.
    """
    before = value_at(t, y, [start])[0]
    level = (before + value_at(t, y, [settled])[0]) / 2
    middle = _first_after(crossings(t, y, level, way), start, settled - start, f"{way} midpoint")
    after = value_at(t, y, [middle + UI / 2])[0]
    if abs(after - before) < 0.1 * np.max(np.abs(y)):
        raise MeasureError(f"no {way} step after {start:g} s")
    found = []
    for fraction in (0.2, 0.5, 0.8):
        crossing = before + fraction * (after - before)
        found.append(_first_after(crossings(t, y, crossing, way), start, settled - start,
                                  f"{way} {fraction:.0%}"))
    return tuple(found)


def replica_skew(pad_times, ref_times):
    """Largest 50 % skew of ref against pad over the steps, either sign."""
    if len(pad_times) == 0 or len(pad_times) != len(ref_times):
        raise MeasureError("need the same steps on pad and ref")
    return max(abs(ref[1] - pad[1]) for pad, ref in zip(pad_times, ref_times))


def mean_power(t, current, supply, start, stop):
    """Power drawn from a supply between start and stop, from the source's current."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((value_at(t, current, [start]), current[inside], value_at(t, current, [stop])))
    average = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)
    if average >= 0:
        raise MeasureError("the supply delivers no power")
    return float(-average * supply)


# BENCHES

def _vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"no vector {name} in the waveforms")
    return vectors[name]


def ser4_figures(path, first_word=0.7e-9, words=11, settle=6.4e-9):
    t, v = read_wrdata(path, single_scale=True)
    supply = float(np.median(_vector(v, "v(vmain)")[t > settle]))
    half = supply / 2
    clocks = [_vector(v, f"v(ck{k})") for k in range(4)]
    so = _vector(v, "v(so)")
    pad = _vector(v, "v(pad)")

    # windows from the first ck0 edge after settling
    edges = select_edges(t, clocks, half, settle, t[-1] - UI)
    while edges[0][1] != 0:
        edges.pop(0)
    bits = window_bits(t, so, edges, half)

    # order of the bits sent
    sent = applied_bits(t, [_vector(v, f"v(d{k})") for k in range(4)], first_word, words, supply)
    errors, compared, _ = align_words(sent, bits)
    ok = int(errors == 0 and compared >= 24)

    # select edge to so and to the pad
    so_delays = transition_delays(t, so, half, edges, bits)
    pad_delays = transition_delays(t, pad, settled_middle(t, pad, edges, bits), edges, bits)
    retimed = [_vector(v, f"v(xdut.r{k})") for k in range(4)]
    return {
        "ser4_delay_ps": worst_delay(so_delays) * 1e12,
        "ser4_rise_fall_ps": rise_fall_difference(so_delays) * 1e12,
        "ser4_runt_mv": runt(t, so, edges, bits, supply) * 1e3,
        "ser4_margin_ps": retime_margin(t, retimed, edges, half) * 1e12,
        "ser4_ok": ok,
        "tx_delay_ps": worst_delay(pad_delays) * 1e12,
        "tx_rise_fall_ps": rise_fall_difference(pad_delays) * 1e12,
    }


def edges_figures(path, steps=((1.5e-9, 5.4e-9, "rise"), (5.5e-9, 9.4e-9, "fall")),
                  power_window=(1.5e-9, 9.5e-9)):
    t, v = read_wrdata(path, single_scale=True)
    supply = float(np.median(_vector(v, "v(vmain)")[t > steps[0][0]]))
    pad = _vector(v, "v(pad)")
    ref = _vector(v, "v(ref)")
    pad_times = [step_times(t, pad, start, settled, way) for start, settled, way in steps]
    ref_times = [step_times(t, ref, start, settled, way) for start, settled, way in steps]
    pad_edges = [(t80 - t20) for t20, _, t80 in pad_times]
    ref_edges = [(t80 - t20) for t20, _, t80 in ref_times]

    # predriver in to pre
    delays = []
    for start, settled, way in steps:
        t_in = _first_after(crossings(t, _vector(v, "v(in)"), supply / 2, way), start, settled - start, "in")
        t_pre = _first_after(crossings(t, _vector(v, "v(pre)"), supply / 2, way), t_in, UI, "pre")
        delays.append(t_pre - t_in)
    return {
        "pad_edge_min_ps": min(pad_edges) * 1e12,
        "pad_edge_max_ps": max(pad_edges) * 1e12,
        "rep_edge_ps": max(ref_edges) * 1e12,
        "replica_skew_ps": replica_skew(pad_times, ref_times) * 1e12,
        "predrv_ps": max(delays) * 1e12,
        "hybrid_mw": mean_power(t, _vector(v, "i(vhyb)"), supply, *power_window) * 1e3,
    }


BENCHES = {"ser4": ser4_figures, "edges": edges_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the transmit benches from their waveforms")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    path = Path(args.folder) / f"{args.bench}.txt"
    try:
        figures = BENCHES[args.bench](path)
    except ValueError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
