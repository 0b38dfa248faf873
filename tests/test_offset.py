import math
import shutil
import subprocess
from pathlib import Path

import pytest

from duplex import offset, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/offset.sp"
CLOCK_DECK = ROOT / "benches/offset_clock.sp"
STANDINS = Path(__file__).parent / "cases/offset_standins.spice"
VDD = 1.2

LEVELS = {"pad_high": 0.95, "ref_high": 0.9529, "pad_ohm_high": 31.3, "ref_ohm_high": 126.0,
          "pad_cap_high": 604e-15, "ref_cap_high": 135e-15,
          "pad_low": 0.25, "ref_low": 0.2465, "pad_ohm_low": 31.4, "ref_ohm_low": 126.4,
          "pad_cap_low": 667e-15, "ref_cap_low": 151e-15}
REST_HIGH = LEVELS["pad_high"] - LEVELS["ref_high"]
REST_LOW = LEVELS["pad_low"] - LEVELS["ref_low"]
LSB = 4e-3
CROSS = 0.25

# per slicer: off_n, off_p, the offset that only shows at mid-rail, and a drop of trim_n's
# threshold from a code up. Slicer 2's drop sits at its final code, so its step from the
# code below goes backwards.
SLICERS = [(7.3e-3, -5.2e-3, 6.1e-3, None), (-11.1e-3, 9.7e-3, -3.3e-3, None), (2.05e-3, 0.6e-3, 0.0, (6e-3, 32)),
           (30.0e-3, -21.3e-3, 9.4e-3, None)]

# the stand-in divider's phases: rest state, source ramps of rise and fall, resistance
PHASES = [("high", 75e-12, 90e-12, 150.0), ("high", 80e-12, 100e-12, 150.0), ("low", 70e-12, 95e-12, 250.0),
          ("low", 65e-12, 85e-12, 250.0)]
CLOCK = {"rise": [45e-12, 48e-12, 42e-12, 39e-12], "fall": [54e-12, 60e-12, 57e-12, 51e-12],
         "pin_cap": [1e-15] * 4, "wire_cap": 10e-15, "ohm": 200.0}


# REFERENCE OF THE STAND-IN

def own_threshold(offset_volts, code, glitch=None, glitch_at=99):
    value = offset_volts + LSB * (code - 32)
    if glitch and code >= glitch_at:
        value -= glitch
    return value


def sar(level, rest):
    """The logic's trim SAR: keep the trial bit on a high decision."""
    prefix, trial = 0, 32
    for index in range(6):
        if rest > level(trial):
            prefix = trial
        trial = prefix + (16 >> index) if index < 5 else prefix
    return prefix


def expected(slicer):
    """Codes, the residues at both levels with both trims, mid-rail, and whether each trim's
    codes either side of its final code move the threshold the right way."""
    off_n, off_p, off_m, glitch = slicer
    level_n = lambda code: own_threshold(off_n, code, *(glitch or (None, 99)))
    level_p = lambda code: own_threshold(off_p, code)
    high = lambda code_n, code_p: level_n(code_n) + CROSS * LSB * (code_p - 32)
    code_n = sar(lambda code: high(code, 32), REST_HIGH)
    code_p = sar(level_p, REST_LOW)
    residue_high = high(code_n, code_p) - REST_HIGH
    residue_low = level_p(code_p) - REST_LOW
    middle = (level_n(code_n) + level_p(code_p)) / 2 + off_m
    monotonic_n = level_n(code_n + 1) > level_n(code_n) > level_n(code_n - 1)
    return code_n, code_p, residue_high, residue_low, middle, monotonic_n


