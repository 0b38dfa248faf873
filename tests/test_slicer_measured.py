import json
import shutil
from pathlib import Path

import pytest

from duplex import slicer_measured
from duplex.slicer_measured import MeasuredError

CASE = Path(__file__).parent / "cases/slicer_measured"
SAMPLE = "offset_tt/spec/offset/tt_sample_{}/command.log"
SLICER = "slicer_tt/spec/slicer/tt"


@pytest.fixture
def runs(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "runs"))


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def tt(root, samples=3):
    data, errors = slicer_measured.table(root, "abc1234", samples, corners=("tt",))
    return data, errors


# KNOWN ANSWERS

def test_figures_of_the_case(runs):
    data, errors = tt(runs)
    assert errors == []
    figures = {key: entry["value"] for key, entry in data["corners"]["tt"].items()}
    # 35 residues of 3 mV and one of 9 mV
    assert figures["slicers.residue_sigma"] == pytest.approx(11 ** 0.5 * 1e-3, rel=1e-9)
    assert figures["slicers.residue_worst"] == pytest.approx(9e-3, rel=1e-9)
    # codes with a sample sigma of 2, steps of (80 + 46) / 63 and (40 + 23) / 63 mV
    assert figures["slicers.offset_sigma_n"] == pytest.approx(4e-3, rel=1e-9)
    assert figures["slicers.offset_sigma_p"] == pytest.approx(2e-3, rel=1e-9)
    assert figures["slicers.noise_rms"] == pytest.approx(0.7e-3, rel=1e-9)
    assert figures["timing.aperture_ps"] == pytest.approx(12.0, rel=1e-9)
    assert data["left_out"] == {}


def test_each_value_names_its_runs(runs):
    corner = tt(runs)[0]["corners"]["tt"]
    offset = {"command": "signoff sim signoff/duplex.toml offset --corner tt --samples 3",
              "corner": "tt", "commit": "abc1234", "samples": 3}
    slicer = {"command": "signoff sim signoff/duplex.toml slicer --corner tt",
              "corner": "tt", "commit": "abc1234", "samples": 0}
    assert corner["slicers.residue_worst"]["runs"] == [offset]
    assert corner["slicers.offset_sigma_n"]["runs"] == [offset, slicer]
    assert corner["timing.aperture_ps"]["runs"] == [slicer]


def test_worst_residue_in_either_sample_order(runs):
    first = runs / SAMPLE.format(1)
    last = runs / SAMPLE.format(3)
    edit(last, "offset_mv = 9", "offset_mv = 3")
    edit(first, "offset_mv = 3", "offset_mv = 9")
    assert tt(runs)[0]["corners"]["tt"]["slicers.residue_worst"]["value"] == pytest.approx(9e-3)
    edit(first, "offset_mv = 9", "offset_mv = 7.5")
    assert tt(runs)[0]["corners"]["tt"]["slicers.residue_worst"]["value"] == pytest.approx(7.5e-3)


@pytest.mark.parametrize("order", [("-12", "8"), ("8", "-12"), ("12", "-8")])
def test_aperture_is_the_largest_magnitude_in_either_order(runs, order):
    post = runs / SLICER / "post.log"
    text = post.read_text().replace("aperture_ps = -12\naperture_ps = 8", "aperture_ps = {}\naperture_ps = {}".format(*order))
    post.write_text(text)
    assert tt(runs)[0]["corners"]["tt"]["timing.aperture_ps"]["value"] == pytest.approx(12.0)


def test_noise_is_the_largest_in_either_order(runs):
    edit(runs / SLICER / "run.log", "input_noise_mv = 0.4\ninput_noise_mv = 0.7", "input_noise_mv = 0.7\ninput_noise_mv = 0.4")
    assert tt(runs)[0]["corners"]["tt"]["slicers.noise_rms"]["value"] == pytest.approx(0.7e-3)


