import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from duplex import channel

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "channel.spice"
NGSPICE = shutil.which("ngspice") or "/usr/local/bin/ngspice"


class SpiceError(RuntimeError):
    pass


# NGSPICE RUNS
def read_table(path):
    if not path.is_file():
        raise SpiceError(f"{path.name}: no output")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SpiceError(f"{path.name}: empty output")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SpiceError(f"{path.name}: unreadable output") from error
    if table.ndim != 2 or not np.all(np.isfinite(table)):
        raise SpiceError(f"{path.name}: unreadable output")
    return table


def run_ngspice(folder, deck, outputs):
    """Run a deck whose control block writes NAME.txt with wrdata for every name in outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    for name in outputs:
        (folder / f"{name}.txt").unlink(missing_ok=True)

    result = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    trouble = re.search(r"^.*(error|fatal|interrupted|too small).*$", log, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or trouble:
        raise SpiceError(f"ngspice exit {result.returncode}: {trouble.group(0) if trouble else ''}")
    return {name: read_table(folder / f"{name}.txt") for name in outputs}


def complex_column(table):
    """wrdata of a complex vector gives frequency, real and imaginary columns."""
    if table.shape[1] != 3:
        raise SpiceError("expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def terminated(tag, driven, source="dc 0 ac 1", subcircuit="channel", ports=channel.PORTS):
    """One instance with 50 ohm at every end and a source behind the driven end."""
    nodes = [f"{port}{tag}" for port in ports]
    lines = [f"X{tag} {' '.join(nodes)} {subcircuit}"]
    for port, node in zip(ports, nodes):
        if port == driven:
            lines += [f"V{tag} s{tag} 0 {source}", f"RS{tag} s{tag} {node} 50"]
        else:
            lines.append(f"R{tag}{port} {node} 0 50")
    return "\n".join(lines)


# GENERATED NETLIST
def test_netlist_is_current():
    assert NETLIST.read_text() == channel.netlist(channel.model())


def test_ac_targets_in_ngspice(tmp_path):
    deck = "\n".join([
        "channel targets",
        f".include {NETLIST}",
        terminated("v", "a0"),
        terminated("n", "a1"),
        terminated("m", "a2"),
        terminated("w", "a", subcircuit="wire", ports=("a", "b")),
        ".control",
        "ac lin 1 625meg 625meg",
        "let s21 = 2*v(b0v)",
        "let next1 = 2*v(a0n)",
        "let next2 = 2*v(a0m)",
        "wrdata s21.txt s21",
        "wrdata next1.txt next1",
        "wrdata next2.txt next2",
        "ac dec 20 10meg 5g",
        "let sweep = 2*v(b0v)",
        "let wire = 2*v(bw)",
        "wrdata sweep.txt sweep",
        "wrdata wire.txt wire",
        ".endc",
        ".end",
    ])
    out = run_ngspice(tmp_path, deck, ["s21", "next1", "next2", "sweep", "wire"])

    # TARGETS AT 625 MHZ
    f, s21 = complex_column(out["s21"])
    assert f[0] == pytest.approx(625e6)
    assert channel.db(s21[0]) == pytest.approx(-3.0, abs=0.1)
    for name in ("next1", "next2"):
        assert channel.db(complex_column(out[name])[1][0]) == pytest.approx(-30.0, abs=1.0)

    # NETLIST AGAINST THE PYTHON LADDER
    f, sweep = complex_column(out["sweep"])
    model = channel.model()
    expected = model.network(f).s[:, channel.B0, channel.A0]
    assert np.max(np.abs(channel.db(sweep) - channel.db(expected))) < 0.02
    f, wire = complex_column(out["wire"])
    expected = model.network(f, lines=1).s[:, 1, 0]
    assert np.max(np.abs(channel.db(wire) - channel.db(expected))) < 0.02


def test_pulse_matches_ac(tmp_path):
    samples, step = 2048, 6.25e-12
    delay, edge, flat = 0.2e-9, 30e-12, 770e-12    # 800 ps between the 50 % points
    bins = samples // 2 + 1
    deck = "\n".join([
        "channel pulse response",
        f".include {NETLIST}",
        terminated("v", "a0", source=f"dc 0 ac 1 pulse(0 1 {delay} {edge} {edge} {flat} 1)"),
        ".control",
        f"ac lin {bins} 0 {(bins - 1) / (samples * step)}",
        "wrdata ac.txt v(b0v)",
        f"tran 1p {samples * step} 0 1p",
        "wrdata tran.txt v(b0v)",
        ".endc",
        ".end",
    ])
    out = run_ngspice(tmp_path, deck, ["ac", "tran"])

    f, response = complex_column(out["ac"])
    assert f.size == bins
    width = flat + edge
    centre = delay + edge + flat / 2
    spectrum = width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)
    predicted = np.fft.irfft(response * spectrum, n=samples) / step

    time = np.arange(samples) * step
    simulated = np.interp(time, out["tran"][:, 0], out["tran"][:, 1])
    peak = simulated.max()
    assert 0.25 < peak < 0.45
    assert np.max(np.abs(simulated - predicted)) < 0.02 * peak


# READER OF NGSPICE OUTPUT
def broken_netlists(folder):
    text = NETLIST.read_text()
    folder.mkdir()
    truncated = folder / "truncated.spice"
    truncated.write_text(text[: len(text) // 2])
    short_line = folder / "short_line.spice"
    short_line.write_text(re.sub(r"^(L0_5 \S+) .*$", r"\1", text, flags=re.MULTILINE))
    noise = folder / "noise.spice"
    noise.write_text("".join(chr(33 + (7 * i) % 90) for i in range(4000)))
    return [folder / "missing.spice", truncated, short_line, noise]


@pytest.mark.parametrize("case", range(4))
def test_broken_netlist_raises(tmp_path, case):
    path = broken_netlists(tmp_path / "netlists")[case]
    deck = "\n".join([
        "broken channel",
        f".include {path}",
        terminated("v", "a0"),
        ".control",
        "ac lin 1 625meg 625meg",
        "wrdata s21.txt v(b0v)",
        ".endc",
        ".end",
    ])
    with pytest.raises(SpiceError):
        run_ngspice(tmp_path / "run", deck, ["s21"])


@pytest.mark.parametrize("text", ["", "6.25e8 0.5\n6.25e8\n", "6.25e8 0.5 nan\n", "6.25e8 half 0.1\n"])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        complex_column(read_table(path))


# PYTHON MODEL
def test_ladder_follows_telegrapher_equations():
    model = channel.model()
    f = np.array([1e7, 625e6, 2.5e9, 5e9])
    ladder = model.network(f).s
    exact = model.network(f, segments=None).s
    assert np.max(np.abs(channel.db(ladder[:, channel.B0, channel.A0])
                         - channel.db(exact[:, channel.B0, channel.A0]))) < 0.1
    assert np.max(np.abs(channel.db(ladder[:, channel.A0, channel.A1])
                         - channel.db(exact[:, channel.A0, channel.A1]))) < 0.5


def test_known_values():
    model = channel.model()
    assert channel.input_impedance(0) == pytest.approx(82.0, abs=1e-6)
    s = model.network(0.0).s[0]
    assert s[channel.B0, channel.A0].real == pytest.approx(100 / 132, rel=1e-9)
    assert abs(s[channel.A0, channel.A1]) < 1e-12
    assert channel.flight_time() == pytest.approx(156e-12, rel=1e-9)
    assert channel.flight_time(5e9) > channel.flight_time()
    assert model.resistance(625e6).real * channel.LENGTH == pytest.approx(40, abs=2)

    # near-end pad counted only once
    with_pad = channel.input_impedance(625e6)
    without = channel.input_impedance(625e6, pad=False)
    assert 1 / with_pad - 1 / without == pytest.approx(2j * np.pi * 625e6 * channel.C_PAD, rel=1e-9)


def test_loss_tangent():
    model = channel.model()
    for f in (0.3e9, 625e6, 2.5e9, 5e9):
        y = model.shunt(f, lines=1)[0, 0]
        assert y.real / y.imag == pytest.approx(channel.TAN_DELTA, rel=0.25)