def run_deck(tmp_path, text_edit=None, levels=True, slicers=SLICERS, clock=CLOCK):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    for k, (off_n, off_p, off_m, glitch) in enumerate(slicers):
        extra = f" off_n={off_n!r} off_p={off_p!r} off_m={off_m!r}"
        if glitch:
            extra += f" glitch={glitch[0]!r} glitch_at={glitch[1]}"
        body = body.replace(f"iref q{k} qb{k} vdd_rx 0 slicer", f"iref q{k} qb{k} vdd_rx 0 slicer{extra}")
    if levels:
        (tmp_path / "offset_levels.inc").write_text(offset.levels_include(LEVELS))
    if clock:
        (tmp_path / "offset_clock.inc").write_text(offset.clock_include(clock))
    return run_standins(tmp_path, "offset.sp", lines[0], STANDINS.read_text(), body, text_edit, 300)


def run_standins(tmp_path, name, title, standins, body, text_edit, timeout):
    """A deck of benches/ on its stand-ins, in tmp_path; ngspice's whole output."""
    if text_edit:
        standins = text_edit(standins)
    (tmp_path / name).write_text("\n".join([title, f".param vdd={VDD}", standins, body, ""]))
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    return result.stdout + result.stderr


# KNOWN ANSWERS ON THE STAND-IN

def test_offsets_of_known_slicers(tmp_path):
    log = run_deck(tmp_path)
    offset.check_log(log, pauses_allowed=True)
    offsets, flags, codes_n, codes_p = offset.slicer_figures(log)
    for k, slicer in enumerate(SLICERS):
        code_n, code_p, residue_high, residue_low, middle, _ = expected(slicer)
        assert (codes_n[k], codes_p[k]) == (code_n, code_p)
        assert offsets[3 * k] == pytest.approx(1e3 * abs(residue_high), abs=0.38), log
        assert offsets[3 * k + 1] == pytest.approx(1e3 * abs(residue_low), abs=0.38)
        assert offsets[3 * k + 2] == pytest.approx(1e3 * abs(middle), abs=0.76)


def test_high_level_is_read_again_after_trim_p(tmp_path):
    """trim_p moves the stand-in's high-level threshold by 8 mV, so the residue there is not
    trim_n's alone."""
    slicer = (1e-3, 0.035, 0.0, None)
    code_n, code_p, residue_high, *_ = expected(slicer)
    alone = own_threshold(slicer[0], code_n) - REST_HIGH
    assert abs(alone) < 4e-3 and abs(residue_high) > 6e-3
    log = run_deck(tmp_path, slicers=SLICERS[:3] + [slicer])
    offsets, _, codes_n, codes_p = offset.slicer_figures(log)
    assert (codes_n[3], codes_p[3]) == (code_n, code_p)
    assert offsets[9] == pytest.approx(1e3 * abs(residue_high), abs=0.38)


def test_offsets_differ_between_slicers(tmp_path):
    """Unequal slicers in both orders of size, so a swapped or shared result shows."""
    log = run_deck(tmp_path)
    offsets, *_ = offset.slicer_figures(log)
    middle = offsets[2::3]
    assert len(set(round(value, 1) for value in middle)) == 4
    assert middle[0] > middle[1] and middle[3] > middle[2]


def test_trim_codes_follow_the_sar(tmp_path):
    log = run_deck(tmp_path)
    steps = [line.split() for line in log.splitlines() if line.startswith("trim step ")]
    for k, slicer in enumerate(SLICERS):
        code_n, code_p, *_ = expected(slicer)
        by_step = {int(step[2]): step for step in steps if step[4] == str(k)}
        assert int(float(by_step[5][8])) == code_n, by_step[5]
        assert int(float(by_step[11][9])) == code_p, by_step[11]


def test_backward_step_fails_monotonic(tmp_path):
    log = run_deck(tmp_path)
    _, flags, *_ = offset.slicer_figures(log)
    assert [expected(slicer)[5] for slicer in SLICERS] == [True, True, False, True]
    assert flags == [1, 1, 1, 1, 0, 1, 1, 1]


