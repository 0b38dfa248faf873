import numpy as np
import pytest

from duplex import zq

VDD = 1.2
HALF = VDD / 2


# SYNTHETIC SEARCH

def search_log(trip, span=zq.SEARCH_SPAN, count=zq.SEARCH_STEPS, q_high=VDD, q_low=0.0):
    """Echo lines of an ideal comparator with its trip point at trip, as the zq deck prints them."""
    low, high = HALF - span, HALF + span
    lines = [f"zq half {HALF}"]
    for step in range(count):
        middle = (low + high) / 2
        above = middle > trip
        q, qb = (q_high, q_low) if above else (q_low, q_high)
        lines.append(f"zq step {step} {middle:.9g} {q:.6g} {qb:.6g} {zq.SEARCH_STOP:.6g}")
        if above:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset", [3.3e-3, -2.1e-3, 0.4e-3, -5.9e-3])
def test_offset_known_answer(offset):
    half, steps = zq.read_search(search_log(HALF + offset))
    found = zq.search_offset(half, steps, zq.SEARCH_SPAN, zq.SEARCH_STEPS)
    resolution = 2 * zq.SEARCH_SPAN / 2 ** zq.SEARCH_STEPS
    assert found == pytest.approx(offset, abs=resolution)


def test_offset_sign_and_scale():
    half, steps = zq.read_search(search_log(HALF + 2e-3))
    found = zq.search_offset(half, steps, zq.SEARCH_SPAN, zq.SEARCH_STEPS)
    assert 1.9e-3 < found < 2.1e-3


def test_offset_beyond_range_fails():
    half, steps = zq.read_search(search_log(HALF + 0.05))
    with pytest.raises(zq.ZqError, match="one side"):
        zq.search_offset(half, steps, zq.SEARCH_SPAN, zq.SEARCH_STEPS)


def test_unresolved_step_fails():
    text = search_log(HALF + 1e-3).replace(f"{VDD:.6g} 0 ", "0.7 0.65 ", 1)
    half, steps = zq.read_search(text)
    with pytest.raises(zq.ZqError, match="unresolved"):
        zq.search_offset(half, steps, zq.SEARCH_SPAN, zq.SEARCH_STEPS)


def test_both_outputs_high_fails():
    with pytest.raises(zq.ZqError, match="unresolved"):
        zq.resolved(1.2, 1.2, VDD)


def test_step_cut_short_fails():
    text = search_log(HALF + 1e-3).replace(f" {zq.SEARCH_STOP:.6g}\n", " 2.14e-09\n", 1)
    half, steps = zq.read_search(text)
    with pytest.raises(zq.ZqError, match="short of"):
        zq.search_offset(half, steps, zq.SEARCH_SPAN, zq.SEARCH_STEPS, zq.SEARCH_STOP)


def test_missing_step_fails():
    lines = search_log(HALF).splitlines()
    del lines[4]
    half, steps = zq.read_search("\n".join(lines))
    with pytest.raises(zq.ZqError):
        zq.search_offset(half, steps, zq.SEARCH_SPAN, zq.SEARCH_STEPS)


def test_wrong_level_fails():
    half, steps = zq.read_search(search_log(HALF + 1e-3))
    number, level, q, qb, end = steps[2]
    steps[2] = (number, level + 2e-3, q, qb, end)
    with pytest.raises(zq.ZqError, match="bisection wants"):
        zq.search_offset(half, steps, zq.SEARCH_SPAN, zq.SEARCH_STEPS)


def test_garbled_line_fails():
    with pytest.raises(zq.ZqError, match="unreadable"):
        zq.read_search(f"zq half {HALF}\nzq step 0 0.6 high low 2.1e-08\n")


def test_no_half_fails():
    with pytest.raises(zq.ZqError, match="vdd/2"):
        zq.read_search("zq step 0 0.6 1.2 0 2.1e-08\n")


# DECISION TIME

def clock_run(delay_rise, delay_fall, period=12.8e-9, first=2e-9, count=3):
    """Clock edges every period and q toggling after each edge by the given delays."""
    time = np.linspace(0, max(first + count * period, zq.TIMING_STOP), 20001)
    clock = np.zeros_like(time)
    q = np.zeros_like(time)
    for edge in range(count):
        start = first + edge * period
        clock[(time >= start) & (time < start + period / 2)] = VDD
        rising = edge % 2 == 0
        delay = delay_rise if rising else delay_fall
        q[time >= start + delay] = VDD if rising else 0.0
    return time, clock, q, VDD - q


