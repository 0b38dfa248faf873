import sys
from pathlib import Path

import numpy as np
import pytest

from duplex import lane

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import lane_case  # noqa: E402


# PHASES AND EDGES

def test_phase_of_events_one_period_apart():
    times = 3.2e-9 * np.arange(8) + 0.61e-9
    assert lane.phase(times, 3.2e-9) == pytest.approx(0.61e-9, abs=1e-15)


def test_phase_wraps_around_the_period():
    # events just before and just after a period boundary average to the boundary
    times = np.array([0.79e-9, 0.81e-9, 1.59e-9, 1.61e-9])
    result = lane.phase(times, 0.8e-9)
    assert min(result, 0.8e-9 - result) == pytest.approx(0.0, abs=1e-15)


def test_phase_is_not_half_a_period_off():
    times = 0.8e-9 * np.arange(5) + 0.1e-9
    assert lane.phase(times, 0.8e-9) == pytest.approx(0.1e-9, abs=1e-15)


def test_both_edges_finds_rise_and_fall_in_order():
    t = np.linspace(0, 4e-9, 4001)
    y = np.where((t > 1e-9) & (t < 3e-9), 1.2, 0.0)
    edges = lane.both_edges(t, y, 0.6, 0.0)
    assert edges.size == 2
    assert edges[0] == pytest.approx(1e-9, abs=2e-12)
    assert edges[1] == pytest.approx(3e-9, abs=2e-12)


def test_rising_keeps_only_edges_after_the_start():
    t = np.linspace(0, 10e-9, 10001)
    y = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * t / 3.2e-9 - 0.1))
    edges = lane.rising(t, y, 1.2, after=4e-9)
    assert np.all(edges > 4e-9)
    assert np.allclose(np.diff(edges), 3.2e-9, atol=2e-12)


# STIMULUS

def test_pwl_places_edges_at_slot_starts():
    text = lane.pwl([0.0, 1.2, 1.2, 0.0], 1e-9, 0.8e-9, 50e-12, 0.0)
    points = [float(field.rstrip("p")) for field in text.split()[::2]]
    values = [float(field) for field in text.split()[1::2]]
    assert points == pytest.approx([0.0, 1800.0, 1850.0, 3400.0, 3450.0])
    assert values == pytest.approx([0.0, 0.0, 1.2, 1.2, 0.0])


def test_code_sources_are_msb_first_with_the_right_bits():
    codes = lane.Codes(zqp=0b10011, zqn=1, zqt=0, delay=0b100000, trim_n=[32, 0, 63, 1], trim_p=[0] * 4)
    text = lane.code_sources(codes, 1.2)
    level = {line.split()[0][1:]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("v")}
    assert [level[f"zqp{bit}"] for bit in range(4, -1, -1)] == [1.2, 0.0, 0.0, 1.2, 1.2]
    assert level["zqn0"] == 1.2 and level["zqn1"] == 0.0
    assert level["code5"] == 1.2 and level["code0"] == 0.0
    assert level["tn05"] == 1.2 and level["tn04"] == 0.0
    assert all(level[f"tn2{bit}"] == 1.2 for bit in range(6))
    assert level["tn30"] == 1.2 and level["tn31"] == 0.0


def test_xschem_top_cell_is_restored_with_its_continuation():
    netlist = "** sch_path: x\n**.subckt cell a b\n*+ c d\n*.ipin a\nXM1 a b c d sg13_lv_nmos\n**.ends\n"
    text = lane.uncomment_top(netlist)
    assert ".subckt cell a b\n+ c d\n*.ipin a" in text
    assert "\n.ends" in text


# SEQUENCES AND PLANS

def test_echo_bits_hold_every_five_bit_history():
    bits = lane.echo_bits()
    assert bits.size % 4 == 0
    assert list(bits[:4]) == [0, 0, 0, 0]
    histories = {tuple(bits[n - 4:n + 1]) for n in range(8, bits.size)}
    assert len(histories) == 32


def test_phase_bits_rise_and_fall_in_every_slot():
    bits = lane.PHASE_BITS
    changes = {(n % 4, bits[n]) for n in range(1, len(bits)) if bits[n] != bits[n - 1]}
    assert changes == {(k, b) for k in range(4) for b in (0, 1)}


def test_long_runs_put_the_instants_on_the_own_edges():
    timing = {"own_edge_phase": 0.70e-9, "sample_phase": 0.25e-9, "pad_edge": 75e-12, "ck0_tx": 0.1e-9}
    echo, prbs = lane.long_plans(timing)
    assert echo.far_t0 == pytest.approx(0.45e-9, abs=1e-15)
    assert (echo.far_t0 + timing["sample_phase"]) % lane.UI == pytest.approx(0.70e-9, abs=1e-15)
    # near-end ramps centred on the own edges, far ramps as in the clock phase run
    assert prbs.near_t0 + prbs.near_edge / 2 == pytest.approx(0.70e-9, abs=1e-15)
    assert not echo.far_active and not echo.near_active
    assert prbs.far_active and prbs.near_active
    assert 4 * prbs.data_words >= 148


