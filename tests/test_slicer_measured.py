import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from duplex import slicer_measured

CASE = Path(__file__).parent / "cases/slicer_measured"
SAMPLE = "offset_tt/spec/offset/tt_sample_{}/command.log"
SLICER = "slicer_tt/spec/slicer/tt"
NOISE = "slicer_cap_tt/spec/slicer_cap/tt"
FOLDERS = ("offset_tt", "slicer_tt", "slicer_cap_tt")
CODES = np.arange(64)


def write_params(folder, corner="tt", step_n=2e-3, step_p=1e-3, shift=None):
    """A parameter file whose tables rise by step_n and step_p a code, slicer 0's n table moved by shift."""
    threshold_n = [list(-0.07 + step_n * CODES) for _ in range(4)]
    threshold_p = [list(-0.03 + step_p * CODES) for _ in range(4)]
    if shift is not None:
        threshold_n[0] = list(np.array(threshold_n[0]) + shift)
    folder.mkdir(exist_ok=True)
    path = folder / f"{corner}.json"
    path.write_text(json.dumps({"corner": corner, "slicers": {"threshold_n": threshold_n, "threshold_p": threshold_p}}))
    return path


@pytest.fixture
def runs(tmp_path):
    root = Path(shutil.copytree(CASE, tmp_path / "runs"))
    write_params(tmp_path / "params")
    return root


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def tt(root, samples=3, folders=FOLDERS):
    return slicer_measured.table([root / name for name in folders], "abc1234", samples, root.parent / "params",
                                 "def5678", corners=("tt",))


def figures(root):
    data, errors = tt(root)
    assert errors == []
    return {key: entry["value"] for key, entry in data["corners"]["tt"].items()}


# KNOWN ANSWERS

def test_figures_of_the_case(runs):
    data, errors = tt(runs)
    assert errors == []
    values = {key: entry["value"] for key, entry in data["corners"]["tt"].items()}
    # 35 residues of 3 mV and one of 9 mV
    assert values["slicers.residue_sigma"] == pytest.approx(11 ** 0.5 * 1e-3, rel=1e-9)
    assert values["slicers.residue_worst"] == pytest.approx(9e-3, rel=1e-9)
    # codes with a sample sigma of 2 on tables of 2 and 1 mV a code
    assert values["slicers.offset_sigma_n"] == pytest.approx(4e-3, rel=1e-9)
    assert values["slicers.offset_sigma_p"] == pytest.approx(2e-3, rel=1e-9)
    assert values["slicers.noise_rms"] == pytest.approx(0.7e-3, rel=1e-9)
    assert values["timing.aperture_ps"] == pytest.approx(12.0, rel=1e-9)
    assert data["left_out"] == {}


def test_each_value_names_its_runs(runs):
    corner = tt(runs)[0]["corners"]["tt"]
    offset = {"command": "signoff sim signoff/duplex.toml offset --corner tt --samples 3",
              "corner": "tt", "commit": "abc1234", "samples": 3}
    params = {"command": "make model-params", "corner": "tt", "commit": "def5678",
              "file": (runs.parent / "params/tt.json").as_posix(), "samples": 0}
    assert corner["slicers.residue_worst"]["runs"] == [offset]
    assert corner["slicers.offset_sigma_n"]["runs"] == [offset, params]
    assert corner["slicers.noise_rms"]["runs"] == [{"command": "signoff sim signoff/duplex.toml slicer_cap --corner tt",
                                                    "corner": "tt", "commit": "abc1234", "samples": 0}]
    assert corner["timing.aperture_ps"]["runs"][0]["command"] == "signoff sim signoff/duplex.toml slicer --corner tt"


def test_uneven_table_is_read_code_by_code(runs):
    # 1 mV a code below code 32 and 3 mV from it, so the n codes read 9, -3, 9, -3, 6, -2
    # and six times 0 mV, where a mean step of 125 / 63 mV would give 3.97 mV
    table = np.where(CODES < 32, CODES - 32, 3 * (CODES - 32)) * 1e-3
    path = runs.parent / "params/tt.json"
    data = json.loads(path.read_text())
    data["slicers"]["threshold_n"] = [list(table)] * 4
    path.write_text(json.dumps(data))
    expected = np.sqrt((220 - 16 ** 2 / 12) / 11) * 1e-3
    assert figures(runs)["slicers.offset_sigma_n"] == pytest.approx(expected, rel=1e-9)