def test_code_at_an_end_stop_leaves_that_sigma_out(runs):
    edit(runs / SAMPLE.format(2), "trim_p_code = 35", "trim_p_code = 63")
    data, errors = tt(runs)
    assert errors == []
    assert "slicers.offset_sigma_p" not in data["corners"]["tt"]
    assert "end stop" in data["left_out"]["tt"]["slicers.offset_sigma_p"]
    assert data["corners"]["tt"]["slicers.offset_sigma_n"]["value"] == pytest.approx(4e-3)


# RUNS THAT MUST FAIL

def failing(runs, match, samples=3):
    data, errors = tt(runs, samples)
    assert data["corners"] == {}
    assert len(errors) == 1 and errors[0].startswith("tt:")
    assert match in errors[0]


def test_missing_sample_log_fails(runs):
    (runs / SAMPLE.format(2)).unlink()
    failing(runs, "command.log: missing")


def test_missing_sample_fails(runs):
    shutil.rmtree((runs / SAMPLE.format(3)).parent)
    failing(runs, "offset samples [1, 2]")


def test_more_samples_asked_than_run_fails(runs):
    failing(runs, "not 1 to 4", samples=4)


def test_sample_without_figures_fails(runs):
    path = runs / SAMPLE.format(1)
    path.write_text("zqp_code = 11\noffset: offset.sp: ngspice reported 'timestep too small'\n")
    failing(runs, "offset: offset.sp")


def test_sample_short_of_a_residue_fails(runs):
    edit(runs / SAMPLE.format(2), "offset_mv = 3\n", "")
    failing(runs, "11 values of offset_mv")


def test_garbled_figure_fails(runs):
    edit(runs / SAMPLE.format(2), "offset_mv = 3\n", "offset_mv = 3.1.4\n")
    failing(runs, "unparsed line")


def test_unparsed_noise_fails(runs):
    edit(runs / SLICER / "run.log", "input_noise_mv = 0.4", "input_noise_mv = nan")
    failing(runs, "unparsed line")


def test_missing_slicer_log_fails(runs):
    (runs / SLICER / "run.log").unlink()
    failing(runs, "0 runs of bench slicer")


def test_slicer_run_without_aperture_fails(runs):
    edit(runs / SLICER / "post.log", "aperture_ps = -12\naperture_ps = 8\n", "")
    failing(runs, "0 values of aperture_ps")


def test_run_at_another_corner_fails(runs):
    edit(runs / SLICER / "run.sp", "* run at tt,", "* run at ss_hot,")
    failing(runs, "not a run at tt")
    edit(runs / SLICER / "run.sp", "* run at ss_hot,", "* run at tt,")
    edit(runs / SAMPLE.format(1).replace("command.log", "header.spice"), "* tt sample 1", "* ff_cold sample 1")
    failing(runs, "a run at ff_cold")


def test_code_outside_the_range_fails(runs):
    edit(runs / SAMPLE.format(1), "trim_n_code = 35", "trim_n_code = 64")
    failing(runs, "outside the codes")


# COMMAND

def test_main_writes_the_file_and_fails_for_a_corner_it_lacks(runs, tmp_path, capsys):
    out = tmp_path / "measured.json"
    assert slicer_measured.main([str(runs), str(out), "--commit", "abc1234", "--samples", "3"]) == 1
    data = json.loads(out.read_text())
    assert next(iter(data)) == "generated" and "make slicer-measured" in data["generated"]
    assert list(data["corners"]) == ["tt"]
    printed = capsys.readouterr().out
    assert "error: ss_hot:" in printed and "error: ff_cold:" in printed


def test_main_writes_nothing_without_runs(tmp_path):
    out = tmp_path / "measured.json"
    assert slicer_measured.main([str(tmp_path), str(out), "--commit", "abc1234"]) == 1
    assert not out.exists()


def test_main_names_the_benches_it_reads(capsys):
    assert slicer_measured.main(["--benches"]) == 0
    assert capsys.readouterr().out.split() == ["slicer"]
