import argparse
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy import linalg, optimize

# LINE
LENGTH = 25e-3            # m
Z0 = 50.0                 # ohm, lossless limit
FLIGHT = 156e-12          # s, lossless limit
R_DC = 32.0 / LENGTH      # ohm/m
TAN_DELTA = 0.015
C_PAD = 150e-15           # F, pad and ESD at each end of each line
SEGMENTS = 24

L_EXT = Z0 * FLIGHT / LENGTH      # H/m
C_LINE = FLIGHT / (Z0 * LENGTH)   # F/m

# TARGETS AT 625 MHZ
F_NYQUIST = 625e6
S21_DB = -3.0
NEXT_DB = -30.0

# BRANCH CORNERS
SKIN_CORNERS = np.array([0.3e9, 1.5e9, 7.5e9])        # Hz, series R || L branches
DIELECTRIC_CORNERS = np.array([0.1e9, 1e9, 10e9])     # Hz, shunt R-C branches

# Lines run 1, 0, 2 across the package, so the victim (line 0) sits in the middle.
LINES = ("1", "0", "2")
PORTS = tuple(f"a{line}" for line in LINES) + tuple(f"b{line}" for line in LINES)
A1, A0, A2, B1, B0, B2 = range(6)


def db(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def skin_branches(onset):
    """Branch resistances (ohm/m) whose sum with R_DC follows R_DC sqrt(1 + f/onset).

    Only the real part is fitted. The branches are minimum phase, so the internal
    inductance comes out with them.
    """
    f = np.logspace(7, 10.3, 200)
    x = f[:, None] / SKIN_CORNERS
    basis = x**2 / (1 + x**2)
    target = R_DC * (np.sqrt(1 + f / onset) - 1)
    weight = 1 / (R_DC * np.sqrt(1 + f / onset))
    resistance, _ = optimize.nnls(basis * weight[:, None], target * weight)
    return resistance


def dielectric_fractions():
    """Split of every capacitance into a plain part and one R-C branch per corner.

    The target is the constant-loss-angle admittance j w C (j f / F_NYQUIST)^(-2 delta / pi),
    which keeps tan delta flat and is causal.
    """
    f = np.logspace(7, 10.5, 200)
    delta = np.arctan(TAN_DELTA)
    target = (1j * f / F_NYQUIST) ** (-2 * delta / np.pi)
    basis = np.hstack([np.ones((f.size, 1)), 1 / (1 + 1j * f[:, None] / DIELECTRIC_CORNERS)])
    fractions, _ = optimize.nnls(np.vstack([basis.real, basis.imag]),
                                 np.concatenate([target.real, target.imag]))
    return fractions


DIELECTRIC = dielectric_fractions()


class Channel:
    """Coupled RLGC ladder of the package trace, per metre unless stated."""

    def __init__(self, skin_onset, coupling):
        self.skin_onset = skin_onset
        self.coupling = coupling
        self.skin = skin_branches(skin_onset)

    # PER-LENGTH MATRICES
    def neighbours(self, lines):
        return np.eye(lines, k=1) + np.eye(lines, k=-1)

    def inductance(self, lines):
        return L_EXT * (np.eye(lines) + self.coupling * self.neighbours(lines))

    def capacitance(self, lines):
        """Maxwell matrix: every line sees C_LINE with its neighbours grounded."""
        return C_LINE * (np.eye(lines) - self.coupling * self.neighbours(lines))

    def resistance(self, f):
        x = 1j * f / SKIN_CORNERS
        return R_DC + np.sum(self.skin * x / (1 + x))

    def series(self, f, lines=3):
        """z = R(f) + j w L."""
        return self.resistance(f) * np.eye(lines) + 2j * np.pi * f * self.inductance(lines)

    def shunt(self, f, lines=3):
        """y = G(f) + j w C, with G carried by the dielectric branches."""
        spread = DIELECTRIC[0] + np.sum(DIELECTRIC[1:] / (1 + 1j * f / DIELECTRIC_CORNERS))
        return 2j * np.pi * f * spread * self.capacitance(lines)

    # CHAIN MATRICES
    def chain(self, f, lines=3, segments=SEGMENTS):
        """[V, I] at the near end from [V, I] at the far end, pads included.

        segments=None solves dV/dx = -z I, dI/dx = -y V exactly instead of the ladder.
        """
        unit = np.eye(lines)
        zero = np.zeros((lines, lines))

        def shunt(y):
            return np.block([[unit, zero], [y, unit]])

        def series(z):
            return np.block([[unit, z], [zero, unit]])

        z = self.series(f, lines)
        y = self.shunt(f, lines)
        pad = shunt(2j * np.pi * f * C_PAD * unit)
        if segments is None:
            line = linalg.expm(np.block([[zero, z * LENGTH], [y * LENGTH, zero]]))
        else:
            dx = LENGTH / segments
            section = shunt(y * dx / 2) @ series(z * dx) @ shunt(y * dx / 2)
            line = np.linalg.matrix_power(section, segments)
        return pad @ line @ pad

    def admittance(self, f, lines=3, segments=SEGMENTS):
        """Y matrix with the near-end ports first, currents into the line."""
        t = self.chain(f, lines, segments)
        a, b, c, d = t[:lines, :lines], t[:lines, lines:], t[lines:, :lines], t[lines:, lines:]
        b_inv = np.linalg.inv(b)
        return np.block([[d @ b_inv, c - d @ b_inv @ a], [-b_inv, b_inv @ a]])

    def network(self, f, lines=3, segments=SEGMENTS):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        y = np.array([self.admittance(fk, lines, segments) for fk in f])
        network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"),
                               s=skrf.network.y2s(y, Z0), z0=Z0)
        network.port_names = list(PORTS) if lines == 3 else ["a", "b"]
        return network

    # HYBRID AND TIMING FIGURES
    def input_impedance(self, f, pad=True):
        """Victim seen from a0 with 50 ohm at every other end.

        pad=False leaves out the near-end 150 fF, which the pad node already counts.
        """
        y = self.admittance(f)
        load = np.full(6, 1 / Z0, dtype=complex)
        load[A0] = 0 if pad else -2j * np.pi * f * C_PAD
        return np.linalg.inv(y + np.diag(load))[A0, A0]

    def flight_time(self, f=None):
        """Phase delay of one line at f, or the lossless limit for f=None."""
        if f is None:
            return LENGTH * np.sqrt(L_EXT * C_LINE)
        gamma = np.sqrt(self.series(f, 1)[0, 0] * self.shunt(f, 1)[0, 0])
        return gamma.imag * LENGTH / (2 * np.pi * f)