def test_end_stop_keeps_its_code_and_fails_monotonic(tmp_path):
    """A slicer beyond the trim's reach ends at code 0, keeps it, and clears its flag."""
    log = run_deck(tmp_path, slicers=[(0.2, -5.2e-3, 6.1e-3, None)] + SLICERS[1:])
    offsets, flags, codes_n, _ = offset.slicer_figures(log)
    assert codes_n[0] == 0 and flags[0] == 0
    assert offsets[0] > 10
    steps = [line.split() for line in log.splitlines() if line.startswith("trim step 11 slicer 0 ")]
    assert len(steps) == 1 and int(float(steps[0][8])) == 0, steps


def test_threshold_outside_the_window_clears_its_flag(tmp_path):
    """trim_p, trained to 7 at the low level, moves the high level's threshold by -25 mV. Its
    residue there reads at the window's edge, and trim_n's codes either side prove nothing."""
    slicer = (3e-3, 0.1, 0.0, None)
    code_n, code_p, residue_high, *_ = expected(slicer)
    assert code_p < 10 and 0 < code_n < 63 and residue_high < -0.02
    log = run_deck(tmp_path, slicers=SLICERS[:3] + [slicer])
    offsets, flags, codes_n, codes_p = offset.slicer_figures(log)
    assert (codes_n[3], codes_p[3]) == (code_n, code_p)
    assert offsets[9] > 11 and flags[6] == 0 and flags[7] == 1


def test_clock_pins_follow_the_divider(tmp_path):
    log = run_deck(tmp_path)
    found = offset.check_pin_edges(log, CLOCK)
    assert found["clock_rise_ps"][1] > found["clock_rise_ps"][0]
    assert found["clock_fall_ps"][2] > found["clock_fall_ps"][3]


def test_clock_far_from_the_divider_fails(tmp_path):
    log = run_deck(tmp_path, clock=CLOCK)
    slow = dict(CLOCK, rise=[edge / 2 for edge in CLOCK["rise"]])
    with pytest.raises(offset.OffsetError):
        offset.check_pin_edges(log, slow)


def test_unresolved_slicer_fails(tmp_path):
    log = run_deck(tmp_path, lambda text: text.replace("bqb qb vss v = v(vdd,vss) - v(hold,vss)",
                                                       "bqb qb vss v = v(hold,vss)"))
    with pytest.raises(offset.OffsetError):
        offset.check_log(log, pauses_allowed=True)
    with pytest.raises(offset.OffsetError):
        offset.slicer_figures(log)


def test_latch_resolving_after_the_read_fails(tmp_path):
    """oa and ob behind 10 ns, so q holds a decision that the latch has not yet made."""
    log = run_deck(tmp_path, lambda text: text.replace("roa oai oa 10k", "roa oai oa 1meg").replace(
        "rob obi ob 10k", "rob obi ob 1meg"))
    assert "oa" in [line for line in log.splitlines() if line.startswith("offset: slicer")][0]
    with pytest.raises(offset.OffsetError):
        offset.check_log(log, pauses_allowed=True)


def test_decision_time_of_known_latch(tmp_path):
    """The stand-in's latch outputs follow the clock behind 10 kohm and 10 fF, 69 ps to 50 %,
    and behind 20 kohm, 139 ps."""
    log = run_deck(tmp_path)
    assert offset.decision_time(log, offset.READ) == pytest.approx(100e-12 * math.log(2), abs=15e-12)
    log = run_deck(tmp_path, lambda text: text.replace("roa oai oa 10k", "roa oai oa 20k").replace(
        "rob obi ob 10k", "rob obi ob 20k"))
    assert offset.decision_time(log, offset.READ) == pytest.approx(200e-12 * math.log(2), abs=15e-12)


@pytest.mark.parametrize("text", ["", "decision_ps = 350\ndecision_ps = 360\n", "decision_ps = -20\n",
                                  f"decision_ps = {offset.READ * 1e12 + 1}\n"])
def test_decision_time_refuses_bad_logs(text):
    with pytest.raises(offset.OffsetError):
        offset.decision_time("offset_mv = 1.5\n" + text, offset.READ)


def test_read_must_fall_in_the_high_half():
    with pytest.raises(offset.OffsetError):
        offset.clock_include(CLOCK, period=1.6e-9, read=0.9e-9)


