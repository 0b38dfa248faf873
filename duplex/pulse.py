import numpy as np

from duplex import channel

# Every source drives its port through 50 ohm and every other port ends in 50 ohm, so the
# wave launched is half the source and the voltage at the near pad (a0) is S times it.
BAND = 25e9   # Hz; the 24-section ladder loses precision near its cut-off, so S is taken as zero above this

TRANSFER = {"far": channel.B0, "next1": channel.A1, "next2": channel.A2,
            "fext1": channel.B1, "fext2": channel.B2}


def trapezoid_spectrum(f, width, edge, launch):
    """Spectrum of a unit pulse with linear edges, 50 % points width apart, starting to rise at launch."""
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * (launch + (width + edge) / 2))


def channel_pulses(swing, ui, dt, count, edge, launch, record=16384):
    """Near-pad voltage for a one-UI pulse from each source, by an inverse FFT of the ladder's S.

    Times are in seconds. The own entry is the near pad itself with its own driver as the
    source, which is (1 + S11) times the wave launched. Returns {name: samples}, each
    count long, one every dt from 0.
    """
    f = np.arange(record // 2 + 1) / (record * dt)
    s = np.zeros((f.size, 6, 6), dtype=complex)
    inside = f <= BAND
    s[inside] = channel.model().network(f[inside]).s
    spectrum = swing / 2 * trapezoid_spectrum(f, ui, edge, launch)
    out = {"own": np.fft.irfft((1 + s[:, channel.A0, channel.A0]) * spectrum, n=record)[:count] / dt}
    for name, port in TRANSFER.items():
        out[name] = np.fft.irfft(s[:, channel.A0, port] * spectrum, n=record)[:count] / dt
    return out


def step_level(name, swing):
    """Final value of each response to a step of swing (V), from S at DC."""
    s = channel.model().network(0.0).s[0]
    port = channel.A0 if name == "own" else TRANSFER[name]
    gain = 1 + s[channel.A0, channel.A0] if name == "own" else s[channel.A0, port]
    return float(np.real(gain)) * swing / 2


def first_crossing(samples, dt, level):
    """Time of the first rise through level, interpolated."""
    above = np.flatnonzero(np.asarray(samples) > level)
    if above.size == 0 or above[0] == 0:
        raise ValueError("the record never rises through the level")
    i = above[0]
    return (i - 1 + (level - samples[i - 1]) / (samples[i] - samples[i - 1])) * dt