@lru_cache(maxsize=None)
def model():
    """The channel with skin onset and coupling fitted to S21_DB and NEXT_DB."""

    def miss(params):
        s = Channel(np.exp(params[0]), params[1]).network(F_NYQUIST).s[0]
        return [db(s[B0, A0]) - S21_DB, db(s[A0, A1]) - NEXT_DB]

    params, _, status, message = optimize.fsolve(miss, [np.log(1e9), 0.05],
                                                 xtol=1e-12, full_output=True)
    if status != 1 or np.max(np.abs(miss(params))) > 1e-6:
        raise RuntimeError(f"channel fit failed: {message}")
    return Channel(np.exp(params[0]), params[1])


def input_impedance(f, pad=True):
    return model().input_impedance(f, pad)


def flight_time(f=None):
    return model().flight_time(f)


# NETLIST
def ladder(channel, ports):
    """Element lines of one ladder; ports holds (line, near, far) for every line."""
    dx = LENGTH / SEGMENTS
    lines = len(ports)
    capacitance = channel.capacitance(lines) * dx
    branch_inductance = channel.skin * dx / (2 * np.pi * SKIN_CORNERS)
    out = []

    def node(line, j):
        name, near, far = ports[line]
        return near if j == 0 else far if j == SEGMENTS else f"n{name}_{j}"

    def capacitor(name, plus, minus, value):
        out.append(f"C{name} {plus} {minus} {DIELECTRIC[0] * value:.6g}")
        for k, (fraction, corner) in enumerate(zip(DIELECTRIC[1:], DIELECTRIC_CORNERS)):
            if fraction > 0:
                tau = 1 / (2 * np.pi * corner)
                out.append(f"RD{name}_{k} {plus} d{name}_{k} {tau / (fraction * value):.6g}")
                out.append(f"CD{name}_{k} d{name}_{k} {minus} {fraction * value:.6g}")

    for j in range(SEGMENTS + 1):
        out.append(f"* node {j}")
        share = 0.5 if j in (0, SEGMENTS) else 1.0

        # SHUNT
        for i, (name, _, _) in enumerate(ports):
            ground = capacitance[i].sum() * share
            capacitor(f"{name}_{j}", node(i, j), 0, ground)
            if j in (0, SEGMENTS):
                out.append(f"CP{name}_{j} {node(i, j)} 0 {C_PAD:.6g}")
        for i in range(lines - 1):
            mutual = -capacitance[i, i + 1] * share
            capacitor(f"M{ports[i][0]}{ports[i + 1][0]}_{j}", node(i, j), node(i + 1, j), mutual)
        if j == SEGMENTS:
            break

        # SERIES
        for i, (name, _, _) in enumerate(ports):
            tap = f"n{name}_{j}"
            out.append(f"R{name}_{j} {node(i, j)} {tap}r {R_DC * dx:.6g}")
            out.append(f"L{name}_{j} {tap}r {tap}s0 {L_EXT * dx:.6g}")
            for k, (resistance, inductance) in enumerate(zip(channel.skin * dx, branch_inductance)):
                end = node(i, j + 1) if k == len(SKIN_CORNERS) - 1 else f"{tap}s{k + 1}"
                out.append(f"RS{name}_{j}_{k} {tap}s{k} {end} {resistance:.6g}")
                out.append(f"LS{name}_{j}_{k} {tap}s{k} {end} {inductance:.6g}")
        for i in range(lines - 1):
            first, second = ports[i][0], ports[i + 1][0]
            out.append(f"K{first}{second}_{j} L{first}_{j} L{second}_{j} {channel.coupling:.6g}")
    return out


