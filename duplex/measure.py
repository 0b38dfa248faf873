import numpy as np

from duplex.waves import value_at


def _trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("t and y must be 1-D, of equal length and at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("t and y must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, y


def _bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.uint8)


def _events(name, times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of times")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must be finite and increasing")
    return times


# WAVEFORMS

def crossings(t, y, level, edge):
    """Times at which y crosses level on a rising or falling edge.

    A sample above level counts as high and any other sample as low, and each
    crossing is placed by linear interpolation between the two samples around it.
    """
    t, y = _trace(t, y)
    high = y > level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t0, t1 = t[index], t[index + 1]
    y0, y1 = y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def decide(t, y, instants, threshold):
    """Bits of y at instants, 1 where the interpolated value is above threshold."""
    t, y = _trace(t, y)
    return (value_at(t, y, instants) > threshold).astype(np.uint8)


# BIT ERRORS

def align_and_compare(sent, received, max_lag, expected=None):
    """Align received bits on sent bits and count the errors.

    received[lag + k] is compared with sent[k] for every lag from 0 to
    max_lag, and the lag with the fewest errors wins (the smaller on a tie).
    A bit that was expected but not compared counts as an error, so
    errors = mismatches + (expected - compared). expected defaults to
    len(sent). Returns (errors, compared, lag).
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if isinstance(max_lag, bool) or not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise ValueError(f"max_lag must be a non-negative integer, got {max_lag!r}")
    if expected is None:
        expected = sent.size
    if isinstance(expected, bool) or not isinstance(expected, (int, np.integer)) \
            or not 0 < expected <= sent.size:
        raise ValueError(f"expected must be 1..{sent.size}, got {expected}")

    best = None
    for lag in range(max_lag + 1):
        compared = min(expected, received.size - lag)
        if compared < 0:
            break
        mismatches = int(np.count_nonzero(sent[:compared] != received[lag:lag + compared]))
        errors = mismatches + expected - compared
        if best is None or errors < best[0]:
            best = (errors, compared, lag)
    return best


# EYE AND ECHO

def eye_height(diff_samples, far_bits):
    """Eye at the sampling instants: lowest far-1 sample less highest far-0 sample.

    The result is in the unit of the samples and negative when the eye is closed.
    """
    samples = np.asarray(diff_samples, dtype=float)
    far_bits = _bits("far_bits", far_bits)
    if samples.shape != far_bits.shape:
        raise ValueError("diff_samples and far_bits must have the same length")
    if not np.all(np.isfinite(samples)):
        raise ValueError("diff_samples must be finite")
    ones = samples[far_bits == 1]
    zeros = samples[far_bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the eye needs samples of both far bits")
    return float(np.min(ones) - np.max(zeros))


def worst_eye_height(samples_by_slicer, far_bits_by_slicer):
    """Smallest eye over the slicers, returned as (eye height, slicer index)."""
    if len(samples_by_slicer) == 0 or len(samples_by_slicer) != len(far_bits_by_slicer):
        raise ValueError("need one set of samples and far bits for every slicer")
    heights = [eye_height(samples, bits)
               for samples, bits in zip(samples_by_slicer, far_bits_by_slicer)]
    slicer = int(np.argmin(heights))
    return heights[slicer], slicer


def echo_peak(diff_samples, own_bits_at_instant, static_high, static_low, own_edge_at_instant):
    """Peak residual echo with the far end quiet.

    Each sample is taken relative to the static level measured with the own
    driver held at the same bit, as the trim search sees it. Where the own bit
    is changing at the instant, the static level that leaves the larger
    residue is used. No data mean is removed, because a mean over PRBS7 would
    halve the echo at the own edges.
    """
    samples = np.asarray(diff_samples, dtype=float)
    own = _bits("own_bits_at_instant", own_bits_at_instant)
    edge = np.asarray(own_edge_at_instant)
    if edge.dtype != bool:
        edge = _bits("own_edge_at_instant", edge).astype(bool)
    if not samples.shape == own.shape == edge.shape:
        raise ValueError("samples, own bits and own edges must have the same length")
    high = np.broadcast_to(np.asarray(static_high, dtype=float), samples.shape)
    low = np.broadcast_to(np.asarray(static_low, dtype=float), samples.shape)
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise ValueError("samples and static levels must be finite")

    residue = np.abs(samples - np.where(own == 1, high, low))
    at_edge = np.maximum(np.abs(samples - high), np.abs(samples - low))
    residue = np.where(edge, at_edge, residue)
    return float(np.max(residue))


# LATENCY

def tx_latency(t_select, bits, t_pad, ui):
    """Worst delay from a bit's select edge to its own pad crossing.

    bits holds the bit sent before the first select edge and then the bit of
    every select edge, so the n-th pad crossing belongs to the n-th change of
    bits. Each delay must lie between 0 and one UI. A longer path is an error,
    never paired with the next bit's select edge.
    """
    t_select = _events("t_select", t_select)
    bits = _bits("bits", bits)
    if bits.size != t_select.size + 1:
        raise ValueError(f"{bits.size} bits for {t_select.size} select edges, expected one more")
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    if changes.size == 0:
        raise ValueError("the bits never change, so no pad crossing can be paired")
    t_pad = _events("t_pad", t_pad)
    if t_pad.size != changes.size:
        raise ValueError(f"{t_pad.size} pad crossings for {changes.size} bit changes")
    delays = t_pad - t_select[changes]
    outside = (delays <= 0) | (delays >= ui)
    if np.any(outside):
        index = int(np.argmax(outside))
        raise ValueError(f"TX: the pad crossing at {t_pad[index]:g} s is {delays[index]:g} s after "
                         f"its select edge, outside 0 to 1 UI")
    return float(np.max(delays))


def rx_latency(t_cross, t_instant, slicer, t_q, ui):
    """Worst delay from a far crossing to the SR-latch output of the slicer that decides it.

    A crossing is decided at the first sampling instant after it, which must
    come within one UI. That slicer's q (t_q[slicer]) changes at its first edge
    after the instant and before the same slicer's next instant. A crossing
    whose slicer keeps its output gives no delay, and at least one must.
    """
    t_cross = _events("t_cross", t_cross)
    t_instant = _events("t_instant", t_instant)
    slicer = np.asarray(slicer)
    if slicer.shape != t_instant.shape or not np.issubdtype(slicer.dtype, np.integer):
        raise ValueError("slicer must give an integer for every instant")
    if np.any(slicer < 0) or np.any(slicer >= len(t_q)):
        raise ValueError(f"slicer index outside 0 to {len(t_q) - 1}")
    edges = [np.asarray(q, dtype=float) for q in t_q]

    delays = []
    for cross in t_cross:
        index = int(np.searchsorted(t_instant, cross, side="right"))
        if index == t_instant.size or t_instant[index] - cross >= ui:
            raise ValueError(f"RX: no sampling instant within one UI of the crossing at {cross:g} s")
        instant, own = t_instant[index], slicer[index]
        later = t_instant[index + 1:][slicer[index + 1:] == own]
        if later.size == 0:
            continue
        changes = edges[own][(edges[own] > instant) & (edges[own] < later[0])]
        if changes.size:
            delays.append(changes[0] - cross)
    if not delays:
        raise ValueError("RX: no slicer output changed after any crossing")
    return float(np.max(delays))


# ENERGY

def energy_pj_per_bit(t, i_supply, vdd, t0, t1, bits_per_second):
    """Energy per bit in pJ from the supply current over [t0, t1].

    i_supply is ngspice's current of the supply's voltage source, which is
    negative when the source delivers power, so the power drawn is -vdd * i.
    vdd is a number or a waveform on t.
    """
    t, i_supply = _trace(t, i_supply)
    power = -np.broadcast_to(np.asarray(vdd, dtype=float), t.shape) * i_supply
    if not np.all(np.isfinite(power)):
        raise ValueError("vdd must be finite")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s must lie within the data "
                         f"({t[0]:g} to {t[-1]:g} s) and be non-empty")
    if not bits_per_second > 0:
        raise ValueError(f"bit rate must be positive, got {bits_per_second!r}")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    powers = np.concatenate((value_at(t, power, [t0]), power[inside], value_at(t, power, [t1])))
    energy = np.sum(0.5 * (powers[1:] + powers[:-1]) * np.diff(times))
    mean_power = energy / (t1 - t0)
    return float(mean_power / bits_per_second * 1e12)
