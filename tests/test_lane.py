import sys
from pathlib import Path

import numpy as np
import pytest

from duplex import lane

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import lane_case  # noqa: E402
from duplex.prbs import prbs7  # noqa: E402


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
    echo, parts = lane.long_plans(timing)
    assert echo.far_t0 == pytest.approx(0.45e-9, abs=1e-15)
    assert (echo.far_t0 + timing["sample_phase"]) % lane.UI == pytest.approx(0.70e-9, abs=1e-15)
    assert not echo.far_active and not echo.near_active
    # near-end ramps centred on the own edges, far ramps as in the clock phase run
    for prbs in parts:
        assert prbs.near_t0 + prbs.near_edge / 2 == pytest.approx(0.70e-9, abs=1e-15)
        assert prbs.far_t0 == echo.far_t0 and prbs.ck0_tx == echo.ck0_tx
        assert prbs.far_active and prbs.near_active


# PARTS OF THE PRBS7 RUN

TIMING = {"own_edge_phase": 0.7e-9, "sample_phase": 0.3e-9, "pad_edge": 91e-12, "ck0_tx": 0.1e-9}


def test_prbs_run_is_one_part_by_default():
    _, parts = lane.long_plans(TIMING)
    assert len(parts) == 1
    assert parts[0].offset == 0 and parts[0].compared == lane.COMPARED_BITS
    assert len(parts[0].own_bits) == lane.COMPARED_BITS + 8
    assert parts[0].window == (2, 34)
    lane.check_parts(parts, lane.COMPARED_BITS)
    lo, hi = parts[0].window_times()
    assert hi - lo == pytest.approx(128 * lane.UI)


def test_prbs_parts_compare_every_bit_once():
    _, parts = lane.long_plans(TIMING, parts=2)
    assert len(parts) == 2
    assert [plan.offset for plan in parts] == [0, 64]
    assert [plan.compared for plan in parts] == [64, 64]
    lane.check_parts(parts, lane.COMPARED_BITS)
    # the receive pipeline lags about 5 bits, so every part sends 8 bits past its compared ones
    for plan in parts:
        assert len(plan.own_bits) >= plan.compared + 8
    # part one's window ends where part two's starts, counted in the data words of one long run
    assert parts[0].window == (2, 18)
    assert parts[1].offset // 4 + parts[1].window[0] == 18
    # the eye windows together hold one whole PRBS7 period
    windows = [plan.window_times() for plan in parts]
    assert sum(hi - lo for lo, hi in windows) >= 127 * lane.UI