def test_forwarded_clock_edges_are_the_same_in_every_run():
    phase_run = lane.forwarded_clock(lane.Plan(own_bits=np.zeros(8, dtype=np.uint8)), 1.2)
    echo, prbs = lane.long_plans({"own_edge_phase": 0.7e-9, "sample_phase": 0.3e-9,
                                  "pad_edge": 91e-12, "ck0_tx": 0.1e-9})
    for text in (phase_run, lane.forwarded_clock(prbs, 1.2)):
        values = text[text.index("(") + 1:text.rindex(")")].split()
        times = [float(field.rstrip("p")) for field in values[::2]]
        assert times[2] - times[1] == pytest.approx(lane.FAR_EDGE * 1e12, abs=1e-3)


def ramps(line):
    values = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(field.rstrip("p")) * 1e-12 for field in values[2::2]]
    return list(zip(times[0::2], times[1::2]))


def on_grid(time, t0):
    offset = (time - t0) % lane.UI
    return min(offset, lane.UI - offset) < 2e-15


def test_near_neighbours_follow_the_own_grid_and_far_ones_the_far_grid():
    plan = lane.Plan(own_bits=np.zeros(8, dtype=np.uint8), far_t0=0.2e-9, near_t0=0.55e-9,
                     near_edge=120e-12, far_active=True, near_active=True)
    for line in lane.near_sources(plan, 1.2).splitlines():
        assert len(ramps(line)) > 4
        for start, stop in ramps(line):
            assert on_grid(start, 0.55e-9) and stop - start == pytest.approx(120e-12, abs=2e-15)
    for line in lane.far_sources(plan, 1.2).splitlines():
        assert len(ramps(line)) > 4
        for start, stop in ramps(line):
            assert on_grid(start, 0.2e-9) and stop - start == pytest.approx(lane.FAR_EDGE, abs=2e-15)


def test_every_wire_and_end_has_its_own_seed():
    seeds = [lane.SEED_OWN, lane.SEED_FAR, *lane.SEED_NEAR.values(), *lane.SEED_FAR_NEIGHBOUR.values()]
    assert len(set(seeds)) == len(seeds)


def test_tail_holds_the_last_own_bit():
    plan = lane.Plan(own_bits=np.array([1, 0, 1, 1], dtype=np.uint8), settle_words=1)
    text = lane.own_sources(plan, 1.2)
    for k in range(4):
        line = next(line for line in text.splitlines() if line.startswith(f"vd{k} "))
        values = [float(field) for field in line.split("(")[1].rstrip(")").split()[1::2]]
        assert values[-1] == pytest.approx(1.2 * plan.own_bits[-1])


def test_operating_point_deck_has_no_transient(tmp_path):
    setup = lane.Setup(tmp_path, "* header\n", "* cells\n", 1.2, "tt", False)
    plan = lane.Plan(own_bits=np.zeros(4, dtype=np.uint8))
    stimulus = lane.long_stimulus(plan, lane.Codes(), 1.2)
    lines = (lane.write_lane_deck(setup, "start", "lane.sp", stimulus, plan.stop, operating_point=True)
             / "lane.sp").read_text().splitlines()
    assert "op" in lines and 'echo "start_ck0 = $&start_ck0"' in lines
    assert not any(line.startswith(("tran", "wrdata")) for line in lines)
    lines = (lane.write_lane_deck(setup, "long", "lane.sp", stimulus, plan.stop)
             / "lane.sp").read_text().splitlines()
    assert f"tran 2p {plan.stop * 1e9:.3f}n 0 20p" in lines and "op" not in lines


def test_long_runs_start_from_the_same_levels():
    echo, prbs = lane.long_plans({"own_edge_phase": 0.7e-9, "sample_phase": 0.3e-9,
                                  "pad_edge": 91e-12, "ck0_tx": 0.1e-9})
    start = lane.Plan(own_bits=np.zeros(4, dtype=np.uint8))

    def first_levels(plan):
        text = lane.long_stimulus(plan, lane.Codes(), 1.2)
        return {line.split()[0]: line.split("(")[1].rstrip(")").split()[:2] for line in text.splitlines()
                if "pwl(" in line}
    assert first_levels(echo) == first_levels(prbs) == first_levels(start)


# KNOWN ANSWERS FROM A SYNTHETIC RUN

