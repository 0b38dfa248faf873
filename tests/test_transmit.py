from pathlib import Path

import numpy as np
import pytest

from duplex.transmit import (UI, WORD, MeasureError, align_words, applied_bits, edges_figures, main,
                             mean_power, replica_skew, rise_fall_difference, runt, select_edges,
                             ser4_figures, step_times, transition_delays, window_bits, worst_delay)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
VDD = 1.2


def edge(t, start, width, low, high):
    """Smooth step from low to high, 10-90 % in about width, centred on start."""
    return low + (high - low) * 0.5 * (1 + np.tanh((t - start) / (width / 2.2)))


def wave(t, times, levels, width=40 * PS):
    """Levels[0] before times[0], then levels[i + 1] after times[i]."""
    y = np.full_like(t, levels[0], dtype=float)
    for time, before, after in zip(times, levels, levels[1:]):
        y += edge(t, time, width, 0.0, after - before)
    return y


def clocks(t, first=1 * NS, high=2 * UI + 40 * PS):
    phases = []
    for k in range(4):
        rises = np.arange(first + k * UI - 4 * WORD, t[-1], WORD)
        times = sorted([r for r in rises] + [r + high for r in rises])
        phases.append(wave(t, times, [0.0] + [VDD, 0.0] * (len(times) // 2), 70 * PS))
    return phases


def serial(t, edges, bits, rise_delay, fall_delay, low=0.0, high=VDD):
    """A wave that follows the window bits, each change a fixed time after its select edge."""
    times, levels = [], [high if bits[0] else low]
    for (time, _), before, after in zip(edges[1:], bits, bits[1:]):
        if after != before:
            times.append(time + (rise_delay if after else fall_delay))
            levels.append(high if after else low)
    return wave(t, times, levels)


# SELECT EDGES

def test_select_edges_in_phase_order():
    t = np.arange(0, 12 * NS, 1 * PS)
    edges = select_edges(t, clocks(t), VDD / 2, 1 * NS)
    assert [phase for _, phase in edges[:5]] == [0, 1, 2, 3, 0]
    assert edges[1][0] - edges[0][0] == pytest.approx(UI, abs=0.1 * PS)


def test_select_edges_with_swapped_phases_fail():
    t = np.arange(0, 12 * NS, 1 * PS)
    phases = clocks(t)
    phases[1], phases[2] = phases[2], phases[1]
    with pytest.raises(MeasureError, match="follows"):
        select_edges(t, phases, VDD / 2, 1 * NS)


def test_select_edges_need_four_phases():
    t = np.arange(0, 12 * NS, 1 * PS)
    with pytest.raises(MeasureError, match="four"):
        select_edges(t, clocks(t)[:3], VDD / 2)


def test_select_edges_of_a_stopped_phase_fail():
    t = np.arange(0, 12 * NS, 1 * PS)
    phases = clocks(t)
    phases[3] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        select_edges(t, phases, VDD / 2, 1 * NS)


# DELAYS ON KNOWN ANSWERS

BITS = np.array([int(bit) for bit in "0010" "1110" "1011" "1001" "0110" "1101" "0101" "0100" "0010"],
                dtype=np.uint8)


def known_serial(rise_delay, fall_delay):
    t = np.arange(0, 32 * NS, 1 * PS)
    edges = select_edges(t, clocks(t), VDD / 2, 1 * NS)[:len(BITS)]
    return t, edges, serial(t, edges, BITS, rise_delay, fall_delay)


def test_delay_of_a_known_serialiser():
    t, edges, so = known_serial(60 * PS, 60 * PS)
    assert list(window_bits(t, so, edges, VDD / 2)) == list(BITS)
    delays = transition_delays(t, so, VDD / 2, edges, BITS)
    assert len(delays) == np.count_nonzero(np.diff(BITS))
    assert [d for _, _, d in delays] == pytest.approx([60 * PS] * len(delays), abs=0.2 * PS)
    assert worst_delay(delays) == pytest.approx(60 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("rise, fall", [(70, 62), (62, 70)])
def test_worst_delay_and_rise_fall_in_both_orders(rise, fall):
    t, edges, so = known_serial(rise * PS, fall * PS)
    delays = transition_delays(t, so, VDD / 2, edges, BITS)
    assert worst_delay(delays) == pytest.approx(max(rise, fall) * PS, abs=0.2 * PS)
    assert rise_fall_difference(delays) == pytest.approx(8 * PS, abs=0.2 * PS)
    polarity = {way for _, way, d in delays if abs(d - rise * PS) < 1 * PS}
    assert polarity == {"rise"}


def test_rise_fall_takes_the_worst_phase():
    delays = [(p, "rise", 50 * PS) for p in range(4)] + [(p, "fall", 50 * PS) for p in range(4)]
    delays[2] = (2, "rise", 56 * PS)
    delays[5] = (1, "fall", 41 * PS)
    assert rise_fall_difference(delays) == pytest.approx(9 * PS)


def test_rise_fall_needs_both_polarities_on_every_phase():
    delays = [(p, "rise", 50 * PS) for p in range(4)] + [(p, "fall", 50 * PS) for p in range(3)]
    with pytest.raises(MeasureError, match="phase 3"):
        rise_fall_difference(delays)


def test_missing_transition_fails():
    t, edges, so = known_serial(60 * PS, 60 * PS)
    stuck = np.where(t > edges[10][0], so[np.argmax(t > edges[10][0])], so)
    with pytest.raises(MeasureError, match="no crossing"):
        transition_delays(t, stuck, VDD / 2, edges, BITS)


def test_runt_between_equal_bits():
    t, edges, so = known_serial(60 * PS, 60 * PS)
    assert runt(t, so, edges, BITS, VDD) < 1e-3
    dip = edges[5][0] + 20 * PS                   # bits 4 and 5 are both 1
    so = so - 0.05 * np.exp(-((t - dip) / (15 * PS)) ** 2)
    assert runt(t, so, edges, BITS, VDD) == pytest.approx(0.05, abs=1e-3)


# BIT ORDER

def test_applied_words_in_serial_order():
    t = np.arange(0, 3 * WORD, 1 * PS)
    data = [wave(t, [WORD], [0.0, VDD]), wave(t, [WORD], [VDD, 0.0]),
            np.full_like(t, VDD), np.zeros_like(t)]
    assert list(applied_bits(t, data, 0.0, 2, VDD)) == [0, 1, 1, 0, 1, 0, 1, 0]


def test_align_words_finds_a_whole_word_lag():
    sent = np.array([1, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0], dtype=np.uint8)
    assert align_words(sent, sent[4:]) == (0, 12, 4)
    errors, _, _ = align_words(sent, np.roll(sent, 1)[4:])
    assert errors > 0


# REPLICA SKEW AND STEPS

def pad_and_ref(shift_rise, shift_fall, step=1 * PS):
    t = np.arange(0, 9.5 * NS, step)
    pad = wave(t, [2.0 * NS, 6.0 * NS], [0.228, 0.972, 0.228], 75 * PS / 0.6)
    ref = wave(t, [2.0 * NS + shift_rise, 6.0 * NS + shift_fall], [0.414, 0.786, 0.414], 75 * PS / 0.6)
    return t, pad, ref


STEPS = ((1.5 * NS, 5.4 * NS, "rise"), (5.5 * NS, 9.4 * NS, "fall"))


@pytest.mark.parametrize("shift", [0.5 * PS, -0.5 * PS, 1.0 * PS, -1.0 * PS])
def test_replica_skew_of_a_known_shift(shift):
    t, pad, ref = pad_and_ref(shift, shift)
    pad_times = [step_times(t, pad, *s) for s in STEPS]
    ref_times = [step_times(t, ref, *s) for s in STEPS]
    assert replica_skew(pad_times, ref_times) == pytest.approx(abs(shift), abs=0.03 * PS)


@pytest.mark.parametrize("rise, fall", [(0.5, -1.0), (-1.0, 0.5)])
def test_replica_skew_takes_the_worst_step(rise, fall):
    t, pad, ref = pad_and_ref(rise * PS, fall * PS, step=5 * PS)
    pad_times = [step_times(t, pad, *s) for s in STEPS]
    ref_times = [step_times(t, ref, *s) for s in STEPS]
    assert replica_skew(pad_times, ref_times) == pytest.approx(1.0 * PS, abs=0.1 * PS)


def test_step_times_of_a_linear_ramp():
    t = np.arange(0, 3 * NS, 1 * PS)
    y = np.clip((t - 1 * NS) / (100 * PS), 0, 1) * VDD
    t20, t50, t80 = step_times(t, y, 0.5 * NS, 2.5 * NS, "rise")
    assert (t20, t50, t80) == pytest.approx((1.02 * NS, 1.05 * NS, 1.08 * NS), abs=0.01 * PS)


def test_step_that_never_comes_fails():
    t = np.arange(0, 3 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        step_times(t, np.full_like(t, 0.6), 0.5 * NS, 2.5 * NS, "rise")


def test_replica_skew_needs_matching_steps():
    with pytest.raises(MeasureError):
        replica_skew([(0.0, 1.0, 2.0)], [])


# POWER

def test_power_of_a_known_current():
    t = np.linspace(0, 10 * NS, 101)
    current = np.where(t < 5 * NS, -1e-3, -2e-3)
    assert mean_power(t, current, 1.2, 2.5 * NS, 7.5 * NS) == pytest.approx(1.8e-3, rel=0.03)


def test_power_that_flows_back_fails():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        mean_power(t, np.full_like(t, 1e-3), 1.2, 1 * NS, 9 * NS)


# WHOLE BENCH ON A SYNTHETIC RUN

WORDS = ["0010", "0010", "1110", "1011", "1001", "0110", "1101", "0101", "0100", "0010", "0010"]


def write_ser4_run(path, rise=300 * PS, fall=294 * PS, so_delay=60 * PS, drop=None):
    t = np.arange(0, 37 * NS, 2 * PS)
    first = 0.293 * NS
    phases = clocks(t, first)
    launch = 0.7 * NS
    data = []
    for k in range(4):
        levels = [VDD * int(word[k]) for word in WORDS]
        data.append(wave(t, [launch + j * WORD for j in range(1, len(WORDS))], levels, 50 * PS))

    # serial stream: word j leaves in the windows from ck0 at first + (j + 2) x WORD
    edges = select_edges(t, phases, VDD / 2, 0.0)
    bits = []
    for time, phase in edges:
        word = int(round((time - first - phase * UI) / WORD)) - 2
        bits.append(int(WORDS[min(max(word, 0), len(WORDS) - 1)][phase]))
    so = serial(t, edges, bits, so_delay, so_delay)
    pad = serial(t, edges, bits, rise, fall, 0.228, 0.972)
    retimed = [wave(t, [first + k * UI + (j + 2) * WORD - 2 * UI for j in range(len(WORDS))],
                    [VDD * int(WORDS[0][k])] + [VDD * int(w[k]) for w in WORDS], 50 * PS)
               for k in range(4)]
    columns = {"v(vmain)": np.full_like(t, VDD)}
    columns.update({f"v(ck{k})": phases[k] for k in range(4)})
    columns.update({f"v(d{k})": data[k] for k in range(4)})
    columns.update({f"v(xdut.r{k})": retimed[k] for k in range(4)})
    columns.update({"v(so)": so, "v(pad)": pad})
    if drop:
        columns.pop(drop)
    with open(path, "w") as out:
        out.write(" time " + " ".join(columns) + "\n")
        for row in range(t.size):
            out.write(f" {t[row]:.9e} " + " ".join(f"{columns[name][row]:.6e}" for name in columns) + "\n")
    return path


@pytest.mark.parametrize("rise, fall", [(300, 294), (294, 300)])
def test_ser4_figures_of_a_synthetic_run(tmp_path, rise, fall):
    path = write_ser4_run(tmp_path / "ser4.txt", rise * PS, fall * PS)
    figures = ser4_figures(path)
    assert figures["ser4_ok"] == 1
    assert figures["ser4_delay_ps"] == pytest.approx(60, abs=0.5)
    assert figures["tx_delay_ps"] == pytest.approx(300, abs=0.5)
    assert figures["tx_rise_fall_ps"] == pytest.approx(6, abs=0.5)
    assert figures["ser4_rise_fall_ps"] == pytest.approx(0, abs=0.5)
    assert figures["ser4_runt_mv"] < 5
    assert figures["ser4_margin_ps"] == pytest.approx(UI / PS, abs=5)


def test_ser4_figures_without_the_pad_fail(tmp_path):
    path = write_ser4_run(tmp_path / "ser4.txt", drop="v(pad)")
    with pytest.raises(MeasureError, match="v\\(pad\\)"):
        ser4_figures(path)


@pytest.mark.parametrize("case", ["wrdata_bad_number.txt", "wrdata_empty.txt", "wrdata_header_only.txt",
                                  "missing.txt"])
def test_post_script_fails_on_garbled_or_missing_waveforms(tmp_path, case, capsys):
    if (CASES / case).exists():
        (tmp_path / "ser4.txt").write_text((CASES / case).read_text())
        (tmp_path / "edges.txt").write_text((CASES / case).read_text())
    assert main(["ser4", "--folder", str(tmp_path)]) == 1
    assert main(["edges", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def write_edges_run(path, pre_delays=(100 * PS, 90 * PS), shifts=(0.5 * PS, -1.0 * PS)):
    t, pad, ref = pad_and_ref(*shifts, step=5 * PS)
    signal = wave(t, [1.54 * NS, 5.54 * NS], [0.0, VDD, 0.0], 50 * PS)
    pre = wave(t, [1.54 * NS + pre_delays[0], 5.54 * NS + pre_delays[1]], [0.0, VDD, 0.0], 60 * PS)
    columns = {"v(vmain)": np.full_like(t, VDD), "v(in)": signal, "v(pre)": pre, "v(pad)": pad,
               "v(ref)": ref, "i(vhyb)": np.full_like(t, -1.5e-3)}
    with open(path, "w") as out:
        out.write(" time " + " ".join(columns) + "\n")
        for row in range(t.size):
            out.write(f" {t[row]:.9e} " + " ".join(f"{columns[name][row]:.6e}" for name in columns) + "\n")
    return path


@pytest.mark.parametrize("pre_delays", [(100 * PS, 90 * PS), (90 * PS, 100 * PS)])
def test_edges_figures_of_a_synthetic_run(tmp_path, pre_delays):
    figures = edges_figures(write_edges_run(tmp_path / "edges.txt", pre_delays))
    edge = 75 / 0.6 * np.arctanh(0.6) / np.arctanh(0.8)    # 20-80 % of the tanh step
    assert figures["pad_edge_min_ps"] == pytest.approx(edge, abs=0.3)
    assert figures["pad_edge_max_ps"] == pytest.approx(edge, abs=0.3)
    assert figures["rep_edge_ps"] == pytest.approx(edge, abs=0.3)
    assert figures["replica_skew_ps"] == pytest.approx(1.0, abs=0.1)
    assert figures["predrv_ps"] == pytest.approx(100, abs=0.5)
    assert figures["hybrid_mw"] == pytest.approx(1.8, abs=0.01)


def test_edges_figures_without_the_supply_current_fail(tmp_path):
    path = write_edges_run(tmp_path / "edges.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="i\\(vhyb\\)"):
        edges_figures(path)