def test_missing_levels_fail(tmp_path):
    log = run_deck(tmp_path, levels=False)
    with pytest.raises(offset.OffsetError):
        offset.check_log(log, pauses_allowed=True)


def test_missing_clock_fails(tmp_path):
    log = run_deck(tmp_path, clock=None)
    with pytest.raises(offset.OffsetError):
        offset.check_log(log, pauses_allowed=True)


def test_garbled_levels_fail(tmp_path):
    (tmp_path / "offset_clock.inc").write_text(offset.clock_include(CLOCK))
    (tmp_path / "offset_levels.inc").write_text(offset.levels_include(LEVELS).replace("pad_low=0.25", "pad_low=0.2.5"))
    log = run_standins(tmp_path, "offset.sp", DECK.read_text().splitlines()[0], STANDINS.read_text(),
                       "\n".join(DECK.read_text().splitlines()[1:]), None, 300)
    with pytest.raises(offset.OffsetError):
        offset.check_log(log, pauses_allowed=True)


# CLOCK DECK ON THE DIVIDER'S STAND-IN

def run_clock(tmp_path, text_edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = CLOCK_DECK.read_text().splitlines()
    (tmp_path / "offset_levels.inc").write_text(offset.levels_include(LEVELS))
    return run_standins(tmp_path, "offset_clock.sp", lines[0], STANDINS.read_text(), "\n".join(lines[1:]),
                        text_edit, 120)


def test_clock_deck_reads_known_phases(tmp_path):
    log = run_clock(tmp_path)
    offset.check_log(log)
    clock = offset.clock_figures(log)
    assert clock["ohm"] == pytest.approx(200, rel=1e-3)
    assert clock["wire_cap"] == pytest.approx(10e-15, rel=1e-6, abs=0)
    for k, (_, rise, fall, ohm) in enumerate(PHASES):
        tau = ohm * (10e-15 + 1e-15)
        assert clock["rise"][k] == pytest.approx(offset.ramp_edge(rise, tau), rel=0.02, abs=0), k
        assert clock["fall"][k] == pytest.approx(offset.ramp_edge(fall, tau), rel=0.02, abs=0), k
        assert clock["pin_cap"][k] == pytest.approx(1e-15, rel=0.2, abs=0)


def test_clock_deck_averages_both_rails(tmp_path):
    log = run_clock(tmp_path, lambda text: text.replace("r0 s0 ck0 150", "r0 s0 ck0 100"))
    found = spice.figures(log)
    assert found["clock_ohm_up"] == pytest.approx(125, rel=1e-3)
    assert found["clock_ohm_down"] == pytest.approx(250, rel=1e-3)
    assert offset.clock_figures(log)["ohm"] == pytest.approx(187.5, rel=1e-3)


def test_clock_deck_fails_on_a_phase_at_one_rail(tmp_path):
    log = run_clock(tmp_path, lambda text: text.replace("v2 s2 vss pulse(0 {vdd} 1.5n", "v2 s2 vss pulse(0 0 1.5n"))
    with pytest.raises(offset.OffsetError):
        offset.check_log(log)


def test_clock_deck_fails_when_every_phase_rests_high(tmp_path):
    def edit(text):
        return text.replace("pulse(0 {vdd} 1.5n 70p 95p", "pulse({vdd} 0 1.5n 95p 70p").replace(
            "pulse(0 {vdd} 1.1n 65p 85p", "pulse({vdd} 0 1.1n 85p 65p")
    log = run_clock(tmp_path, edit)
    with pytest.raises(offset.OffsetError):
        offset.check_log(log)


CLOCK_LOG = """wire_cap = 1E-14
edge_rise_ps = 47.9
edge_fall_ps = 60.2
pin_cap = 2.54E-14
edge_rise_ps = 43.7
edge_fall_ps = 56.2
pin_cap = 2.55E-14
edge_rise_ps = 46.5
edge_fall_ps = 57.1
pin_cap = 2.55E-14
edge_rise_ps = 43.2
edge_fall_ps = 55.0
pin_cap = 2.57E-14
clock_ohm_up = 242.4
clock_ohm_down = 218.8
"""


def test_clock_figures_read():
    clock = offset.clock_figures(CLOCK_LOG)
    assert clock["rise"] == pytest.approx([47.9e-12, 43.7e-12, 46.5e-12, 43.2e-12], rel=1e-6, abs=0)
    assert clock["fall"] == pytest.approx([60.2e-12, 56.2e-12, 57.1e-12, 55.0e-12], rel=1e-6, abs=0)
    assert clock["pin_cap"][3] == pytest.approx(25.7e-15, rel=1e-6, abs=0)
    assert clock["ohm"] == pytest.approx(230.6)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("wire_cap = 1E-14\n", ""),
    lambda log: log.replace("edge_rise_ps = 43.2\n", ""),
    lambda log: log.replace("pin_cap = 2.57E-14", "pin_cap = -2.57E-14"),
    lambda log: log.replace("edge_fall_ps = 55.0", "edge_fall_ps = -1e+12"),
    lambda log: log.replace("clock_ohm_down = 218.8", "clock_ohm_down = 0"),
    lambda log: log.replace("clock_ohm_up = 242.4", "clock_ohm_up = nan"),
])
def test_clock_figures_refuse_bad_logs(edit):
    with pytest.raises(offset.OffsetError):
        offset.clock_figures(edit(CLOCK_LOG))