def test_each_slicer_takes_its_own_table(runs):
    # slicer 0's n codes are 35, 34 and 32 in the three samples
    write_params(runs.parent / "params", shift=0.1)
    codes = np.array([35, 29, 35, 29, 34, 30, 32, 32, 32, 32, 32, 32])
    thresholds = -0.07 + 2e-3 * codes + np.where(np.arange(12) % 4 == 0, 0.1, 0.0)
    assert figures(runs)["slicers.offset_sigma_n"] == pytest.approx(np.std(thresholds, ddof=1), rel=1e-9)

    path = runs.parent / "params/tt.json"
    data = json.loads(path.read_text())
    data["slicers"]["threshold_n"] = [list(np.array(row) + 0.1) for row in data["slicers"]["threshold_n"][1:2] * 4]
    path.write_text(json.dumps(data))
    assert figures(runs)["slicers.offset_sigma_n"] == pytest.approx(4e-3, rel=1e-9)


def test_pairs_take_their_own_tables(runs):
    write_params(runs.parent / "params", step_n=1e-3, step_p=2e-3)
    values = figures(runs)
    assert values["slicers.offset_sigma_n"] == pytest.approx(2e-3, rel=1e-9)
    assert values["slicers.offset_sigma_p"] == pytest.approx(4e-3, rel=1e-9)


def test_worst_residue_in_either_sample_order(runs):
    first = runs / SAMPLE.format(1)
    last = runs / SAMPLE.format(3)
    edit(last, "offset_mv = 9", "offset_mv = 3")
    edit(first, "offset_mv = 3", "offset_mv = 9")
    assert figures(runs)["slicers.residue_worst"] == pytest.approx(9e-3)
    edit(first, "offset_mv = 9", "offset_mv = 7.5")
    assert figures(runs)["slicers.residue_worst"] == pytest.approx(7.5e-3)


@pytest.mark.parametrize("order", [(0.7, 0.4, 0.5), (0.4, 0.5, 0.7), (0.5, 0.7, 0.4)])
def test_noise_is_the_largest_in_any_order(runs, order):
    post = runs / NOISE / "post.log"
    lines = [line for line in post.read_text().splitlines() if not line.startswith("noise_rms_v")]
    post.write_text("\n".join(lines + [f"noise_rms_v = {value * 1e-3:g}" for value in order]) + "\n")
    assert figures(runs)["slicers.noise_rms"] == pytest.approx(0.7e-3, rel=1e-9)


def test_code_at_an_end_stop_leaves_that_sigma_out(runs):
    edit(runs / SAMPLE.format(2), "trim_p_code = 35", "trim_p_code = 63")
    data, errors = tt(runs)
    assert errors == []
    assert "slicers.offset_sigma_p" not in data["corners"]["tt"]
    assert "end stop" in data["left_out"]["tt"]["slicers.offset_sigma_p"]
    assert data["corners"]["tt"]["slicers.offset_sigma_n"]["value"] == pytest.approx(4e-3)


def test_runs_found_in_one_folder(runs):
    for name in FOLDERS:
        shutil.copytree(runs / name, runs / "together", dirs_exist_ok=True)
    data, errors = tt(runs, folders=("together",))
    assert errors == []
    assert data["corners"]["tt"]["slicers.offset_sigma_n"]["value"] == pytest.approx(4e-3)


# RUNS THAT MUST FAIL

def failing(runs, match, samples=3, folders=FOLDERS):
    data, errors = tt(runs, samples, folders)
    assert data["corners"] == {}
    assert len(errors) == 1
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
    edit(runs / NOISE / "post.log", "noise_rms_v = 0.0004", "noise_rms_v = nan")
    failing(runs, "unparsed line")


def test_noise_short_of_a_common_mode_fails(runs):
    edit(runs / NOISE / "post.log", "noise_rms_v = 0.0005\n", "")
    failing(runs, "2 values of noise_rms_v")


def test_missing_slicer_run_fails(runs):
    (runs / SLICER / "run.sp").unlink()
    failing(runs, "0 runs of bench slicer at tt")


def test_missing_slicer_cap_folder_fails(runs):
    failing(runs, "0 runs of bench slicer_cap at tt", folders=("offset_tt", "slicer_tt"))


def test_slicer_run_without_aperture_fails(runs):
    edit(runs / SLICER / "post.log", "aperture_ps = 12\n", "")
    failing(runs, "0 values of aperture_ps")


def test_two_runs_of_a_bench_fail(runs):
    shutil.copytree(runs / "slicer_tt", runs / "slicer_again")
    failing(runs, "2 runs of bench slicer at tt", folders=FOLDERS + ("slicer_again",))


def test_sample_in_two_folders_fails(runs):
    shutil.copytree(runs / "offset_tt", runs / "offset_again")
    data, errors = tt(runs, folders=FOLDERS + ("offset_again",))
    assert data["corners"] == {}
    assert "sample 1 at tt is also in" in errors[0]


