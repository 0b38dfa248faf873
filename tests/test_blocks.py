import numpy as np
import pytest

from duplex import blocks
from duplex.blocks import BlockError

UI = blocks.UI
PS = 1e-12


# PULSE RUNS

def triangle(t, start, peak, width=UI):
    """A known pulse: rises from start to its peak over half a width and falls back over the other half."""
    rise = np.clip((t - start) / (width / 2), 0, 1)
    fall = np.clip((t - start - width / 2) / (width / 2), 0, 1)
    return peak * (rise - fall)


def sequence_run(plan, names, peaks, rest=0.0123, edge=100 * PS, tail=None):
    t = np.arange(0.0, plan.stop(len(names)), 2 * PS)
    diff = np.full_like(t, rest)
    for index, peak in enumerate(peaks):
        diff += triangle(t, plan.launch(index) + 150 * PS, peak)
        if tail is not None:
            diff += tail * np.exp(-(t - plan.launch(index)) / (4 * UI)) * (t > plan.launch(index))
    pad = 0.3 + diff
    return t, {"v(pad)": pad, "v(ref)": pad - diff}


def test_sequence_gives_each_known_pulse_against_the_rest_level():
    plan = blocks.PulsePlan()
    names = ("far", "next1", "fext1")
    run = sequence_run(plan, names, (0.44, -0.016, 0.008))
    responses = blocks.split_sequence(run, names, plan, 100 * PS)
    grid = np.arange(int(round(blocks.RESPONSE_UI * UI / blocks.DT))) * blocks.DT
    for name, peak in zip(names, (0.44, -0.016, 0.008)):
        assert responses[name] == pytest.approx(triangle(grid, 150 * PS, peak), abs=1e-6)
    # the far pulse arrives at its half height a quarter UI after its start
    assert blocks.arrival(responses["far"]) == pytest.approx(150 * PS + UI / 4, abs=0.5 * PS)


def test_sequence_fails_when_a_response_runs_into_the_next():
    plan = blocks.PulsePlan()
    names = ("far", "next1")
    run = sequence_run(plan, names, (0.44, 0.016), tail=0.01)
    with pytest.raises(BlockError, match="died away"):
        blocks.split_sequence(run, names, plan, 100 * PS)


def test_sequence_fails_when_the_run_ends_early():
    plan = blocks.PulsePlan()
    names = ("far", "next1")
    t, v = sequence_run(plan, names, (0.44, 0.016))
    keep = t < plan.launch(1) + 2 * UI
    with pytest.raises(BlockError, match="ends"):
        blocks.split_sequence((t[keep], {k: x[keep] for k, x in v.items()}), names, plan, 100 * PS)


def test_sequence_fails_without_a_quiet_rest():
    plan = blocks.PulsePlan()
    t, v = sequence_run(plan, ("far",), (0.44,))
    v["v(pad)"] = v["v(pad)"] + 1e-3 * np.sin(2 * np.pi * t / (100 * PS))
    with pytest.raises(BlockError, match="at rest"):
        blocks.split_sequence((t, v), ("far",), plan, 100 * PS)


def own_run(select, rise_delay, fall_delay, vdd=1.2, swing=0.75):
    t = np.arange(0.0, 12e-9, 2 * PS)
    clocks = {}
    for k in range(4):
        phase = (select + k * UI) % (4 * UI)
        clocks[f"v(ck{k}t)"] = np.where(((t - phase) % (4 * UI)) < 2 * UI, vdd, 0.0)
    rise, fall = select + rise_delay, select + UI + fall_delay
    pad = 0.2 + swing * (np.clip((t - rise) / (100 * PS) + 0.5, 0, 1) - np.clip((t - fall) / (100 * PS) + 0.5, 0, 1))
    ref = 0.2 + 0.25 * (pad - 0.2)
    return t, {"v(pad)": pad, "v(ref)": ref, **clocks}


def test_own_launch_finds_select_edge_and_both_delays():
    run = own_run(select=5.6e-9, rise_delay=380 * PS, fall_delay=320 * PS)
    tx = blocks.own_launch(run, 1.2)
    assert tx["launch"] == pytest.approx(5.6e-9, abs=3 * PS)
    assert tx["rise_delay"] == pytest.approx(380 * PS, abs=3 * PS)
    assert tx["fall_delay"] == pytest.approx(320 * PS, abs=3 * PS)
    assert tx["pad_edge"] == pytest.approx(60 * PS, abs=3 * PS)