@pytest.mark.parametrize("rise, fall", [(0.8e-9, 1.3e-9), (1.3e-9, 0.8e-9)])
def test_decision_time_worst_of_both(rise, fall):
    time, clock, q, qb = clock_run(rise, fall)
    delays = zq.decision_times(time, clock, q, qb, VDD)
    worst = max(delay for delay, _ in delays)
    assert worst == pytest.approx(1.3e-9, abs=5e-12)
    assert {rising for _, rising in delays} == {True, False}


def test_decision_time_one_direction_fails():
    time, clock, q, qb = clock_run(0.8e-9, 0.8e-9, count=1)
    with pytest.raises(zq.ZqError):
        zq.decision_times(time, clock, q, qb, VDD)


def test_decision_not_complementary_fails():
    time, clock, q, qb = clock_run(0.8e-9, 1.0e-9)
    qb = np.full_like(q, VDD)
    with pytest.raises(zq.ZqError, match="unresolved"):
        zq.decision_times(time, clock, q, qb, VDD)


def test_stuck_without_bias():
    time = np.linspace(0, 30e-9, 3001)
    enable = np.where(time > 1e-9, VDD, 0.0)
    q = np.zeros_like(time)
    assert zq.stays_stuck(time, enable, q, VDD - q, VDD)
    q[time > 20e-9] = VDD
    assert not zq.stays_stuck(time, enable, q, VDD - q, VDD)


# TABLES

def falling_table(step=8.5, start=540.0):
    return start - step * np.arange(zq.CODES)


def test_nearest_code_known_answer():
    table = falling_table()
    table[11], table[12] = 405.0, 396.0
    assert zq.nearest_code(table, 400.0) == 12
    table[11], table[12] = 404.0, 395.0
    assert zq.nearest_code(table, 400.0) == 11


def test_nearest_code_near_misses_both_sides():
    table = falling_table()
    table[11], table[12] = 400.6, 399.5
    assert zq.nearest_code(table, 400.0) == 12
    table[11], table[12] = 400.4, 399.5
    assert zq.nearest_code(table, 400.0) == 11


def test_nearest_code_either_order():
    rising = 235.0 + 8.5 * np.arange(zq.CODES)
    rising[19], rising[20] = 396.0, 405.0
    assert zq.nearest_code(rising, 400.0) == 19
    rising[19], rising[20] = 395.0, 404.0
    assert zq.nearest_code(rising, 400.0) == 20


def test_nearest_code_tie_takes_lower():
    table = falling_table()
    table[11], table[12] = 404.0, 396.0
    assert zq.nearest_code(table, 400.0) == 11


def test_nearest_code_end_stop_fails():
    table = falling_table(start=380.0)
    with pytest.raises(zq.ZqError, match="end stop"):
        zq.nearest_code(table, 400.0)
    with pytest.raises(zq.ZqError, match="end stop"):
        zq.nearest_code(falling_table(start=900.0), 400.0)


def test_switch_code_known_answer():
    levels = HALF + 0.006 * (np.arange(zq.CODES) - 11.6)
    strong = zq.decisions(levels, HALF)
    assert zq.switch_code(strong) == 12
    assert zq.switch_code(zq.decisions(levels[::-1], HALF, below_is_strong=True)) == 20


def test_switch_code_end_stops_fail():
    with pytest.raises(zq.ZqError, match="lower end stop"):
        zq.switch_code(np.ones(zq.CODES, dtype=int))
    with pytest.raises(zq.ZqError, match="upper end stop"):
        zq.switch_code(np.zeros(zq.CODES, dtype=int))


def test_switch_code_not_monotonic_fails():
    strong = np.zeros(zq.CODES, dtype=int)
    strong[10:] = 1
    strong[14] = 0
    with pytest.raises(zq.ZqError, match="monotonic"):
        zq.switch_code(strong)


def test_short_table_fails():
    with pytest.raises(zq.ZqError):
        zq.decisions(np.zeros(31), HALF)


def test_leg_resistance_known_answer():
    assert zq.leg_up([0.4], 1.2, 400.0)[0] == pytest.approx(800.0)
    assert zq.leg_down([0.4], 1.2, 400.0)[0] == pytest.approx(200.0)
    with pytest.raises(zq.ZqError):
        zq.leg_up([1.2], 1.2, 400.0)


