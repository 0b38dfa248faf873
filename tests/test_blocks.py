import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from duplex import blocks, slicer
from duplex.blocks import BlockError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import slicer_runs  # noqa: E402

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


# SLICER THRESHOLDS

LEVELS = {"pad_high": 0.95, "ref_high": 0.9529, "pad_ohm_high": 31.3, "ref_ohm_high": 126.0,
          "pad_low": 0.25, "ref_low": 0.2465, "pad_ohm_low": 31.4, "ref_ohm_low": 126.4}


def compose_vectors(text):
    return {name: values.split() for name, values in re.findall(r"^compose (\w+) values (.*)$", text, re.M)}


def test_threshold_jobs_go_farthest_first_to_any_trial():
    text = blocks.threshold_jobs("n", LEVELS, [0, 1, 2, 4, 8, 15, 16, 31, 32])
    jobs = compose_vectors(text)
    assert set(jobs["jtrial"]) == {"99"}
    assert jobs["jcn"] == ["0", "32", "16", "8", "4", "2", "1", "15", "31"]
    assert set(jobs["jcp"]) == {"32"} and set(jobs["jpair"]) == {"0"} and set(jobs["jmode"]) == {"0.9529"}
    assert ".param pad_ohm=31.3 ref_ohm=126 rest_ref=0.9529" in text
    assert all(len(values) == 9 for name, values in jobs.items() if name.startswith("j"))


def test_threshold_jobs_of_the_p_trim_at_the_low_level():
    jobs = compose_vectors(blocks.threshold_jobs("p", LEVELS, [0, 63, 5, 9]))
    assert jobs["jcp"] == ["0", "63", "9", "5"] and set(jobs["jcn"]) == {"32"}
    assert set(jobs["jpair"]) == {"1"} and set(jobs["jmode"]) == {"0.2465"}


def threshold_run(path, thresholds, pair="n", rest=0.9529):
    """A thresholds.txt of four trials, each searching its codes in turn."""
    codes = sorted(thresholds)
    trials = {}
    for trial, chunk in enumerate(np.array_split(np.array(codes), 4)):
        words = []
        for code in chunk:
            key = (int(code), 32) if pair == "n" else (32, int(code))
            words += [(*key, rest, level) for level in slicer_runs.bisection(thresholds[code], -0.2, 0.2, 12)]
        trials[trial] = (f"ck{trial}", words)

    def threshold(trial, code_n, code_p, mode):
        return thresholds[code_n if pair == "n" else code_p]
    slicer_runs.write_run(path, *slicer_runs.search_run(trials, threshold, lambda *key: 0.0, coded=(0, 1, 2, 3)))


def test_read_thresholds_known_answers(tmp_path):
    truth = {0: -0.0831, 1: -0.0812, 16: -0.0405, 31: -0.0051, 32: -0.0027, 47: 0.0322, 63: 0.0713}
    threshold_run(tmp_path / "thresholds.txt", truth, "p", 0.2465)
    found, widest = blocks.read_thresholds(tmp_path / "thresholds.txt", "p", 0.2465)
    assert sorted(found) == sorted(truth)
    assert [found[code] for code in sorted(truth)] == pytest.approx([truth[code] for code in sorted(truth)], abs=0.1e-3)
    assert widest == pytest.approx(0.4 / 2 ** 12, rel=0.01)


def test_read_thresholds_fail_on_another_level_or_a_garbled_run(tmp_path):
    threshold_run(tmp_path / "thresholds.txt", {0: -0.08, 16: -0.04, 32: 0.0, 63: 0.07})
    assert blocks.read_thresholds(tmp_path / "thresholds.txt", "p", 0.2465)[0] == {}
    (tmp_path / "thresholds.txt").write_text("time v(ck0)\n0 0\n1e-9 x\n")
    with pytest.raises(BlockError, match="thresholds"):
        blocks.read_thresholds(tmp_path / "thresholds.txt", "n", 0.9529)


def test_threshold_table_of_an_even_trim():
    measured = {code: -0.077 + 2.4e-3 * code for code in slicer.trim_codes()}
    table, residue, figures = blocks.threshold_table(measured)
    assert table[37] - table[36] == pytest.approx(2.4e-3) and residue == pytest.approx(0, abs=1e-12)
    measured[33] += 0.8e-3
    assert blocks.threshold_table(measured)[1] == pytest.approx(0.8e-3)