def test_own_launch_keeps_rise_and_fall_apart():
    run = own_run(select=5.6e-9, rise_delay=320 * PS, fall_delay=380 * PS)
    tx = blocks.own_launch(run, 1.2)
    assert tx["rise_delay"] < tx["fall_delay"]


def test_own_launch_fails_on_a_pulse_of_two_bits():
    t, v = own_run(select=5.6e-9, rise_delay=380 * PS, fall_delay=320 * PS + UI)
    with pytest.raises(BlockError, match="one UI"):
        blocks.own_launch((t, v), 1.2)


def test_own_launch_fails_when_the_bit_never_left():
    t, v = own_run(select=5.6e-9, rise_delay=380 * PS, fall_delay=320 * PS, swing=0.01)
    with pytest.raises(BlockError, match="only"):
        blocks.own_launch((t, v), 1.2)


def test_own_response_is_taken_against_its_own_rest():
    t, v = own_run(select=5.6e-9, rise_delay=380 * PS, fall_delay=320 * PS)
    response = blocks.own_response((t, v), 5.6e-9, 1.35e-9)
    grid = 5.6e-9 + blocks.DT * np.arange(response.size)
    assert response == pytest.approx(np.interp(grid, t, v["v(pad)"] - v["v(ref)"]), abs=1e-9)
    assert np.max(response) == pytest.approx(0.75 * 0.75, abs=1e-6)


# SLICER DECISIONS

def slicer_run(decided, vdd=1.2, resolved=True, skip=None):
    """Four slicers clocked a UI apart from 1.1 ns, deciding the given bits word by word."""
    t = np.arange(0.0, blocks.word_start(len(decided)) + 3.5e-9, 5 * PS)
    v = {}
    for k in range(4):
        first = 1.1e-9 + k * UI
        clock = np.where(((t - first) % (4 * UI) < 2 * UI) & (t >= first), vdd, 0.0)
        q = np.zeros_like(t)
        edges = first + 4 * UI * np.arange(len(decided) + 1)
        for word, edge in enumerate(edges[:len(decided)]):
            level = vdd * decided[word][k] if (resolved or word not in (0, 1)) else vdd / 2
            q = np.where(t >= edge + 100 * PS, level, q)
        if skip == k:
            clock = np.where((t > edges[1] - UI) & (t < edges[1] + 3 * UI), 0.0, clock)
        v[f"v(ck{k})"] = clock
        v[f"v(q{k})"] = q
        v[f"v(qb{k})"] = np.where(q == vdd / 2, vdd / 2, vdd - q)
    return t, v


def test_decisions_follow_each_slicer_in_each_word():
    decided = [[1, 0, 1, 1], [0, 0, 1, 0], [1, 1, 0, 0]]
    found = blocks.decisions(slicer_run(decided), 1.2, 3)
    assert found.tolist() == decided


def test_an_unresolved_latch_fails():
    with pytest.raises(BlockError, match="qb"):
        blocks.decisions(slicer_run([[1, 0, 1, 1], [0, 0, 1, 0]], resolved=False), 1.2, 2)


def test_words_before_first_are_not_read():
    run = slicer_run([[1, 0, 1, 1], [0, 0, 1, 0], [1, 1, 0, 0]], resolved=False)
    assert blocks.decisions(run, 1.2, 3, first=2).tolist() == [[1, 1, 0, 0]]


def test_a_missing_clock_edge_fails():
    with pytest.raises(BlockError, match="clocked"):
        blocks.decisions(slicer_run([[1, 0, 1, 1], [0, 0, 1, 0], [1, 1, 1, 1]], skip=2), 1.2, 3)


# THRESHOLD SEARCH

def comparator(thresholds, memory=0.0):
    """Decisions of four ideal slicers whose threshold moves by memory away from their last decision."""
    last = np.zeros(4)

    def run_step(offsets):
        found = np.zeros(np.shape(offsets), dtype=int)
        for word, row in enumerate(offsets):
            for k in range(4):
                found[word, k] = int(row[k] > thresholds[k] + memory * (2 * last[k] - 1))
                last[k] = found[word, k]
        return found
    return run_step


def test_search_finds_unequal_thresholds():
    truth = [-0.0743, 0.0212, -0.0011, 0.0689]
    found, spread = blocks.search_thresholds(comparator(truth))
    resolution = 2 * blocks.THRESHOLD_WINDOW / (blocks.THRESHOLD_WORDS + 1) ** blocks.THRESHOLD_ROUNDS
    assert found == pytest.approx(truth, abs=resolution)
    assert spread == 0.0