def test_driver_codes():
    text = zq.driver_codes(12, 11, 1.2)
    level = {line.split()[0][1:]: float(line.split()[-1]) for line in text.splitlines()
             if line.startswith("v")}
    assert [level[f"zqp{bit}"] for bit in range(4, -1, -1)] == [0.0, 1.2, 1.2, 0.0, 0.0]
    assert [level[f"zqn{bit}"] for bit in range(4, -1, -1)] == [0.0, 1.2, 0.0, 1.2, 1.2]
    with pytest.raises(zq.ZqError):
        zq.driver_codes(32, 0, 1.2)


# POST SCRIPTS ON WRITTEN RUNS

def write_table(path, name, levels):
    rows = [f" v-sweep {name}"] + [f" {code:.7e} {level:.7e}" for code, level in enumerate(levels)]
    path.write_text("\n".join(rows) + "\n")


def decision_lines(switch, flip=None):
    lines = []
    for leg, prefix in (("up", "zqp"), ("down", "zqn"), ("term", "zqt")):
        for offset in (-1, 0):
            strong = offset == 0
            if flip == (prefix, offset):
                strong = not strong
            out = VDD if strong else 0.0
            q, qb = (VDD, 0.0) if strong != (prefix == "zqn") else (0.0, VDD)
            lines.append(f"zq decision {leg} {switch[prefix]} {offset} {out} {q} {qb} {zq.SEARCH_STOP}")
    return "\n".join(lines) + "\n"


def table_run(folder, reference=12, flip=None):
    """A zq_table run: pull-up and leg tables against 400 ohm, pull-down against the pull-up."""
    codes = np.arange(zq.CODES)
    r_up = 540.0 - 11.6 * codes
    r_up[12] = 396.0
    r_term = 538.0 - 12.5 * codes
    r_down = 530.0 - 12.2 * codes
    up = VDD * 400.0 / (400.0 + r_up)
    term = VDD * 400.0 / (400.0 + r_term)
    down = VDD * r_down / (r_down + r_up[reference])
    write_table(folder / "zq_up.txt", "v(zq)", up)
    write_table(folder / "zq_term.txt", "v(zq)", term)
    write_table(folder / "zq_down.txt", "v(xcal.mid)", down)
    switch = {"zqp": 12, "zqt": 12, "zqn": int(np.argmax(r_down < r_up[reference]))}
    log = search_log(HALF + 0.2e-3) + f"noise\nzq reference {reference} supply {VDD}\n"
    (folder / "run.log").write_text(log + decision_lines(switch, flip))
    time, clock, q, qb = clock_run(0.9e-9, 1.1e-9)
    write_waves(folder / "zq_clock.txt", time, {"v(wck)": clock, "v(strong)": q, "v(xcal.qb)": qb})
    return r_up, r_term, r_down


def test_table_figures_known_answer(tmp_path):
    r_up, r_term, r_down = table_run(tmp_path)
    figures = zq.table_figures(tmp_path)
    assert figures["zqp_code"] == 12 and figures["zqp_switch_code"] == 12
    assert figures["zqp_c11"] == 0 and figures["zqp_c12"] == 1
    assert figures["zqt_code"] == 11 and figures["zqt_switch_code"] == 12
    assert figures["zqn_target_ohm"] == pytest.approx(396.0)
    assert figures["zqn_code"] == int(np.argmin(np.abs(r_down - 396.0)))
    assert figures["zqn_switch_code"] == int(np.argmax(r_down < 396.0))
    assert figures["zqp_ohm_c05"] == pytest.approx(r_up[5], rel=1e-5)
    assert figures["zqt_weakest_ohm"] == pytest.approx(538.0, rel=1e-5)
    assert figures["zq_decision_ns"] == pytest.approx(1.1, abs=0.01)


def test_table_without_decisions_gives_the_same_tables(tmp_path):
    table_run(tmp_path)
    whole = zq.table_figures(tmp_path)
    (tmp_path / "zq_clock.txt").unlink()
    (tmp_path / "run.log").write_text("\n".join(line for line in (tmp_path / "run.log").read_text().splitlines()
                                                if not line.startswith("zq decision")))
    lean = zq.table_figures(tmp_path, transistor_decisions=False)
    assert "zq_decision_ns" not in lean
    assert lean == {name: value for name, value in whole.items() if name != "zq_decision_ns"}
    with pytest.raises(zq.ZqError, match="no transistor decision"):
        zq.table_figures(tmp_path)