def test_threshold_table_shares_each_segment_among_the_binary_weights():
    # binary weights 3, 6, 12 and 24 mV sum to 45 mV, but each segment measures only 30 mV
    # and each carry 2 mV, so the additive table steps back 15 mV at every carry
    measured = {0: 0.0, 1: 3e-3, 2: 6e-3, 4: 12e-3, 8: 24e-3}
    for unit in range(4):
        measured[unit << 4] = unit * 0.032
        measured[(unit << 4) + 15] = unit * 0.032 + 0.030
    measured[33] = 0.032 * 2 + 0.030 * 3 / 45
    assert set(measured) == set(slicer.trim_codes(4))
    table, distance, figures = blocks.threshold_table(measured, 4)
    assert table[15] == pytest.approx(measured[15]) and table[31] == pytest.approx(measured[31])
    assert table[47] - table[32] == pytest.approx(0.030 * 15 / 15)
    assert table[40] - table[32] == pytest.approx(0.030 * 24 / 45)
    assert np.all(np.diff(table) > 0)
    assert figures["step_min"] == pytest.approx(-13.0)


def test_rising_table_pools_what_goes_backwards_only():
    assert list(blocks.rising([1.0, 3.0, 2.0, 4.0, 0.0, 5.0])) == pytest.approx([1.0, 2.25, 2.25, 2.25, 2.25, 5.0])
    assert list(blocks.rising([0.5, 1.0, 1.5])) == [0.5, 1.0, 1.5]


def test_threshold_table_keeps_a_backward_carry_out_of_the_model_and_in_the_rows():
    codes = slicer.trim_codes(4)
    units = [0.040, 0.030, 0.040]
    measured = {code: -0.08 + sum(units[:code >> 4]) + 2.5e-3 * (code & 15) for code in codes}
    table, distance, figures = blocks.threshold_table(measured, 4)
    assert np.all(np.diff(table) >= 0)
    # unit 2 is 7.5 mV short of the binary part below it, so the carry into it steps back by 7.5 mV
    assert figures["step_min"] == pytest.approx(-7.5)
    assert distance == pytest.approx(3.75e-3)


def test_search_pauses_are_let_pass_and_nothing_else():
    for line in ("doAnalyses: pause requested", "tran simulation interrupted", "simulation interrupted",
                 "doAnalyses: Too many iterations without convergence"):
        assert blocks.PAUSES.fullmatch(line.strip().lower())
    for line in ("doAnalyses: TRAN:  Timestep too small", "Error: no such vector"):
        assert not blocks.PAUSES.fullmatch(line.strip().lower())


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


@pytest.mark.parametrize("returncode, failure", [(3, blocks.TrainingFailed), (2, BlockError), (1, BlockError)])
def test_train_tells_a_link_that_did_not_train_from_one_that_did_not_run(monkeypatch, returncode, failure):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout="train: the link did not train\n")

    monkeypatch.setattr(blocks.subprocess, "run", run)
    with pytest.raises(failure) as caught:
        blocks.train("tt.json")
    assert isinstance(caught.value, blocks.TrainingFailed) == (returncode == 3)


def test_train_module_exits_apart_on_no_training_and_on_a_crash(monkeypatch, tmp_path):
    import tb.train
    params = tmp_path / "tt.json"
    params.write_text("{}")
    monkeypatch.setattr(tb.train, "BUILD", tmp_path / "build")
    monkeypatch.setattr(tb.train, "build_at", lambda *args, **kwargs: None)
    for misses, code in ((["end b flagged status 5 at cycle 634"], 3),
                         (["stopped by an exception, see sim.log"], 2)):
        monkeypatch.setattr(tb.train, "run_case", lambda *args, misses=misses, **kwargs: (1, {"misses": misses}))
        assert tb.train.main([str(params)]) == code
    assert tb.train.NOT_TRAINED == blocks.NOT_TRAINED