def test_search_keeps_flips_inside_and_reports_memory():
    truth = [-0.05, 0.0, 0.02, 0.05]
    found, spread = blocks.search_thresholds(comparator(truth, memory=1e-3))
    assert found == pytest.approx(truth, abs=2e-3)
    assert 0.0 < spread < 5e-3


def test_search_fails_outside_its_window():
    with pytest.raises(BlockError, match="outside"):
        blocks.search_thresholds(comparator([0.0, 0.0, 0.25, 0.0]))
    with pytest.raises(BlockError, match="outside"):
        blocks.search_thresholds(comparator([0.0, -0.25, 0.0, 0.0]))


def test_search_fails_on_a_garbled_run():
    with pytest.raises(BlockError, match="decisions"):
        blocks.search_thresholds(lambda offsets: np.zeros((2, 4), dtype=int))
    with pytest.raises(BlockError, match="decisions"):
        blocks.search_thresholds(lambda offsets: np.full(np.shape(offsets), 2))


# THRESHOLD FIT

def test_fit_recovers_a_known_curve():
    codes = np.array(blocks.THRESHOLD_CODES)
    curve = lambda c: -0.075 + 2.4e-3 * c - 4e-6 * c ** 2
    table, residue = blocks.fit_thresholds(codes, curve(codes))
    assert table == pytest.approx(curve(np.arange(64)), abs=1e-9)
    assert residue == pytest.approx(0.0, abs=1e-9)
    assert table[32] - table[31] == pytest.approx(2.4e-3 - 4e-6 * 63, rel=1e-6)


def test_fit_reports_a_step_it_can_not_follow():
    codes = np.array(blocks.THRESHOLD_CODES)
    values = -0.075 + 2.4e-3 * codes + np.where(codes >= 32, 8e-3, 0.0)
    _, residue = blocks.fit_thresholds(codes, values)
    assert residue > 1e-3


def test_fit_fails_on_a_trim_that_falls():
    with pytest.raises(BlockError, match="rise"):
        blocks.fit_thresholds(blocks.THRESHOLD_CODES, [0.07, 0.02, -0.02, -0.07])


def test_fit_fails_on_missing_or_repeated_codes():
    with pytest.raises(BlockError):
        blocks.fit_thresholds([0, 63, 21], [-0.07, 0.07])
    with pytest.raises(BlockError):
        blocks.fit_thresholds([0, 21, 21, 63], [-0.07, -0.02, -0.02, 0.07])
    with pytest.raises(BlockError):
        blocks.fit_thresholds([0, 21, 42, 63], [-0.07, float("nan"), 0.02, 0.07])


# DECK AND COMMAND OUTPUT

def test_figures_must_all_be_printed():
    log = "pad_high = 0.97\nref_high = 0.97\npad_low = oops\n"
    with pytest.raises(BlockError, match="pad_low"):
        blocks.figures_of(log, ("pad_high", "ref_high", "pad_low"), "hybrid_dc.sp")


TRAIN_OUTPUT = """a_zqp_code = 12
a_zqn_code = 11
a_zqt_code = 11
a_delay_code = 21
{trims}
a_train_us = 14.7
b_zqp_code = 13
b_train_us = 14.9
train_us = 14.9
"""


def trims(a_n=(31, 32, 33, 30), a_p=(32, 32, 34, 29)):
    lines = [f"a_trim_n_{k} = {code}" for k, code in enumerate(a_n)]
    lines += [f"a_trim_p_{k} = {code}" for k, code in enumerate(a_p)]
    lines += [f"b_trim_n_{k} = 5" for k in range(4)]
    return "\n".join(lines)


def test_trained_codes_are_end_a_and_the_longer_time():
    codes, train_us = blocks.trained_codes(TRAIN_OUTPUT.format(trims=trims()))
    assert (codes.zqp, codes.zqn, codes.zqt, codes.delay) == (12, 11, 11, 21)
    assert codes.trim_n == [31, 32, 33, 30] and codes.trim_p == [32, 32, 34, 29]
    assert train_us == 14.9


def test_trained_codes_fail_on_a_missing_trim():
    text = TRAIN_OUTPUT.format(trims=trims()).replace("a_trim_p_2 = 34\n", "")
    with pytest.raises(BlockError, match="trim_p_2"):
        blocks.trained_codes(text)


