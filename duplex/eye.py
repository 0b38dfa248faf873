from dataclasses import dataclass

import numpy as np

from duplex import measure

SLICERS = 4
FAR_SOURCES = ("far", "fext1", "fext2")
SOURCES = ("own", "far", "next1", "next2", "fext1", "fext2")


def cursors(samples, dt, start, ui):
    """Samples of a pulse record at start + m ui, for every m whose instant lies inside the record.

    Returns (m, h). A record begins at its launch, so nothing comes before it.
    """
    samples = np.asarray(samples, dtype=float)
    span = (samples.size - 1) * dt
    first = int(np.ceil(-start / ui - 1e-9))
    last = int(np.floor((span - start) / ui + 1e-9))
    m = np.arange(first, last + 1)
    h = np.interp(start + m * ui, np.arange(samples.size) * dt, samples)
    return m, h


def cursor(m, h, index):
    hit = np.flatnonzero(m == index)
    return float(h[hit[0]]) if hit.size else 0.0


# SUPERPOSITION

@dataclass
class Superposed:
    height: float          # V, worst slicer
    slicer: int
    heights: list          # V, one a slicer
    levels: np.ndarray     # V, pad minus ref at every far bit's instant


def _stream(name, bits, count):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size != count:
        raise ValueError(f"{name}: expected {count} bits, got shape {bits.shape}")
    if not np.all(np.isin(bits, (0.0, 0.5, 1.0))):
        raise ValueError(f"{name}: bits must be 0, 1 or 0.5 (quiet)")
    return bits


def convolve(bits, m, h):
    """sum over m of bits[n - m] h[m], holding the first bit before the stream and the last after it."""
    before = max(int(m.max()), 0)
    after = max(-int(m.min()), 0)
    padded = np.concatenate([np.full(before, bits[0]), bits, np.full(after, bits[-1])])
    out = np.zeros(bits.size)
    for index, value in zip(m, h):
        start = before - index
        out += value * padded[start:start + bits.size]
    return out


def superpose(baseline, responses, sources, first_slicer=0):
    """Pad minus ref at every far bit's instant, and the eye of each slicer.

    baseline is pad minus ref with the own driver low and every other source quiet, so
    the own bits count from low and the others from quiet (0.5).
    """
    missing = [name for name in SOURCES if name not in sources]
    if missing:
        raise ValueError(f"no bits for {', '.join(missing)}")
    far = np.asarray(sources["far"], dtype=float)
    count = far.size
    if count == 0:
        raise ValueError("far: no bits")
    levels = np.full(count, float(baseline))
    for name in SOURCES:
        bits = _stream(name, sources[name], count)
        reference = 0.0 if name == "own" else 0.5
        m, h = responses[name]
        levels += convolve(bits - reference, m, h)

    # quiet far bits act as history but carry no eye
    slicer_of = (first_slicer + np.arange(count)) % SLICERS
    heights = []
    for k in range(SLICERS):
        chosen = (slicer_of == k) & (far != 0.5)
        heights.append(measure.eye_height(levels[chosen], far[chosen].astype(np.uint8)))
    slicer = int(np.argmin(heights))
    return Superposed(heights[slicer], slicer, heights, levels)


# PEAK DISTORTION

def echo_peak(m, h, static_step):
    """Largest own residue against the static level that the trims see.

    With c the own bit whose pair decides, the residue is
    sum over m of (o[n - m] - c) h[m] + c (A - static_step), A being the sum of h. Own
    bit n starts at the instant, so at an own edge either pair may decide and both
    are taken, as the lane's echo measurement does.
    """
    h0, h1 = cursor(m, h, 0), cursor(m, h, 1)
    free = h[(m != 0) & (m != 1)]
    rise, fall = np.sum(np.clip(free, 0, None)), np.sum(np.clip(-free, 0, None))
    dc_error = float(np.sum(h)) - static_step
    worst = 0.0
    for now in (0, 1):
        for before in (0, 1):
            for c in {now, before}:
                fixed = (now - c) * h0 + (before - c) * h1 + c * dc_error
                low, high = (-fall, rise) if c == 0 else (-rise, fall)
                worst = max(worst, abs(fixed + low), abs(fixed + high))
    return worst


@dataclass
class PeakDistortion:
    main: float           # V, far cursor at the instant
    isi: float            # V, closures of the eye from here on
    echo: float
    next: float
    fext: float
    offset: float
    slice_mode: float

    @property
    def open_before_offset(self):
        return self.main - self.isi - self.echo - self.next - self.fext - self.slice_mode

    @property
    def top(self):
        """Worst far-1 level above the trimmed threshold with no slicer offset."""
        return self.open_before_offset / 2

    @property
    def eye(self):
        return self.open_before_offset - self.offset

    @property
    def echo_peak(self):
        return self.echo / 2


def peak_distortion(responses, static_step, offset, slice_mode):
    """Worst eye around the trimmed threshold, as the sum of its closures.

    Far bits swing the level by half a cursor either side of quiet, where the trims
    put the threshold. Each neighbour does the same. offset and slice_mode move the
    threshold against the far levels and close both sides.
    """
    m, h = responses["far"]
    main = cursor(m, h, 0)
    isi = float(np.sum(np.abs(h[m != 0])))
    echo = 2 * echo_peak(*responses["own"], static_step)
    near = sum(float(np.sum(np.abs(responses[name][1]))) for name in ("next1", "next2"))
    far = sum(float(np.sum(np.abs(responses[name][1]))) for name in ("fext1", "fext2"))
    return PeakDistortion(main, isi, echo, near, far, 2 * abs(offset), 2 * abs(slice_mode))


def edges_inside(phases, heights, ui):
    """How far the worst-case eye's left and right edges sit inside the bit, (left, right).

    The eye is taken open around its highest point and each edge is the nearest
    zero crossing, interpolated. A closed eye gives half a UI each side.
    """
    phases = np.asarray(phases, dtype=float)
    heights = np.asarray(heights, dtype=float)
    centre = int(np.argmax(heights))
    if heights[centre] <= 0:
        return ui / 2, ui / 2

    def crossing(step):
        i = centre
        while 0 <= i + step < heights.size and heights[i + step] > 0:
            i += step
        j = i + step
        if not 0 <= j < heights.size:
            raise ValueError("the eye stays open to the end of the phase scan")
        return phases[i] + (phases[j] - phases[i]) * heights[i] / (heights[i] - heights[j])

    return float(crossing(-1)), float(ui - crossing(1))