def bench_main(monkeypatch, tmp_path, train, search_pass=1, model=None):
    """blocks.main on stand-ins for every run, training replaced by train and the model by model."""
    clock = {"fixed_delay_ps": 228.5, "vote_search_code": 21, "vote_search_pass": search_pass}
    if search_pass:
        clock["trained_dclk_ps"] = 400.3
    figures = {"reach": [40.0], "residue": 1.0, "step_max": 3.0, "step_min": 1.0}
    thresholds = {pair: {"figures": figures, "residue": 1e-3, "spread": 1e-4, "table": np.arange(64) * 1e-3}
                  for pair in "np"}
    data = {"missing": {}, "assumed": {}, "recorded": {}, "codes_used": {"zqp": 11, "zqn": 11, "zqt": 10},
            "timing": {"tx_rise_ps": 90.0, "tx_fall_ps": 92.0, "tx_rise_fall_ps": 2.0, "pad_edge_ps": 60.0},
            "pulse": {"far": [0.1, 0.2], "own": [0.3, -0.1]}}
    printed = {"zq": {"zq_decision_ns": 1.27}, "slice": ["slice_up_ohm = 404"], "clock": clock}
    drivers = []

    def driver_ohm(setup, codes):
        drivers.append(codes)
        return 40.0, 41.0

    monkeypatch.setattr(blocks, "setup_from_environment", lambda corner, folder: blocks.Setup(
        tmp_path, "", "", 1.2, "tt", False))
    monkeypatch.setattr(blocks, "characterise", lambda setup, pool: (data, thresholds, printed))
    monkeypatch.setattr(blocks, "model_figures", model or (lambda path: {
        "margin_left": 0.3, "margin_right": 0.31, "pda_eye_mv": 80.0, "delay_code": 21, "d_clk_ps": 400.3}))
    monkeypatch.setattr(blocks, "train", train)
    monkeypatch.setattr(blocks, "driver_ohm", driver_ohm)
    code = blocks.main([])
    return code, drivers


def test_a_link_that_does_not_train_leaves_out_only_its_codes(monkeypatch, tmp_path, capsys):
    def train(path):
        raise blocks.TrainingFailed("tb.train exited 3: end b flagged status 5 at cycle 634")

    code, drivers = bench_main(monkeypatch, tmp_path, train)
    out, err = capsys.readouterr()
    assert code == 0 and not drivers
    assert "trained_dclk_ps = 400.3" in out and "fixed_delay_ps = 228.5" in out and "margin_ui = 0.3" in out
    assert "delay_code =" not in out and "train_us" not in out and "driver_ohm" not in out
    assert "status 5" in err and "not printed" in err


def test_a_logic_bench_that_can_not_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    def train(path):
        raise BlockError("tb.train exited 2: Icarus build failed")

    code, drivers = bench_main(monkeypatch, tmp_path, train)
    assert code == 1 and not drivers
    assert "logic" in capsys.readouterr().err


def test_votes_the_model_refuses_leave_out_the_model_and_the_logic(monkeypatch, tmp_path, capsys):
    from duplex.model import VoteFitError
    trained = []

    def model(path):
        raise VoteFitError("clock.votes: no sampling offset reproduces the votes")

    code, drivers = bench_main(monkeypatch, tmp_path, lambda path: trained.append(path), model=model)
    out, err = capsys.readouterr()
    assert code == 0 and not drivers and not trained
    assert "fixed_delay_ps = 228.5" in out and "slice_up_ohm = 404" in out
    assert "margin_ui" not in out and "pda_eye_mv" not in out and "train_us" not in out
    assert "refuses the clock path's votes" in err and "not printed" in err


def test_any_other_fault_of_the_model_fails_the_bench(monkeypatch, tmp_path, capsys):
    from duplex.model import ParameterError

    def model(path):
        raise ParameterError("clock.main_ps: expected 64 values, got 63")

    from duplex.lane import Codes
    codes = Codes(11, 11, 10, 21, [32] * 4, [31] * 4)
    code, _ = bench_main(monkeypatch, tmp_path, lambda path: (codes, 14.8), model=model)
    out, err = capsys.readouterr()
    assert code == 1 and "margin_ui" not in out and "the model did not run" in err