# SETTLED STATE

RAW = """Title: thresholds
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xs0.vbp)\tvoltage
\t2\tv(n.xs0.xm1.nsg13_lv_pmos#gp)\tvoltage
\t3\tv(pad_s0)\tvoltage
\t4\tv(ck0)\tvoltage
\t5\ti(vrx)\tcurrent
Values:
 0\t5.1195e-08
\t0.70
\t0.5
\t0.97
\t0.0
\t-1e-3
 1\t5.12e-08
\t7.4123e-01
\t0.6
\t0.98
\t1.2e-3
\t-2e-3
"""


def test_state_keeps_the_last_point_of_plain_nodes():
    lines = blocks.state_lines(RAW).splitlines()
    assert lines == [".ic v(xs0.vbp)=0.74123", ".ic v(ck0)=0.0012"]


def test_state_fails_on_a_cut_file_or_without_the_bias():
    with pytest.raises(BlockError, match="numbers"):
        blocks.state_lines(RAW[:RAW.rindex("\t1.2e-3")])
    with pytest.raises(BlockError, match="bias"):
        blocks.state_lines(RAW.replace("xs0.vbp", "xs0.other"))
    with pytest.raises(BlockError, match="no readable state"):
        blocks.state_lines("Title: thresholds\n")


def clock_log(skip=None):
    lines = ["dcd_pct = 0.3", "phase_err_ps = 3.9"]
    for path in ("main", "copy"):
        lines += [f"{path}_c{code:02d}_ps = {150 + 5 * code + (3 if path == 'copy' else 0)}"
                  for code in range(64) if (path, code) != skip]
    return "\n".join(lines)


def test_clock_tables_take_main_and_copy_apart():
    tables = blocks.clock_tables(clock_log())
    assert tables["main_ps"][10] == 200 and tables["copy_ps"][10] == 203
    assert tables["dcd_ps"] == pytest.approx(0.3 / 100 * 1600)
    assert tables["phase_error_ps"] == 3.9


def test_clock_tables_fail_on_a_missing_code():
    with pytest.raises(BlockError, match="copy_c17_ps"):
        blocks.clock_tables(clock_log(skip=("copy", 17)))
    with pytest.raises(BlockError, match="dcd_pct"):
        blocks.clock_tables(clock_log().replace("dcd_pct = 0.3", ""))


def half_log(first, nearest, dcd):
    lines = [f"dcd_pct = {dcd}", "phase_err_ps = 3.9", f"code_for_400 = {nearest}"]
    for path in ("main", "copy"):
        lines += [f"{path}_c{code:02d}_ps = {150 + 5 * code + (3 if path == 'copy' else 0)}"
                  for code in range(first, first + 32)]
    return "\n".join(lines)


def test_clock_tables_join_two_halves_in_either_order():
    # 400 ps falls on code 50, in the upper half
    lower, upper = half_log(0, 31, 0.7), half_log(32, 50, 0.2)
    for logs in ([lower, upper], [upper, lower]):
        tables = blocks.clock_tables(logs)
        assert tables["main_ps"][10] == 200 and tables["copy_ps"][50] == 403
        assert len(tables["main_ps"]) == 64
        assert tables["dcd_ps"] == pytest.approx(0.2 / 100 * 1600)


def test_clock_tables_fail_on_halves_that_overlap_or_disagree():
    with pytest.raises(BlockError, match="main_c32_ps in 2 of its runs"):
        blocks.clock_tables([half_log(0, 31, 0.7), half_log(32, 50, 0.2), half_log(32, 50, 0.2)])
    with pytest.raises(BlockError, match="main_c00_ps in 0"):
        blocks.clock_tables([half_log(32, 50, 0.2)])
    with pytest.raises(BlockError, match="another code"):
        blocks.clock_tables([half_log(0, 31, 0.7), half_log(32, 49, 0.2)])


def figure_half(first, nearest, ref_error, boundary=45):
    """A half of the sweep as clocks.sweep prints it: 5 ps a code, copy 3 ps long, late from boundary."""
    lines = [f"code_for_400 = {nearest}", f"dclk_ps = {400 + first / 100}", f"dcd_pct = {0.2 + first / 100}",
             f"phase_err_ps = {3 + first / 10}", f"edge_ref_error_mv = {ref_error}"]
    if first == 0:
        lines += ["fixed_delay_ps = 151.5", "vote_early_ok = 1"]
    for path in ("main", "copy"):
        lines += [f"{path}_c{code:02d}_ps = {150 + 5 * code + (3 if path == 'copy' else 0)}"
                  for code in range(first, first + 32)]
    lines += [f"vote_c{code:02d} = {int(code >= boundary)}" for code in range(first, first + 32)]
    return "\n".join(lines)