def test_table_without_decisions_still_needs_the_search(tmp_path):
    table_run(tmp_path)
    (tmp_path / "run.log").write_text("\n".join(line for line in (tmp_path / "run.log").read_text().splitlines()
                                                if not line.startswith("zq step")))
    with pytest.raises(zq.ZqError, match="search"):
        zq.table_figures(tmp_path, transistor_decisions=False)


def test_table_transistor_disagrees_fails(tmp_path):
    table_run(tmp_path, flip=("zqt", -1))
    with pytest.raises(zq.ZqError, match="zqt code 11"):
        zq.table_figures(tmp_path)


def test_table_unresolved_decision_fails(tmp_path):
    table_run(tmp_path)
    log = (tmp_path / "run.log").read_text().replace("zq decision up 12 0 1.2 1.2 0.0", "zq decision up 12 0 1.2 1.2 1.2")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(zq.ZqError, match="unresolved"):
        zq.table_figures(tmp_path)


def test_table_figures_wrong_reference_fails(tmp_path):
    table_run(tmp_path, reference=13)
    with pytest.raises(zq.ZqError, match="nearest"):
        zq.table_figures(tmp_path)


def test_table_figures_missing_file_fails(tmp_path):
    table_run(tmp_path)
    (tmp_path / "zq_down.txt").unlink()
    with pytest.raises(ValueError):
        zq.table_figures(tmp_path)


def write_waves(path, time, columns):
    rows = [" time " + " ".join(columns)]
    values = list(columns.values())
    for index in range(0, time.size, 5):
        rows.append(" ".join(f"{value:.7e}" for value in [time[index]] + [c[index] for c in values]))
    path.write_text("\n".join(rows) + "\n")


def comparator_run(folder, trip=HALF + 1.5e-3):
    (folder / "run.log").write_text(search_log(trip))


def nobias_run(folder, stuck_toggles=False):
    time = np.linspace(0, zq.TIMING_STOP, 4001)
    late = np.where(time > 1e-9, VDD, 0.0)
    stuck = np.zeros_like(time)
    if stuck_toggles:
        stuck[time > 20e-9] = VDD
    write_waves(folder / "zq_stuck.txt", time, {"v(stuck)": stuck, "v(stuckb)": VDD - stuck, "v(late)": late})


def test_comparator_figures_known_answer(tmp_path):
    comparator_run(tmp_path)
    assert zq.comparator_figures(tmp_path)["zq_offset_mv"] == pytest.approx(1.5, abs=0.07)
    comparator_run(tmp_path, trip=HALF - 3e-3)
    assert zq.comparator_figures(tmp_path)["zq_offset_mv"] == pytest.approx(-3.0, abs=0.07)


def test_nobias_figures_stuck(tmp_path):
    nobias_run(tmp_path)
    assert zq.nobias_figures(tmp_path, VDD) == {"zq_iref_stuck": 1}


def test_nobias_figures_bias_not_stuck(tmp_path):
    nobias_run(tmp_path, stuck_toggles=True)
    assert zq.nobias_figures(tmp_path, VDD)["zq_iref_stuck"] == 0


def test_nobias_missing_waves_fails(tmp_path):
    with pytest.raises(ValueError):
        zq.nobias_figures(tmp_path, VDD)


def test_nobias_run_cut_short_fails(tmp_path):
    time = np.linspace(0, zq.TIMING_STOP / 2, 2001)
    late = np.where(time > 1e-9, VDD, 0.0)
    write_waves(tmp_path / "zq_stuck.txt", time, {"v(stuck)": 0 * time, "v(stuckb)": VDD + 0 * time, "v(late)": late})
    with pytest.raises(ValueError):
        zq.nobias_figures(tmp_path, VDD)


def test_main_fails_on_empty_folder(tmp_path):
    assert zq.main(["comparator", "--folder", str(tmp_path)]) == 1
    assert zq.main(["nobias", "--folder", str(tmp_path), "--vdd", "1.2"]) == 1
    assert zq.main(["table", "--folder", str(tmp_path)]) == 1