def test_pin_edges_need_every_slicer():
    clock = offset.clock_figures(CLOCK_LOG)
    lines = [f"clock_rise_ps = {rise * 1e12}\nclock_fall_ps = {fall * 1e12}" for rise, fall in
             zip(clock["rise"], clock["fall"])]
    offset.check_pin_edges("\n".join(lines), clock)
    with pytest.raises(offset.OffsetError):
        offset.check_pin_edges("\n".join(lines[:3]), clock)


# RAMP BEHIND THE DIVIDER'S RESISTANCE

def test_ramp_edge_limits():
    assert offset.ramp_edge(0.0, 10e-12) == pytest.approx(10e-12 * math.log(4), rel=1e-6, abs=0)
    assert offset.ramp_edge(100e-12, 1e-15) == pytest.approx(60e-12, rel=1e-4, abs=0)
    assert offset.ramp_edge(100e-12, 10e-12) > offset.ramp_edge(100e-12, 5e-12) > 60e-12


def test_ramp_for_edge_inverts_ramp_edge():
    for edge, tau in ((45e-12, 3e-12), (60e-12, 12e-12), (120e-12, 40e-12)):
        assert offset.ramp_edge(offset.ramp_for_edge(edge, tau), tau) == pytest.approx(edge, rel=1e-6, abs=0)
    with pytest.raises(offset.OffsetError):
        offset.ramp_for_edge(10e-12, 10e-12)


def test_clock_include_gives_each_phase_its_ramps():
    text = offset.clock_include(CLOCK)
    params = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    assert float(params["clock_ohm"]) == 200
    for k in range(4):
        tau = 200 * 11e-15
        assert offset.ramp_edge(float(params[f"ramp_rise{k}"]), tau) == pytest.approx(CLOCK["rise"][k], rel=1e-4, abs=0)
        assert offset.ramp_edge(float(params[f"ramp_fall{k}"]), tau) == pytest.approx(CLOCK["fall"][k], rel=1e-4, abs=0)
        high = float(params[f"clock_high{k}"]) + (float(params[f"ramp_rise{k}"]) + float(params[f"ramp_fall{k}"])) / 2
        assert high == pytest.approx(offset.PERIOD / 2, rel=1e-4, abs=0)


# LOG READERS

HYBRID_LOG = """zqp = 11
zqn = 10
zqt = 10
pad_high = 0.971593
ref_high = 0.974462
pad_ohm_high = 31.2849
ref_ohm_high = 126.014
pad_cap_high = 6.03964E-13
ref_cap_high = 1.35308E-13
pad_low = 0.228905
ref_low = 0.226197
pad_ohm_low = 31.3481
ref_ohm_low = 126.406
pad_cap_low = 6.67179E-13
ref_cap_low = 1.50936E-13
"""