def test_run_at_another_corner_fails(runs):
    edit(runs / SLICER / "run.sp", "* run at tt,", "* run at ss_hot,")
    data, errors = tt(runs)
    assert data["corners"] == {}
    assert "0 runs of bench slicer at tt" in " ".join(errors)
    assert "runs at ss_hot" in " ".join(errors)


def test_code_outside_the_range_fails(runs):
    edit(runs / SAMPLE.format(1), "trim_n_code = 35", "trim_n_code = 64")
    failing(runs, "outside the codes")


def test_parameter_file_of_another_corner_fails(runs):
    path = runs.parent / "params/tt.json"
    edit(path, '"corner": "tt"', '"corner": "ff_cold"')
    failing(runs, "a file of ff_cold, not tt")


def test_parameter_file_without_tables_fails(runs):
    path = runs.parent / "params/tt.json"
    path.write_text(json.dumps({"corner": "tt", "slicers": {"threshold_n": [[0.0] * 64] * 4}}))
    failing(runs, "no threshold tables")


def test_short_table_fails(runs):
    path = runs.parent / "params/tt.json"
    data = json.loads(path.read_text())
    data["slicers"]["threshold_p"] = [row[:63] for row in data["slicers"]["threshold_p"]]
    path.write_text(json.dumps(data))
    failing(runs, "threshold_p is not 4 tables of 64 thresholds")


def test_falling_table_fails(runs):
    path = runs.parent / "params/tt.json"
    data = json.loads(path.read_text())
    data["slicers"]["threshold_n"] = [row[::-1] for row in data["slicers"]["threshold_n"]]
    path.write_text(json.dumps(data))
    failing(runs, "threshold_n falls")


def test_missing_parameter_file_fails(runs):
    (runs.parent / "params/tt.json").unlink()
    failing(runs, "tt.json: missing")


# COMMAND

def arguments(runs, out):
    return [str(out), *(str(runs / name) for name in FOLDERS), "--commit", "abc1234", "--samples", "3",
            "--params", str(runs.parent / "params"), "--params-commit", "def5678"]


def test_main_writes_the_file_and_fails_for_a_corner_it_lacks(runs, tmp_path, capsys):
    out = tmp_path / "measured.json"
    assert slicer_measured.main(arguments(runs, out)) == 1
    data = json.loads(out.read_text())
    assert next(iter(data)) == "generated" and "make slicer-measured" in data["generated"]
    assert list(data["corners"]) == ["tt"]
    printed = capsys.readouterr().out
    assert "error: ss_hot:" in printed and "error: ff_cold:" in printed


def test_main_writes_every_corner_it_is_given(runs, tmp_path):
    for corner in ("ss_hot", "ff_cold"):
        write_params(runs.parent / "params", corner)
        for name in FOLDERS:
            target = runs / f"{name}_{corner}"
            shutil.copytree(runs / name, target)
            for path in sorted(target.rglob("*")):
                if path.name in ("run.sp", "header.spice"):
                    old, new = ("* run at tt,", f"* run at {corner},") if path.name == "run.sp" else \
                        ("* tt sample", f"* {corner} sample")
                    edit(path, old, new)
    folders = [runs / f"{name}{suffix}" for name in FOLDERS for suffix in ("", "_ss_hot", "_ff_cold")]
    out = tmp_path / "measured.json"
    assert slicer_measured.main([str(out), *map(str, folders), "--commit", "abc1234", "--samples", "3",
                                 "--params", str(runs.parent / "params"), "--params-commit", "def5678"]) == 0
    assert list(json.loads(out.read_text())["corners"]) == ["tt", "ss_hot", "ff_cold"]


def test_main_writes_nothing_without_runs(tmp_path):
    out = tmp_path / "measured.json"
    assert slicer_measured.main([str(out), str(tmp_path), "--commit", "abc1234", "--params-commit", "def5678"]) == 1
    assert not out.exists()


def test_main_refuses_a_missing_folder(tmp_path, capsys):
    out = tmp_path / "measured.json"
    assert slicer_measured.main([str(out), str(tmp_path / "absent"), "--commit", "abc1234",
                                 "--params-commit", "def5678"]) == 1
    assert "no such folder" in capsys.readouterr().out
    assert not out.exists()


def test_main_needs_its_commits(runs, tmp_path):
    with pytest.raises(SystemExit):
        slicer_measured.main([str(tmp_path / "measured.json"), str(runs / "offset_tt"), "--commit", "abc1234"])


def test_main_names_the_benches_it_reads(capsys):
    assert slicer_measured.main(["--benches"]) == 0
    assert capsys.readouterr().out.split() == ["slicer", "slicer_cap"]