def waveform(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    values = line[line.index("(") + 1:line.rindex(")")].split()
    return np.array([float(x.rstrip("p")) * 1e-12 for x in values[::2]]), np.array([float(x) for x in values[1::2]])


def test_later_part_sends_what_one_long_run_sends():
    _, parts = lane.long_plans(TIMING, parts=2)
    later = parts[1]
    common = {name: getattr(later, name) for name in ("ck0_tx", "far_t0", "near_t0", "near_edge")}
    whole = lane.Plan(own_bits=prbs7(later.offset + len(later.own_bits), lane.SEED_OWN),
                      far_active=True, near_active=True, **common)
    shift = later.offset * lane.UI
    assert shift % lane.WORD == 0
    part_text = lane.long_stimulus(later, lane.Codes(), 1.2)
    whole_text = lane.long_stimulus(whole, lane.Codes(), 1.2)

    # from the end of the first slot of history to the end of the data, every source matches the
    # long run a shift later
    times = np.arange(later.word_start(0) + lane.UI + 0.2e-9,
                      later.word_start(later.settle_words + later.data_words), 1e-12)
    for name in ("d0", "d1", "d2", "d3", "quiet", "far", "fn1", "fn2", "n1", "n2", "fclk"):
        t_part, v_part = waveform(part_text, name)
        t_whole, v_whole = waveform(whole_text, name)
        assert np.allclose(np.interp(times, t_part, v_part), np.interp(times + shift, t_whole, v_whole), atol=1e-6), name

    # the settling words hold twelve bits of history on the own driver and on every grid
    assert np.array_equal(later.own_history, whole.own_bits[later.offset - 12:later.offset])
    for t0, seed in ((later.far_t0, lane.SEED_FAR), (later.near_t0, lane.SEED_NEAR["n1"])):
        sequence = lane.grid_sequence(later, t0, seed, True)
        first = later.first_slot(t0)
        assert np.all(sequence[first - 12:] >= 0) and np.all(sequence[:first - 12] < 0)
    assert np.array_equal(later.far_bits()[:64], whole.far_bits()[64:128])


def test_first_part_sends_what_one_long_run_sends():
    _, parts = lane.long_plans(TIMING)
    first = parts[0]
    common = {name: getattr(first, name) for name in ("ck0_tx", "far_t0", "near_t0", "near_edge")}
    whole = lane.Plan(own_bits=prbs7(152, lane.SEED_OWN), far_active=True, near_active=True, **common)
    assert first.own_history.size == 0
    part_text = lane.long_stimulus(first, lane.Codes(), 1.2)
    whole_text = lane.long_stimulus(whole, lane.Codes(), 1.2)
    times = np.arange(0.0, first.word_start(first.settle_words + first.data_words), 1e-12)
    for name in ("d0", "d1", "d2", "d3", "quiet", "far", "fn1", "fn2", "n1", "n2", "fclk"):
        t_part, v_part = waveform(part_text, name)
        t_whole, v_whole = waveform(whole_text, name)
        assert np.allclose(np.interp(times, t_part, v_part), np.interp(times, t_whole, v_whole), atol=1e-6), name


def test_own_history_must_fill_settling_words():
    plan = lane.Plan(own_bits=np.zeros(8, dtype=np.uint8), own_history=np.ones(6, dtype=np.uint8))
    with pytest.raises(ValueError, match="history"):
        lane.own_sources(plan, 1.2)
    plan = lane.Plan(own_bits=np.zeros(8, dtype=np.uint8), own_history=np.ones(16, dtype=np.uint8))
    with pytest.raises(ValueError, match="history"):
        lane.own_sources(plan, 1.2)


def test_forwarded_clock_edges_are_the_same_in_every_run():
    phase_run = lane.forwarded_clock(lane.Plan(own_bits=np.zeros(8, dtype=np.uint8)), 1.2)
    echo, parts = lane.long_plans({"own_edge_phase": 0.7e-9, "sample_phase": 0.3e-9,
                                   "pad_edge": 91e-12, "ck0_tx": 0.1e-9}, parts=2)
    for text in (phase_run, *(lane.forwarded_clock(plan, 1.2) for plan in (echo, *parts))):
        values = text[text.index("(") + 1:text.rindex(")")].split()
        times = [float(field.rstrip("p")) for field in values[::2]]
        assert times[2] - times[1] == pytest.approx(lane.FAR_EDGE * 1e12, abs=1e-3)
    # both parts toggle on one grid from the start
    first, second = (lane.forwarded_clock(plan, 1.2) for plan in parts)
    assert first == second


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


def test_transmit_phase_runs_on_the_long_deck(tmp_path):
    setup = lane.Setup(tmp_path, "* header\n", "* cells\n", 1.2, "tt", False)
    plan = lane.Plan(own_bits=np.array(lane.PHASE_BITS, dtype=np.uint8))
    stimulus = lane.long_stimulus(plan, lane.Codes(), 1.2)
    lines = (lane.write_lane_deck(setup, "phase_tx", "lane.sp", stimulus, plan.stop)
             / "lane.sp").read_text().splitlines()
    assert f"tran 2p {plan.stop * 1e9:.3f}n 0 20p" in lines
    assert any(line.startswith("wrdata") and "v(ck0t)" in line and "v(fpad)" in line for line in lines)


# MERGED SLICES

def test_driver_slices_merge_four_and_four():
    text = lane.merge_parallel((lane.spice.ROOT / "spice/sst_drv.spice").read_text())
    slices = [line.split() for line in text.splitlines() if line.endswith("sst_slice m=4")]
    assert len(slices) == 2
    assert slices[0][2:4] == ["quiet", "vss"] and slices[1][2:4] == ["vss", "quiet"]
    assert not any(line.endswith("sst_slice") for line in text.splitlines())


def test_only_instances_on_the_same_nodes_merge():
    text = ".subckt a x y vdd\nx1 x y vdd inv\nx2 y x vdd inv\nx3 x y vdd inv\nx4 x y vdd buf\n.ends\n"
    lines = lane.merge_parallel(text).splitlines()
    assert lines == [".subckt a x y vdd", "x1 x y vdd inv m=2", "x2 y x vdd inv", "x4 x y vdd buf", ".ends"]


def test_instances_in_different_subcircuits_stay_apart():
    text = ".subckt a x y\nx1 x y inv\n.ends\n.subckt b x y\nx1 x y inv\n.ends\n"
    assert "m=" not in lane.merge_parallel(text)


def test_instances_with_parameters_or_continuations_stay_apart():
    text = ".subckt a x y\nx1 x y cap c=1f\nx2 x y cap c=1f\nx3 x y inv\n+ vdd\nx4 x y inv\n+ vdd\n.ends\n"
    assert lane.merge_parallel(text) == text


def test_levels_merge_only_without_mismatch(tmp_path):
    nominal = lane.Setup(tmp_path, "* tt\n.lib x.lib mos_tt\n", "", 1.2, "tt", False)
    sampled = lane.Setup(tmp_path, "* tt\n.lib x.lib mos_tt_mismatch\n", "", 1.2, "tt", False)
    assert "sst_slice m=4" in lane.lane_levels(nominal)
    assert lane.lane_levels(sampled) == lane.spice.levels_text()


def test_long_runs_start_from_the_same_levels():
    echo, parts = lane.long_plans(TIMING, parts=2)
    phase = lane.Plan(own_bits=np.array(lane.PHASE_BITS, dtype=np.uint8))

    def first_levels(plan):
        text = lane.long_stimulus(plan, lane.Codes(), 1.2)
        return {line.split()[0]: line.split("(")[1].rstrip(")").split()[:2] for line in text.splitlines()
                if "pwl(" in line}
    assert first_levels(echo) == first_levels(parts[0]) == first_levels(parts[1]) == first_levels(phase)
    # and nothing moves before the first word's launch, so the operating point is the same
    for plan in (parts[1], phase):
        text = lane.long_stimulus(plan, lane.Codes(), 1.2)
        for line in text.splitlines():
            if "pwl(" in line and not line.startswith("vfclk"):
                values = line.split("(")[1].rstrip(")").split()
                if len(values) > 2:
                    assert float(values[2].rstrip("p")) * 1e-12 >= plan.word_start(0) - 1e-15


# KNOWN ANSWERS FROM A SYNTHETIC RUN

def test_synthetic_echo_run():
    results = lane.analyse_echo(CASES / "lane_echo", 1.2, lane_case.echo_plan(), lane_case.REST)
    assert results["echo_mv"] == pytest.approx(17.0, abs=1e-6)
    assert results["own_edge_offset_ps"] == pytest.approx(25.0, abs=1e-3)
    assert results["latency_tx_ns"] == pytest.approx(0.350, abs=1e-9)
    assert results["static_high_mv"] == pytest.approx(5.0, abs=1e-9)
    assert results["static_low_mv"] == pytest.approx(-3.0, abs=1e-9)


def assert_prbs_figures(results, far_to_near, near_to_far):
    """Errors, bits, eye and receive latency of the synthetic PRBS7 cases."""
    assert results["errors_far_to_near"] == far_to_near
    assert results["errors_near_to_far"] == near_to_far
    assert results["errors"] == far_to_near + near_to_far
    assert results["bits_each_way"] == 48
    assert results["eye_height_mv"] == pytest.approx(180.0, abs=1e-6)
    assert results["latency_rx_ns"] == pytest.approx(0.73, abs=1e-9)


def test_synthetic_prbs_run():
    results = lane.analyse_prbs([(CASES / "lane_prbs", lane_case.prbs_plan())], 1.2, lane_case.prbs_timing(),
                                lane_case.COMPARED)
    assert_prbs_figures(results, far_to_near=2, near_to_far=1)
    assert results["energy_wire_pj_per_bit"] == pytest.approx(7.68, rel=1e-9)
    # own edges 25 ps after the instants on ref, far boundaries half a UI less half a ramp before them
    (patterns,) = results["_patterns"]
    assert patterns["own_offset_ps"] == pytest.approx(25.0, abs=1e-6)
    assert patterns["phase_ps"] == pytest.approx(400.0 - 62.5, abs=1e-6)


def split_runs(part1=CASES / "lane_prbs_part1", part2=CASES / "lane_prbs_part2", plans=None):
    plans = plans or lane_case.split_plans()
    return lane.analyse_prbs([(part1, plans[0]), (part2, plans[1])], 1.2, lane_case.prbs_timing(),
                             lane_case.SPLIT_COMPARED)


def test_synthetic_split_run():
    results = split_runs()
    # flips at 10 and 23 in part one, at 24 and 39 in part two: the seam's two bits count once each
    # slicer 2's lowest one is in part one and its highest zero in part two
    assert_prbs_figures(results, far_to_near=4, near_to_far=2)
    # 5 words at 7.68 pJ and 9 words at twice that, weighted by time
    assert results["energy_wire_pj_per_bit"] == pytest.approx((5 * 7.68 + 9 * 15.36) / 14, rel=1e-9)
    assert len(results["_patterns"]) == 2
    for patterns in results["_patterns"]:
        assert patterns["own_offset_ps"] == pytest.approx(25.0, abs=1e-6)
        assert patterns["phase_ps"] == pytest.approx(400.0 - 62.5, abs=1e-6)


def test_placement_is_pooled_over_the_parts():
    few = {"phases": np.array([1e-12, 2e-12, 3e-12]), "own_offsets": np.array([10e-12, 10e-12, 10e-12])}
    one = {"phases": np.array([10e-12]), "own_offsets": np.array([40e-12])}
    for parts in ([few, one], [one, few]):
        placed = lane.place_patterns(parts)
        for part in placed:
            assert part["phase_ps"] == pytest.approx(2.5, abs=1e-9)
            assert part["own_offset_ps"] == pytest.approx(17.5, abs=1e-9)


def test_own_edge_offset_needs_an_edge():
    assert lane.own_edge_offset(np.array([-4e-12, 8e-12])) == pytest.approx(2e-12, abs=1e-18)
    with pytest.raises(lane.spice.SpiceError):
        lane.own_edge_offset(np.array([]))


def test_each_part_alone_gives_a_wider_eye():
    plans = lane_case.split_plans()
    for number, plan in enumerate(plans, 1):
        part = lane.analyse_prbs_part(CASES / f"lane_prbs_part{number}", 1.2, plan, lane_case.prbs_timing())
        eye, _ = lane.measure.worst_eye_height(part["samples"], part["bits"])
        assert eye > 0.2


def test_synthetic_runs_match_their_generator(tmp_path):
    lane_case.main(tmp_path)
    for name in ("lane_echo", "lane_prbs", "lane_prbs_part1", "lane_prbs_part2"):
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
    return lane.analyse_prbs([(folder, lane_case.prbs_plan())], 1.2, lane_case.prbs_timing(), lane_case.COMPARED)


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
            lane.analyse_prbs([(CASES / name, plan)], 1.2, lane_case.prbs_timing(), lane_case.COMPARED)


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


# PARTS THAT DO NOT JOIN

def test_missing_part_fails(tmp_path):
    plans = lane_case.split_plans()
    with pytest.raises(ValueError, match="compare 24 bits"):
        lane.analyse_prbs([(CASES / "lane_prbs_part1", plans[0])], 1.2, lane_case.prbs_timing(),
                          lane_case.SPLIT_COMPARED)
    with pytest.raises(ValueError, match="starts at bit 24"):
        lane.analyse_prbs([(CASES / "lane_prbs_part2", plans[1])], 1.2, lane_case.prbs_timing(),
                          lane_case.SPLIT_COMPARED)
    with pytest.raises(ValueError):
        split_runs(part2=tmp_path)


@pytest.mark.parametrize("part", [1, 2])
@pytest.mark.parametrize("edit", [
    lambda lines: lines[:len(lines) // 2],
    lambda lines: lines[:-40],
    garble_number,
], ids=["half", "last_points", "number"])
def test_truncated_part_fails(tmp_path, edit, part):
    folder = run_copy(tmp_path, f"lane_prbs_part{part}", edit)
    with pytest.raises((ValueError, lane.spice.SpiceError)):
        split_runs(**{f"part{part}": folder})


def test_parts_in_the_wrong_order_fail():
    plans = lane_case.split_plans()
    with pytest.raises(ValueError, match="starts at bit"):
        lane.analyse_prbs([(CASES / "lane_prbs_part2", plans[1]), (CASES / "lane_prbs_part1", plans[0])], 1.2,
                          lane_case.prbs_timing(), lane_case.SPLIT_COMPARED)


@pytest.mark.parametrize("change, match", [
    (dict(offset=28), "starts at bit"),
    (dict(offset=20), "starts at bit"),
    (dict(compared=28), "compare"),
    (dict(window=(2, None)), "window starts"),
    (dict(far_t0=lane_case.FAR_T0 + 10e-12), "grids"),
    (dict(ck0_tx=lane_case.PRBS_CK0 + lane.UI), "grids"),
], ids=["gap", "overlap", "too_many_bits", "window_overlap", "far_grid", "word_grid"])
def test_parts_that_do_not_join_fail(change, match):
    plans = lane_case.split_plans()
    for name, value in change.items():
        setattr(plans[1], name, value)
    with pytest.raises(ValueError, match=match):
        lane.check_parts(plans, lane_case.SPLIT_COMPARED)


def test_part_that_sends_the_wrong_own_bits_fails():
    plans = lane_case.split_plans()
    plans[1].own_bits = plans[0].own_bits
    with pytest.raises(ValueError, match="own sequence"):
        lane.check_parts(plans, lane_case.SPLIT_COMPARED)
    plans = lane_case.split_plans()
    plans[1].own_history = plans[1].own_history[::-1]
    with pytest.raises(ValueError, match="own sequence"):
        lane.check_parts(plans, lane_case.SPLIT_COMPARED)


def test_part_that_slipped_a_bit_fails(tmp_path):
    # part two's far bits arrive one bit later than part one's: no error, but not the same sequence position
    lane_case.split_case(tmp_path / "slipped", 1, lag_far_to_near=lane_case.LAG_FAR_TO_NEAR + 1)
    with pytest.raises(lane.spice.SpiceError, match="do not join"):
        split_runs(part2=tmp_path / "slipped")
    lane_case.split_case(tmp_path / "late", 1, lag_near_to_far=lane_case.LAG_NEAR_TO_FAR - 1)
    with pytest.raises(lane.spice.SpiceError, match="do not join"):
        split_runs(part2=tmp_path / "late")