def test_hybrid_levels_read():
    levels = offset.hybrid_levels(HYBRID_LOG)
    assert levels["zqn"] == 10
    assert levels["ref_ohm_low"] == pytest.approx(126.406)
    assert levels["pad_cap_high"] == pytest.approx(603.964e-15, rel=1e-6, abs=0)
    text = offset.levels_include(levels)
    assert "pad_high=0.971593" in text and "ref_cap_low=1.50936e-13" in text


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("ref_cap_low = 1.50936E-13\n", ""),
    lambda log: log.replace("zqt = 10", "zqt = 31"),
    lambda log: log.replace("zqp = 11", "zqp = 10.5"),
    lambda log: log.replace("pad_low = 0.228905", "pad_low = 0.98"),
    lambda log: log.replace("ref_ohm_high = 126.014", "ref_ohm_high = -126.014"),
    lambda log: log.replace("pad_cap_low = 6.67179E-13", "pad_cap_low = nan"),
])
def test_hybrid_levels_refuse_bad_logs(edit):
    with pytest.raises(offset.OffsetError):
        offset.hybrid_levels(edit(HYBRID_LOG))


CODES = ["trim_n_code = 31", "trim_p_code = 33"] * 4


def test_slicer_figures_count_and_range():
    good = "\n".join(["offset_mv = 1.5"] * 12 + ["trim_monotonic = 1"] * 8 + CODES)
    offsets, flags, codes_n, codes_p = offset.slicer_figures(good)
    assert offsets == [1.5] * 12 and flags == [1.0] * 8 and codes_n == [31] * 4 and codes_p == [33] * 4
    for bad in (["offset_mv = 1.5"] * 11 + ["trim_monotonic = 1"] * 8 + CODES,
                ["offset_mv = -1.5"] * 12 + ["trim_monotonic = 1"] * 8 + CODES,
                ["offset_mv = 1.5"] * 12 + ["trim_monotonic = 2"] * 8 + CODES,
                ["offset_mv = 1.5"] * 12 + ["trim_monotonic = 1"] * 8 + CODES[:7],
                ["offset_mv = 1.5"] * 12 + ["trim_monotonic = 1"] * 8 + CODES[:7] + ["trim_p_code = 64"]):
        with pytest.raises(offset.OffsetError):
            offset.slicer_figures("\n".join(bad))


def test_pause_lines_pass_only_after_a_stop():
    paused = "1 : condition met: stop  when time > 3.4e-09\ndoAnalyses: Too many iterations without convergence\n\n" \
             "tran simulation interrupted\nedge = 1e-9\n"
    offset.check_log(paused, pauses_allowed=True)
    with pytest.raises(offset.OffsetError):
        offset.check_log(paused, pauses_allowed=False)
    with pytest.raises(offset.OffsetError):
        offset.check_log("edge = 1e-9\ndoAnalyses: Too many iterations without convergence\n", pauses_allowed=True)
    with pytest.raises(offset.OffsetError):
        offset.check_log("offset: 2 decisions or measures failed\n", pauses_allowed=True)


# HYBRID DECK ON LINEAR STAND-INS

HYBRID_DECK = ROOT / "benches/offset_hybrid.sp"
HYBRID_STANDINS = Path(__file__).parent / "cases/offset_hybrid_standins.spice"


