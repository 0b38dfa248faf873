import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/des4.sp"
STANDINS = Path(__file__).parent / "cases/des4_standins.spice"

VDD = 1.2
PS = 1e-12
NS = 1e-9
WORD = 3.2 * NS
FIRST = 1.88 * NS  # ck0 crosses mid-rail at 1.88 ns + j x 3.2 ns

# Bits of slicer k in words 0 to 9, as the deck's stream gives them.
PATTERNS = ["1101001011", "0110010100", "1000110110", "0011101001"]

# Flop inputs of des4: the slicer each follows and its capturing edge after the word starts
# (ck2 at 1.6 ns, ck0 at 3.2 ns).
NETS = {"q0_n": (0, 1.6 * NS), "q1_n": (1, 1.6 * NS), "held0": (0, WORD), "held1": (1, WORD),
        "q2_n": (2, WORD), "q3_n": (3, WORD)}

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def start(word):
    return FIRST + word * WORD


def bit(slicer, word):
    return int(PATTERNS[slicer][word])


def changes(net):
    """Words in which a flop input changes."""
    slicer, _ = NETS[net]
    return [word for word in range(1, 10) if bit(slicer, word) != bit(slicer, word - 1)]


def pwl(levels, times, edge=20 * PS):
    """PWL text: levels[0] from time 0, then levels[i + 1] from times[i], with linear edges."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        points += [(time - edge / 2, before), (time + edge / 2, after)]
    return " ".join(f"{time / PS:.3f}p {level:g}" for time, level in points)


def flop_input(net, setup):
    """A flop input that changes setup[word] ahead of its capturing edge wherever its bit changes."""
    slicer, capture = NETS[net]
    words = changes(net)
    times = [start(word) + capture - setup[word] for word in words]
    levels = [VDD * bit(slicer, 0)] + [VDD * bit(slicer, word) for word in words]
    return pwl(levels, times)


def output(slicer, flipped=()):
    """rq_k carrying word j from 3.5 ns after the word starts; words in flipped carry the wrong bit."""
    levels, times = [VDD * bit(slicer, 0)], []
    for word in range(1, 10):
        value = bit(slicer, word) ^ (word in flipped)
        if value * VDD != levels[-1]:
            times.append(start(word) + 3.5 * NS)
            levels.append(value * VDD)
    return pwl(levels, times)


def run_des4(tmp_path, setups, flipped=None, text_edit=None):
    """des4.sp on the stand-ins, its control block untouched; returns its figures and log.

    setups maps a flop input to {word: setup time}; inputs and words left out take 0.8 ns.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    standins = STANDINS.read_text()
    for net in NETS:
        setup = {word: setups.get(net, {}).get(word, 0.8 * NS) for word in range(10)}
        standins = standins.replace(f"@{net}@", flop_input(net, setup))
    for slicer in range(4):
        standins = standins.replace(f"@rq{slicer}@", output(slicer, (flipped or {}).get(slicer, ())))
    if text_edit:
        standins = text_edit(standins)
    lines = DECK.read_text().splitlines()
    deck = "\n".join([lines[0], f".param vdd={VDD}", standins] + lines[1:] + [""])
    (tmp_path / "des4.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "des4.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


# KNOWN MARGINS

def test_worst_setup_early_and_worst_hold_late(tmp_path):
    figures, log = run_des4(tmp_path, {"q0_n": {changes("q0_n")[0]: 0.35 * NS},
                                       "q3_n": {changes("q3_n")[-1]: 1.05 * NS}})
    assert figures["des4_setup_ps"] == pytest.approx(350, abs=0.5), log
    assert figures["des4_hold_ps"] == pytest.approx(3200 - 1050, abs=0.5)
    assert figures["des4_ok"] == 1


def test_worst_setup_late_and_worst_hold_early(tmp_path):
    figures, log = run_des4(tmp_path, {"q3_n": {changes("q3_n")[-1]: 0.35 * NS},
                                       "q0_n": {changes("q0_n")[0]: 1.05 * NS}})
    assert figures["des4_setup_ps"] == pytest.approx(350, abs=0.5), log
    assert figures["des4_hold_ps"] == pytest.approx(3200 - 1050, abs=0.5)


def test_setup_and_hold_of_other_values(tmp_path):
    figures, log = run_des4(tmp_path, {"held1": {changes("held1")[0]: 0.61 * NS},
                                       "q1_n": {changes("q1_n")[-1]: 1.17 * NS}})
    assert figures["des4_setup_ps"] == pytest.approx(610, abs=0.5), log
    assert figures["des4_hold_ps"] == pytest.approx(3200 - 1170, abs=0.5)


def test_input_after_its_edge_gives_negative_setup(tmp_path):
    figures, log = run_des4(tmp_path, {"q2_n": {changes("q2_n")[1]: -0.1 * NS}})
    assert figures["des4_setup_ps"] == pytest.approx(-100, abs=0.5), log
    assert figures["des4_hold_ps"] == pytest.approx(2400, abs=0.5)


# WORDS

def test_wrong_output_bit_fails_the_order(tmp_path):
    figures, log = run_des4(tmp_path, {}, flipped={2: (5,)})
    assert figures["des4_ok"] == 0, log
    assert figures["des4_setup_ps"] == pytest.approx(800, abs=0.5)


def test_every_word_checked(tmp_path):
    figures, log = run_des4(tmp_path, {}, flipped={1: (9,)})
    assert figures["des4_ok"] == 0, log


# MISSING INPUTS

def test_flop_input_that_never_changes_gives_no_margin(tmp_path):
    figures, log = run_des4(tmp_path, {}, text_edit=lambda text: re.sub(r"vq2n q2_n vss pwl\(.*\)",
                                                                        "vq2n q2_n vss 0", text))
    assert "des4_setup_ps" not in figures, log
    assert "des4_hold_ps" not in figures
    assert figures["des4_ok"] == 0
    assert "measures failed" in log


def test_missing_flop_input_gives_no_margin(tmp_path):
    figures, log = run_des4(tmp_path, {}, text_edit=lambda text: re.sub(r"vheld1 held1 vss pwl\(.*\)\n",
                                                                        "", text))
    assert "des4_setup_ps" not in figures, log
    assert figures["des4_ok"] == 0



# SMALL INPUTS

def test_ten_millivolt_run_gives_its_own_margin(tmp_path):
    """q0_n changes 350 ps ahead of ck2 when the stream is 10 mV from inn, and 800 ps ahead at 250 mV."""
    wide = flop_input("q0_n", {word: 0.8 * NS for word in range(10)})
    small = flop_input("q0_n", {word: (0.35 if word == changes("q0_n")[1] else 0.8) * NS for word in range(10)})

    def small_inputs(text):
        text = re.sub(r"vq0n q0_n vss pwl\(.*\)\n", "", text)
        return text + (f"vq0w q0_wide 0 pwl({wide})\nvq0s q0_small 0 pwl({small})\n"
                       "bq0n xdut.q0_n 0 v = abs(v(inp) - v(inn)) > 0.1 ? v(q0_wide) : v(q0_small)\n")

    figures, log = run_des4(tmp_path, {}, text_edit=small_inputs)
    assert figures["des4_setup_ps"] == pytest.approx(800, abs=0.5), log
    assert figures["des4_setup_10mv_ps"] == pytest.approx(350, abs=0.5)
    assert figures["des4_ok_10mv"] == 1
