import numpy as np
import pytest

from duplex import lane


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


# FAILURES

def test_missing_run_fails(tmp_path):
    plan = lane.Plan(pre_run=True)
    with pytest.raises(ValueError):
        lane.analyse_pre_run(tmp_path, 1.2, plan)


def test_pre_run_without_a_transmit_clock_fails(tmp_path):
    names = ["v(pad)", "v(ref)", "v(fpad)", "v(frep)", "v(far_s)"] + \
        [f"v(ck{k}t)" for k in range(4)] + [f"v(ck{k}r)" for k in range(4)]
    t = np.linspace(0, 40e-9, 200)
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{x:.6e}" for x in [time] + [0.0] * len(names)) for time in t]
    (tmp_path / "lane.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(lane.spice.SpiceError):
        lane.analyse_pre_run(tmp_path, 1.2, lane.Plan(pre_run=True))