def run_hybrid(tmp_path, text_edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = HYBRID_DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not line.lower().startswith(".include $root"))
    standins = HYBRID_STANDINS.read_text()
    if text_edit:
        standins = text_edit(standins)
    (tmp_path / "offset_codes.inc").write_text(".param zqp_code=11 zqn_code=10 zqt_code=11\n")
    (tmp_path / "offset_hybrid.sp").write_text("\n".join([lines[0], f".param vdd={VDD}", standins, body, ""]))
    result = subprocess.run(["ngspice", "-b", "offset_hybrid.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result.stdout + result.stderr


def test_hybrid_deck_reads_known_nodes(tmp_path):
    """pad: 40 ohm and 800 fF beside 1 kohm to mid-rail; ref: 150 ohm and 150 fF."""
    log = run_hybrid(tmp_path)
    offset.check_log(log)
    levels = offset.hybrid_levels(log + "zqp = 11\nzqn = 10\nzqt = 11\n")
    pad_ohm = 1 / (1 / 40 + 1 / 1000)
    for own, pad_source, ref_source in (("high", 0.95, 0.96), ("low", 0.25, 0.24)):
        assert levels[f"pad_{own}"] == pytest.approx(pad_source + (VDD / 2 - pad_source) * pad_ohm / 1000, abs=1e-4)
        assert levels[f"ref_{own}"] == pytest.approx(ref_source, abs=1e-4)
        assert levels[f"pad_ohm_{own}"] == pytest.approx(pad_ohm, rel=1e-3)
        assert levels[f"ref_ohm_{own}"] == pytest.approx(150, rel=1e-3)
        assert levels[f"pad_cap_{own}"] == pytest.approx(800e-15, rel=0.02, abs=0)
        assert levels[f"ref_cap_{own}"] == pytest.approx(150e-15, rel=0.02, abs=0)


def test_hybrid_caps_at_the_resting_levels(tmp_path):
    """A junction on ref whose capacitance follows its bias: 1 mA through ref's 150 ohm would
    move it by about 1.5 % of ref's whole capacitance."""
    junction = "dref vss ref junction\n.model junction d(is=1e-30 cjo=100f vj=0.7 m=0.5)\n"
    log = run_hybrid(tmp_path, lambda text: text.replace("cnet ref vss 50f\n", "cnet ref vss 50f\n" + junction))
    offset.check_log(log)
    levels = offset.hybrid_levels(log + "zqp = 11\nzqn = 10\nzqt = 11\n")
    for own in ("high", "low"):
        rest = levels[f"ref_{own}"]
        expected = 150e-15 + 100e-15 / math.sqrt(1 + rest / 0.7)
        shifted = 150e-15 + 100e-15 / math.sqrt(1 + (rest - 0.15) / 0.7)
        assert abs(shifted - expected) > 0.01 * expected
        assert levels[f"ref_cap_{own}"] == pytest.approx(expected, rel=0.003, abs=0), own


# ZQ DECK ON A LINEAR STAND-IN

ZQ_DECK = ROOT / "benches/offset_zq.sp"
ZQ_STANDINS = Path(__file__).parent / "cases/offset_zq_standins.spice"


def run_zq(tmp_path, text_edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = ZQ_DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not line.lower().startswith(".include $root"))
    return run_standins(tmp_path, "offset_zq.sp", lines[0], ZQ_STANDINS.read_text(), body, text_edit, 120)


def test_zq_sar_on_gray_sweeps(tmp_path):
    """Three legs of different thresholds, the pull-down only right with the pull-up held at its code."""
    log = run_zq(tmp_path)
    offset.check_log(log)
    codes = spice.figures(log)
    assert (codes["zqp"], codes["zqn"], codes["zqt"]) == (11, 9, 7), log


@pytest.mark.parametrize("net, code", [(0.5, 0), (3.5, 3), (20.5, 20), (30.5, 30)])
def test_zq_sar_codes_across_the_range(tmp_path, net, code):
    log = run_zq(tmp_path, lambda text: text.replace("net=7.5", f"net={net}"))
    found = spice.figures(log)
    assert found["zqt"] == code
    if code == 0:
        with pytest.raises(offset.OffsetError):
            offset.check_log(log)
    else:
        offset.check_log(log)


def test_zq_end_stop_fails(tmp_path):
    log = run_zq(tmp_path, lambda text: text.replace("up=11.5", "up=40"))
    with pytest.raises(offset.OffsetError):
        offset.check_log(log)