def test_synthetic_echo_run():
    results = lane.analyse_echo(CASES / "lane_echo", 1.2, lane_case.echo_plan(), lane_case.REST)
    assert results["echo_mv"] == pytest.approx(17.0, abs=1e-6)
    assert results["own_edge_offset_ps"] == pytest.approx(25.0, abs=1e-3)
    assert results["latency_tx_ns"] == pytest.approx(0.350, abs=1e-9)
    assert results["static_high_mv"] == pytest.approx(5.0, abs=1e-9)
    assert results["static_low_mv"] == pytest.approx(-3.0, abs=1e-9)


def test_synthetic_prbs_run():
    results = lane.analyse_prbs(CASES / "lane_prbs", 1.2, lane_case.prbs_plan(), lane_case.prbs_timing(),
                                lane_case.COMPARED)
    assert results["errors_far_to_near"] == 2
    assert results["errors_near_to_far"] == 1
    assert results["errors"] == 3
    assert results["bits_each_way"] == 48
    assert results["eye_height_mv"] == pytest.approx(180.0, abs=1e-6)
    assert results["latency_rx_ns"] == pytest.approx(0.73, abs=1e-9)
    assert results["energy_wire_pj_per_bit"] == pytest.approx(7.68, rel=1e-9)


def test_synthetic_runs_match_their_generator(tmp_path):
    lane_case.main(tmp_path)
    for name in ("lane_echo", "lane_prbs"):
        assert (tmp_path / name / "lane.txt").read_text() == (CASES / name / "lane.txt").read_text()


# FAILURES

def run_copy(tmp_path, name, edit):
    folder = tmp_path / name
    folder.mkdir()
    lines = (CASES / name / "lane.txt").read_text().splitlines()
    (folder / "lane.txt").write_text("\n".join(edit(lines)) + "\n")
    return folder


def analyse(name, folder):
    if name == "lane_echo":
        return lane.analyse_echo(folder, 1.2, lane_case.echo_plan(), lane_case.REST)
    return lane.analyse_prbs(folder, 1.2, lane_case.prbs_plan(), lane_case.prbs_timing(), lane_case.COMPARED)


@pytest.mark.parametrize("name", ["lane_echo", "lane_prbs"])
def test_missing_run_fails(tmp_path, name):
    with pytest.raises(ValueError):
        analyse(name, tmp_path)


def garble_number(lines):
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[1] = "0.6x"
    return lines[:middle] + [" ".join(fields)] + lines[middle + 1:]


def drop_vector(lines, vector):
    header = lines[1].split()
    index = header.index(vector)
    return lines[:1] + [" ".join(f for i, f in enumerate(line.split()) if i != index) for line in lines[1:]]


@pytest.mark.parametrize("name", ["lane_echo", "lane_prbs"])
@pytest.mark.parametrize("edit", [
    garble_number,
    lambda lines: lines[:100] + [" ".join(lines[100].split()[:-1])] + lines[101:],
    lambda lines: lines[:100] + lines[102:99:-1] + lines[103:],
    lambda lines: lines[:1],
    lambda lines: lines[:len(lines) // 2],
    lambda lines: drop_vector(lines, "v(ck1r)"),
    lambda lines: drop_vector(lines, "v(ref)"),
], ids=["number", "short_line", "time_backwards", "no_data", "cut_short", "no_clock", "no_ref"])
def test_garbled_run_fails(tmp_path, name, edit):
    with pytest.raises((ValueError, lane.spice.SpiceError)):
        analyse(name, run_copy(tmp_path, name, edit))


@pytest.mark.parametrize("name", ["lane_echo", "lane_prbs"])
def test_divider_half_a_word_off_fails(name):
    plan = lane_case.echo_plan() if name == "lane_echo" else lane_case.prbs_plan()
    plan.ck0_tx += lane.WORD / 2
    with pytest.raises(lane.spice.SpiceError, match="word grid"):
        if name == "lane_echo":
            lane.analyse_echo(CASES / name, 1.2, plan, lane_case.REST)
        else:
            lane.analyse_prbs(CASES / name, 1.2, plan, lane_case.prbs_timing(), lane_case.COMPARED)


def test_prbs_run_without_slicer_outputs_fails(tmp_path):
    folder = run_copy(tmp_path, "lane_prbs", lambda lines: drop_vector(lines, "v(q2)"))
    with pytest.raises(ValueError, match="v\\(q2\\)"):
        analyse("lane_prbs", folder)


def test_echo_run_with_a_missing_own_edge_fails(tmp_path):
    # the pad held high over the second half: crossings no longer match the bits
    def hold(lines):
        header = lines[1].split()
        pad = header.index("v(pad)")
        ref = header.index("v(ref)")
        cut = len(lines) // 2
        rows = []
        for line in lines[cut:]:
            fields = line.split()
            fields[ref] = f"{float(fields[ref]) - float(fields[pad]) + 0.82:.6g}"
            fields[pad] = "0.82"
            rows.append(" ".join(fields))
        return lines[:cut] + rows
    with pytest.raises(ValueError):
        analyse("lane_echo", run_copy(tmp_path, "lane_echo", hold))