def test_trained_link_prints_its_codes_and_the_driver(monkeypatch, tmp_path, capsys):
    from duplex.lane import Codes
    codes = Codes(11, 11, 10, 21, [32] * 4, [31] * 4)
    code, drivers = bench_main(monkeypatch, tmp_path, lambda path: (codes, 14.8))
    out = capsys.readouterr().out
    assert code == 0 and drivers == [codes]
    assert "delay_code = 21" in out and "train_us = 14.8" in out and "driver_ohm = 41" in out


def test_failed_search_leaves_d_clk_out_with_its_reason(monkeypatch, tmp_path, capsys):
    def train(path):
        raise blocks.TrainingFailed("tb.train exited 3: end a flagged status 7")

    code, _ = bench_main(monkeypatch, tmp_path, train, search_pass=0)
    out, err = capsys.readouterr()
    assert code == 0 and "vote_search_pass = 0" in out and "trained_dclk_ps" not in out
    assert "search fails" in err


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


def half_log(first, nearest, dcd, start=150, slope=5):
    lines = [f"dcd_pct = {dcd}", "phase_err_ps = 3.9", f"code_for_400 = {nearest}"]
    for path in ("main", "copy"):
        lines += [f"{path}_c{code:02d}_ps = {start + slope * code + (3 if path == 'copy' else 0)}"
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


def test_clock_tables_take_the_centre_a_ui_on_from_its_half():
    # 600 to 1230 ps: 1200 ps at code 60 is nearer 3 UI/2 than code 0 is to UI/2
    lower, upper = half_log(0, 0, 0.7, 600, 10), half_log(32, 60, 0.2, 600, 10)
    for logs in ([lower, upper], [upper, lower]):
        tables = blocks.clock_tables(logs)
        assert tables["code_for_400"] == 60
        assert tables["dcd_ps"] == pytest.approx(0.2 / 100 * 1600)
    with pytest.raises(BlockError, match="another code"):
        blocks.clock_tables([lower, half_log(32, 59, 0.2, 600, 10)])


def test_clock_tables_fail_on_halves_that_overlap_or_disagree():
    with pytest.raises(BlockError, match="main_c32_ps in 2 of its runs"):
        blocks.clock_tables([half_log(0, 31, 0.7), half_log(32, 50, 0.2), half_log(32, 50, 0.2)])
    with pytest.raises(BlockError, match="main_c00_ps in 0"):
        blocks.clock_tables([half_log(32, 50, 0.2)])
    with pytest.raises(BlockError, match="another code"):
        blocks.clock_tables([half_log(0, 31, 0.7), half_log(32, 49, 0.2)])


def figure_half(first, nearest, ref_error, boundary=45, start=150, slope=5, votes=None):
    """A half of the sweep as clocks.sweep prints it: slope ps a code from start, copy 3 ps long,
    late from boundary unless the 64 votes are given."""
    votes = votes or [int(code >= boundary) for code in range(64)]
    lines = [f"code_for_400 = {nearest}", f"dclk_ps = {400 + first / 100}", f"dcd_pct = {0.2 + first / 100}",
             f"phase_err_ps = {3 + first / 10}", f"edge_ref_error_mv = {ref_error}"]
    if first == 0:
        lines += [f"fixed_delay_ps = {start + 1.5}", "vote_early_ok = 1"]
    for path in ("main", "copy"):
        lines += [f"{path}_c{code:02d}_ps = {start + slope * code + (3 if path == 'copy' else 0)}"
                  for code in range(first, first + 32)]
    lines += [f"vote_c{code:02d} = {votes[code]}" for code in range(first, first + 32)]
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


def test_clock_figures_of_a_slow_path_take_the_low_to_high_change():
    # 600 to 1230 ps: main + copy passes two UI between codes 19 and 20 and three UI between 59 and 60
    votes = [1] * 20 + [0] * 40 + [1] * 4
    lower = figure_half(0, 0, 1.5, start=600, slope=10, votes=votes)
    upper = figure_half(32, 60, 2.5, start=600, slope=10, votes=votes)
    for logs in ([lower, upper], [upper, lower]):
        found = blocks.clock_figures(logs)
        assert found["vote_boundaries"] == 1 and found["vote_boundary_ps"] == pytest.approx(395.0)
        assert found["vote_mismatches"] == 0 and found["vote_early_ok"] == 1
        assert found["code_for_400"] == 60 and found["dclk_ps"] == pytest.approx(400.32)
        assert found["dcd_pct"] == pytest.approx(0.52) and found["phase_err_ps"] == pytest.approx(6.2)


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


def test_clock_votes_of_both_halves_and_a_garbled_vote():
    lower, upper = figure_half(0, 31, 1.5, boundary=45), figure_half(32, 50, 2.5, boundary=45)
    assert blocks.clock_votes([upper, lower]) == [0] * 45 + [1] * 19
    with pytest.raises(BlockError, match="vote_c40 = 2"):
        blocks.clock_votes([lower, upper.replace("vote_c40 = 0", "vote_c40 = 2")])
    with pytest.raises(BlockError, match="vote_c63 in 0"):
        blocks.clock_votes([lower, upper.replace("vote_c63 = 1", "")])


def test_clock_search_gives_the_code_and_d_clk_there(tmp_path):
    main = 150.0 + 5.0 * np.arange(64)
    found = blocks.clock_search(main, [0] * 45 + [1] * 19, tmp_path / "edge")
    assert found == {"vote_search_code": 44, "vote_search_pass": 1, "trained_dclk_ps": 370.0,
                     "trained_phase_ps": 370.0}

    # the measured sweep at ss, 1.14 V, -40 C: high from code 0, the search ends below the low-to-high change
    table = np.loadtxt(Path(__file__).parent / "cases" / "clock_sweep_ss_1v14_m40.txt")
    slow = blocks.clock_search(table[:, 1], table[:, 3].astype(int).tolist(), tmp_path / "slow")
    assert slow == {"vote_search_code": 59, "vote_search_pass": 1, "trained_dclk_ps": 1246.76,
                    "trained_phase_ps": pytest.approx(446.76)}

    # high from code 0 to the high-to-low change and low above it: no eye centre, so the search fails
    wrap = blocks.clock_search(main, [1] * 34 + [0] * 30, tmp_path / "wrap")
    assert wrap == {"vote_search_code": 0, "vote_search_pass": 0}


def test_clock_search_that_fails_leaves_d_clk_out(tmp_path):
    found = blocks.clock_search(150.0 + 5.0 * np.arange(64), [0] * 64, tmp_path)
    assert found == {"vote_search_code": 63, "vote_search_pass": 0}


def test_clock_search_that_can_not_run_raises(tmp_path, monkeypatch):
    with pytest.raises(BlockError, match="63"):
        blocks.clock_search(np.zeros(64), [0] * 63, tmp_path / "short")
    monkeypatch.setattr(blocks.vote_search.shutil, "which", lambda tool: None)
    with pytest.raises(BlockError, match="not on PATH"):
        blocks.clock_search(np.zeros(64), [0] * 64, tmp_path / "tools")


@pytest.mark.parametrize("first", [0, 32])
def test_clock_half_deck_cuts_the_sweep(first):
    lines = blocks.clock_half_deck(first).splitlines()
    assert [line for line in lines if line.startswith(".param hold=")][0].split()[3] == f"first={first}"
    assert [line for line in lines if line.startswith("tran ")][0].split()[2] == "322.8n"
    shell = [line for line in lines if "duplex.clocks sweep" in line][0]
    assert shell.endswith(f"--first {first} --count 32")


# COMMITTED PARAMETER FILES

# The drifted clock table and the recorded slicer figures beside them are no corner's files.
CORNER_FILES = [path for path in sorted((blocks.spice.ROOT / "duplex/data").glob("*.json"))
                if path.stem not in ("clock_drift", "slicer_measured")]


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


# RECORDED SLICER FIGURES

def recorded_file(tmp_path, corners):
    run = [{"command": "signoff sim signoff/duplex.toml offset --corner tt --samples 30", "corner": "tt",
            "commit": "abc1234", "samples": 30}]
    data = {"generated": "by a test",
            "corners": {corner: {key: {"value": value, "runs": run} for key, value in figures.items()}
                        for corner, figures in corners.items()}}
    path = tmp_path / "slicer_measured.json"
    path.write_text(json.dumps(data))
    return path


def assumed_data():
    data = {"slicers": {"offset_sigma_n": 9e-3, "offset_sigma_p": 9e-3, "noise_rms": 1e-3,
                        "residue_sigma": 10e-3 / 3, "residue_worst": 10e-3},
            "timing": {"aperture_ps": 10.0, "pipeline_qclk": 3},
            "assumed": {key: reason for key, (_, reason) in blocks.ASSUMED.items()}}
    return data


def test_recorded_figure_leaves_assumed_and_an_absent_one_stays():
    data = assumed_data()
    blocks.merge_measured(data, {"slicers.residue_worst": {"value": 4.2e-3, "runs": ["offset run"]},
                                 "timing.aperture_ps": {"value": 6.5, "runs": ["slicer run"]}})
    assert data["slicers"]["residue_worst"] == 4.2e-3 and data["timing"]["aperture_ps"] == 6.5
    assert "slicers.residue_worst" not in data["assumed"] and "timing.aperture_ps" not in data["assumed"]
    assert data["slicers"]["offset_sigma_n"] == 9e-3 and "slicers.offset_sigma_n" in data["assumed"]
    assert data["slicers"]["residue_sigma"] == 10e-3 / 3 and "slicers.residue_sigma" in data["assumed"]
    assert data["recorded"] == {"slicers.residue_worst": ["offset run"], "timing.aperture_ps": ["slicer run"]}


def test_recorded_figures_of_one_corner(tmp_path):
    path = recorded_file(tmp_path, {"tt": {"slicers.noise_rms": 0.6e-3, "slicers.offset_sigma_p": 7e-3},
                                    "ff_cold": {"timing.aperture_ps": 4.0}})
    tt = blocks.measured_slicer("tt", path)
    assert {key: entry["value"] for key, entry in tt.items()} == {"slicers.noise_rms": 0.6e-3,
                                                                  "slicers.offset_sigma_p": 7e-3}
    assert tt["slicers.noise_rms"]["runs"][0]["commit"] == "abc1234"
    assert blocks.measured_slicer("ss_hot", path) == {}
    data = blocks.merge_measured(assumed_data(), blocks.measured_slicer("ss_hot", path))
    assert set(data["assumed"]) == set(blocks.ASSUMED) and data["recorded"] == {}


def test_no_recorded_file_leaves_every_assumption(tmp_path):
    assert blocks.measured_slicer("tt", tmp_path / "absent.json") == {}


@pytest.mark.parametrize("figures", [
    {"timing.pipeline_qclk": 4},
    {"slicers.noise_rms": -1e-3},
    {"slicers.noise_rms": None},
    {"slicers.noise_rms": "0.6e-3"},
])
def test_recorded_file_with_a_bad_figure_fails(tmp_path, figures):
    with pytest.raises(BlockError):
        blocks.measured_slicer("tt", recorded_file(tmp_path, {"tt": figures}))


def test_garbled_recorded_file_fails(tmp_path):
    path = tmp_path / "slicer_measured.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(BlockError):
        blocks.measured_slicer("tt", path)


def test_thresholds_deck_on_stand_ins_finds_a_known_trim(tmp_path):
    """thresholds.sp on the slicer stand-ins, whose n trim is 2.1 mV a code with a step of 1.3 mV at 48."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    standins = (Path(__file__).parent / "cases/slicer_standins.spice").read_text()
    (tmp_path / "cells.spice").write_text(standins.replace("lsb_n=2m", "lsb_n=2.1m").replace(
        "unit_at=99 unit_error=0", "unit_at=48 unit_error=1.3m").replace("off_n=0", "off_n=4.4m"))
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "thresholds.inc").write_text(blocks.threshold_jobs("n", LEVELS))
    deck = (blocks.spice.ROOT / "benches/thresholds.sp").read_text().replace("$ROOT", str(blocks.spice.ROOT))
    (tmp_path / "thresholds.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "thresholds.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found, widest = blocks.read_thresholds(tmp_path / "thresholds.txt", "n", LEVELS["ref_high"])
    assert sorted(found) == slicer.trim_codes(), result.stdout[-2000:]
    for code, value in found.items():
        assert value == pytest.approx(4.4e-3 + 2.1e-3 * (code - 32) + 1.3e-3 * (code >= 48), abs=blocks.THRESHOLD_RESOLUTION)
    assert widest <= blocks.THRESHOLD_RESOLUTION