def netlist(channel):
    s = channel.network(F_NYQUIST).s[0]
    head = [
        "* Generated by `python3 -m duplex.channel`. Do not edit, change duplex/channel.py and run `make channel`.",
        f"* {LENGTH * 1e3:g} mm, Z0 {Z0:g} ohm, {FLIGHT * 1e12:g} ps, {SEGMENTS} segments.",
        f"* At {F_NYQUIST / 1e6:g} MHz: |S21| {db(s[B0, A0]):.2f} dB, NEXT {db(s[A0, A1]):.2f} dB, "
        f"FEXT {db(s[B0, A1]):.2f} dB.",
        "",
        f".subckt channel {' '.join(PORTS)}",
        *ladder(channel, [(line, f"a{line}", f"b{line}") for line in LINES]),
        ".ends channel",
        "",
        "* CLOCK WIRE",
        ".subckt wire a b",
        *ladder(channel, [("w", "a", "b")]),
        ".ends wire",
    ]
    return "\n".join(head) + "\n"


# REPORT
def summary(channel):
    r625 = channel.resistance(F_NYQUIST)
    rows = [
        f"skin onset          {channel.skin_onset / 1e9:.4f} GHz",
        f"R at 625 MHz        {r625.real * LENGTH:.2f} ohm, internal L {r625.imag / (2 * np.pi * F_NYQUIST) * LENGTH * 1e9:.2f} nH",
        f"coupling k          {channel.coupling:.4f} (K and Cm/C)",
        f"flight time         {channel.flight_time() * 1e12:.1f} ps lossless, {channel.flight_time(F_NYQUIST) * 1e12:.1f} ps at 625 MHz",
        "",
        "f (MHz)    |S21| dB  NEXT dB  FEXT dB  Zin (ohm)         Zin without near pad",
    ]
    for f in (0.0, 312.5e6, 625e6, 1.25e9, 2.5e9, 5e9):
        s = channel.network(f).s[0]
        with_pad = channel.input_impedance(f)
        without = channel.input_impedance(f, pad=False)
        rows.append(f"{f / 1e6:7.1f}  {db(s[B0, A0]):9.2f} {db(s[A0, A1]):8.2f} {db(s[B0, A1]):8.2f}"
                    f"  {with_pad.real:6.1f} {with_pad.imag:+6.1f}j     {without.real:6.1f} {without.imag:+6.1f}j")
    return "\n".join(rows)


def plot(channel, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(7, np.log10(5e9), 301)
    s = channel.network(f).s
    marker = channel.network(F_NYQUIST).s[0]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for (row, column), label in (((B0, A0), "|S21| victim"), ((A0, A1), "NEXT"), ((B0, A1), "FEXT")):
        line, = axes.semilogx(f, db(s[:, row, column]), label=label)
        axes.plot(F_NYQUIST, db(marker[row, column]), "o", color=line.get_color())
    axes.axvline(F_NYQUIST, color="grey", linestyle=":", linewidth=1)
    axes.annotate("625 MHz", (F_NYQUIST, -55), xytext=(4, 0), textcoords="offset points", fontsize=9)
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB")
    axes.set_title("Package trace, 25 mm, 50 ohm ends")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Fit the package-trace model and write its netlist.")
    parser.add_argument("--write", type=Path, help="SPICE file for the channel and wire subcircuits")
    parser.add_argument("--plot", type=Path, help="PNG of |S21|, NEXT and FEXT")
    args = parser.parse_args()

    channel = model()
    print(summary(channel))
    if args.write:
        args.write.write_text(netlist(channel))
    if args.plot:
        plot(channel, args.plot)


if __name__ == "__main__":
    main()
