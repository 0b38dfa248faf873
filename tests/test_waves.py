from pathlib import Path

import numpy as np
import pytest

from duplex.waves import read_wrdata, value_at

CASES = Path(__file__).parent / "cases"

# The cases come from tests/cases/wrdata_cases.sp: v(a) ramps from 0 to 1.2 V
# over 0 to 1 ns, v(b) falls from 0.6 V at 0.5 ns to 0.2 V at 1.5 ns.


def ramp_a(time):
    return np.clip(1.2 * time / 1e-9, 0.0, 1.2)


def ramp_b(time):
    return np.clip(0.6 - 0.4 * (time - 0.5e-9) / 1e-9, 0.2, 0.6)


# GOOD FILES

@pytest.mark.parametrize("name, single_scale, names, keys", [
    ("wrdata_pairs.txt", False, ["pad", "ref"], ["pad", "ref"]),
    ("wrdata_pairs_names.txt", False, None, ["v(a)", "v(b)"]),
    ("wrdata_single.txt", True, ["pad", "ref"], ["pad", "ref"]),
    ("wrdata_single_names.txt", True, None, ["v(a)", "v(b)"]),
])
def test_read_each_layout(name, single_scale, names, keys):
    time, vectors = read_wrdata(CASES / name, single_scale, names)
    assert list(vectors) == keys
    assert time.size == 67
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-9, rel=1e-12)
    first, second = (vectors[key] for key in keys)
    assert np.allclose(first, ramp_a(time), atol=1e-9)
    assert np.allclose(second, ramp_b(time), atol=1e-9)


def test_layouts_agree():
    time, pairs = read_wrdata(CASES / "wrdata_pairs_names.txt", single_scale=False)
    same_time, single = read_wrdata(CASES / "wrdata_single_names.txt", single_scale=True)
    assert np.array_equal(time, same_time)
    for key in pairs:
        assert np.array_equal(pairs[key], single[key])


# BAD FILES

@pytest.mark.parametrize("name, single_scale, names", [
    ("no_such_file.txt", True, ["a", "b"]),
    ("wrdata_empty.txt", True, ["a", "b"]),
    ("wrdata_empty.txt", True, None),
    ("wrdata_header_only.txt", False, None),
    ("wrdata_bad_number.txt", True, ["a", "b"]),
    ("wrdata_short_line.txt", True, ["a", "b"]),
    ("wrdata_time_backwards.txt", True, ["a", "b"]),
    ("wrdata_time_repeats.txt", True, ["a", "b"]),
    ("wrdata_time_columns_differ.txt", False, ["a", "b"]),
])
def test_garbled_file(name, single_scale, names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, single_scale, names)


@pytest.mark.parametrize("name, single_scale, names", [
    ("wrdata_pairs.txt", True, ["a", "b"]),         # four columns read as three
    ("wrdata_single.txt", False, ["a", "b"]),       # three columns read as four
    ("wrdata_pairs_names.txt", True, None),         # header holds the scale twice
    ("wrdata_single_names.txt", False, None),       # odd header
    ("wrdata_single.txt", True, None),              # header expected
    ("wrdata_single_names.txt", True, ["a", "b"]),  # header not expected
    ("wrdata_single.txt", True, ["a"]),
    ("wrdata_single.txt", True, ["a", "b", "c"]),
    ("wrdata_single.txt", True, ["a", "a"]),
    ("wrdata_single.txt", True, []),
])
def test_wrong_layout_or_names(name, single_scale, names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, single_scale, names)


# INTERPOLATION

def test_value_at_is_linear():
    time = np.array([0.0, 1e-9, 3e-9])
    values = np.array([0.0, 1.0, -1.0])
    result = value_at(time, values, [0.25e-9, 1e-9, 2.5e-9, 3e-9, 0.0])
    assert np.allclose(result, [0.25, 1.0, -0.5, -1.0, 0.0], atol=1e-15)


def test_value_at_on_file():
    time, vectors = read_wrdata(CASES / "wrdata_single_names.txt", single_scale=True)
    assert value_at(time, vectors["v(a)"], [0.25e-9])[0] == pytest.approx(0.3, abs=1e-9)
    assert value_at(time, vectors["v(b)"], [1.0e-9])[0] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("instants", [[-1e-12], [3.001e-9], [1e-9, 4e-9], [np.nan]])
def test_value_at_outside(instants):
    with pytest.raises(ValueError):
        value_at([0.0, 1e-9, 3e-9], [0.0, 1.0, -1.0], instants)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
])
def test_value_at_bad_trace(time, values):
    with pytest.raises(ValueError):
        value_at(time, values, [0.5e-9])


# COMMENT LINES

def test_comment_lines_at_the_top_are_skipped(tmp_path):
    text = (CASES / "wrdata_single_names.txt").read_text()
    (tmp_path / "noted.txt").write_text("# generated\n#\n" + text)
    time, vectors = read_wrdata(tmp_path / "noted.txt", single_scale=True)
    same_time, same = read_wrdata(CASES / "wrdata_single_names.txt", single_scale=True)
    assert np.array_equal(time, same_time)
    assert np.array_equal(vectors["v(a)"], same["v(a)"])


def test_comment_line_inside_the_data_fails(tmp_path):
    lines = (CASES / "wrdata_single_names.txt").read_text().splitlines()
    (tmp_path / "noted.txt").write_text("\n".join(lines[:5] + ["# note"] + lines[5:]) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "noted.txt", single_scale=True)


def test_comment_lines_alone_fail(tmp_path):
    (tmp_path / "noted.txt").write_text("# generated\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "noted.txt", single_scale=True)