def test_clock_figures_join_two_halves_in_either_order():
    # 400 ps falls on code 50, in the upper half, and the votes turn late at code 45
    lower, upper = figure_half(0, 31, 1.5), figure_half(32, 50, 2.5)
    for logs in ([lower, upper], [upper, lower]):
        found = blocks.clock_figures(logs)
        assert found["range_ps"] == pytest.approx(315)
        assert found["step_max_ps"] == pytest.approx(5) and found["step_min_ps"] == pytest.approx(5)
        assert found["copy_match_ps"] == pytest.approx(3)
        assert found["vote_boundaries"] == 1 and found["vote_boundary_ps"] == pytest.approx(372.5)
        assert found["fixed_delay_ps"] == 151.5 and found["vote_early_ok"] == 1
        assert found["code_for_400"] == 50 and found["dclk_ps"] == pytest.approx(400.32)
        assert found["dcd_pct"] == pytest.approx(0.52) and found["phase_err_ps"] == pytest.approx(6.2)
        assert found["edge_ref_error_mv"] == 2.5
        assert found["main_c63_ps"] == 465 and found["vote_c44"] == 0 and found["vote_c45"] == 1


def test_clock_figures_take_the_worst_reference_error_either_way():
    assert blocks.clock_figures([figure_half(0, 31, 4.0), figure_half(32, 50, 2.5)])["edge_ref_error_mv"] == 4.0
    assert blocks.clock_figures([figure_half(0, 31, 2.5), figure_half(32, 50, 4.0)])["edge_ref_error_mv"] == 4.0


def test_clock_figures_fail_on_a_missing_vote_or_code_0_figure():
    lower, upper = figure_half(0, 31, 1.5), figure_half(32, 50, 2.5)
    with pytest.raises(BlockError, match="vote_c40"):
        blocks.clock_figures([lower, upper.replace("vote_c40 = 0", "")])
    with pytest.raises(BlockError, match="fixed_delay_ps"):
        blocks.clock_figures([lower.replace("fixed_delay_ps = 151.5", ""), upper])
    with pytest.raises(BlockError, match="dclk_ps"):
        blocks.clock_figures([lower, upper.replace("dclk_ps", "dclk")])


@pytest.mark.parametrize("first", [0, 32])
def test_clock_half_deck_cuts_the_sweep(first):
    lines = blocks.clock_half_deck(first).splitlines()
    assert [line for line in lines if line.startswith(".param hold=")][0].split()[3] == f"first={first}"
    assert [line for line in lines if line.startswith("tran ")][0].split()[2] == "322.8n"
    shell = [line for line in lines if "duplex.clocks sweep" in line][0]
    assert shell.endswith(f"--first {first} --count 32")


# COMMITTED PARAMETER FILES

# The drifted clock table beside them is no corner's file.
CORNER_FILES = [path for path in sorted((blocks.spice.ROOT / "duplex/data").glob("*.json"))
                if path.stem != "clock_drift"]


@pytest.mark.parametrize("path", CORNER_FILES, ids=lambda path: path.stem)
def test_parameter_file_says_how_it_was_made_and_loads(path):
    import json
    from duplex import model
    data = json.loads(path.read_text())
    first = next(iter(data))
    assert first == "generated" and "schematics" in data[first] and "duplex/blocks.py" in data[first]
    corner = model.Corner.load(path)
    assert corner.name == path.stem
    assert len(data["pulse"]["own"]) == blocks.RESPONSE_UI * round(blocks.UI / blocks.DT)


def test_committed_drift_table_says_how_it_was_made():
    import json
    data = json.loads((blocks.spice.ROOT / "duplex/data/clock_drift.json").read_text())
    assert next(iter(data)) == "generated" and "make clock-drift" in data["generated"]
    assert len(data["main_ps"]) == len(data["copy_ps"]) == 64
    assert all(b > a for a, b in zip(data["main_ps"], data["main_ps"][1:]))


def test_every_corner_has_a_parameter_file():
    assert [path.stem for path in CORNER_FILES] == ["ff_cold", "ss_hot", "tt"]


def test_written_tables_sit_on_one_line(tmp_path):
    path = blocks.write_parameters({"generated": "by a test", "table": [0.1, -0.0 + 0.0, 2e-06]}, tmp_path / "x.json")
    assert '"table": [0.1, 0.0, 2e-06]' in path.read_text()


def slice_log(skip=None):
    lines = ["slice_up_ohm = 404"]
    for prefix in ("slice_up_low_ohm", "slice_up_high_ohm", "slice_dn_low_ohm", "slice_dn_high_ohm"):
        lines += [f"{prefix}_c{code:02d} = {540 - 5 * code + (1 if 'high' in prefix else 0)}"
                  for code in range(32) if (prefix, code) != skip]
    return "\n".join(lines)


def test_slice_tables_by_side_and_operating_point():
    tables = blocks.slice_tables(slice_log())
    assert tables["up_low"][2] == 530 and tables["up_high"][2] == 531
    assert tables["down_low"][31] == 385 and tables["down_high"][0] == 541


def test_slice_tables_cut():
    with pytest.raises(BlockError, match="slice_up_low_ohm_c00"):
        blocks.slice_tables("slice_up_ohm = 404\n")
    with pytest.raises(BlockError, match="slice_dn_high_ohm_c07"):
        blocks.slice_tables(slice_log(skip=("slice_dn_high_ohm", 7)))


def test_slice_tables_open_side():
    log = slice_log().replace("slice_dn_low_ohm_c05 = 515", "slice_dn_low_ohm_c05 = 3.1e8")
    with pytest.raises(BlockError, match="slice_dn_low_ohm_c05"):
        blocks.slice_tables(log)
    log = slice_log().replace("slice_up_high_ohm_c00 = 541", "slice_up_high_ohm_c00 = -2")
    with pytest.raises(BlockError, match="slice_up_high_ohm_c00"):
        blocks.slice_tables(log)


def test_zq_table_figures_rename_only_the_nearest_codes():
    found = {"zqp_code": 12, "zqn_code": 11, "zqt_code": 10, "zqp_switch_code": 13, "zq_decision_ns": 1.27,
             "zqp_weakest_ohm": 980.5, "zqt_c00": 0}
    assert blocks.zq_table_figures(found) == {
        "zqp_nearest_code": 12, "zqn_nearest_code": 11, "zqt_nearest_code": 10, "zqp_switch_code": 13,
        "zq_decision_ns": 1.27, "zqp_weakest_ohm": 980.5, "zqt_c00": 0}


def test_pulse_decks_get_merged_slices_only_without_mismatch(tmp_path):
    nominal = blocks.Setup(tmp_path, "* tt\n.lib x.lib mos_tt\n", "", 1.2, "tt", False)
    sampled = blocks.Setup(tmp_path, "* tt\n.lib x.lib mos_tt_mismatch\n", "", 1.2, "tt", False)
    merged = blocks.lane_inputs(nominal)["levels.spice"]
    assert merged.count("sst_slice m=4") == 2
    assert blocks.lane_inputs(sampled)["levels.spice"] == blocks.spice.levels_text()


def test_slice_run_keeps_every_figure_line_in_order(monkeypatch):
    log = slice_log() + "\nslice_ohm = 401.5\nnote: not a figure\nslice_ohm = 398.2\nzq_low_ohm = 512\n"
    monkeypatch.setattr(blocks, "composed_run", lambda setup, sub, bench: (None, log))
    tables, lines = blocks.slice_resistance(None)
    assert tables["up_low"][2] == 530
    assert lines[0] == "slice_up_ohm = 404"
    assert lines[-3:] == ["slice_ohm = 401.5", "slice_ohm = 398.2", "zq_low_ohm = 512"]
    assert len(lines) == 1 + 4 * 32 + 3


def test_zq_codes_deck_keeps_the_search_and_sweeps_only():
    whole = (blocks.spice.ROOT / "benches/zq_table.sp").read_text()
    lean = blocks.zq_codes_deck()
    for kept in ("* TRIP POINT\n", "dc vpc 0 31 1", "dc vtc 0 31 1", "dc vnc 0 31 1", "wrdata zq_down.txt",
                 'echo "zq reference $best supply $supply"', "\nquit\n.endc\n.end"):
        assert kept in lean
    for cut in ("zq decision", "tran 100p 44n", "zq_clock.txt", "option sparse"):
        assert cut in whole and cut not in lean
    assert lean.count("tran 0.5n 21n") == 1
