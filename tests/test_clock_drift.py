import json

import pytest

from duplex import clock_drift
from duplex.clock_drift import DriftError

HEADER = "* run at ff_cold, {vdd} V, {temp} C\n.lib /kit/cornerMOSlv.lib mos_ff\n.temp {temp}\n.param vdd={vdd}\n"


def fake_run(root, vdd=1.14, temp=105, skip=None, extra=""):
    folder = root / "spec/clkpath/ff_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(HEADER.format(vdd=vdd, temp=temp))
    lines = [f"{path}_c{code:02d}_ps = {100 + code + (3 if path == 'copy' else 0)}"
             for path in ("main", "copy") for code in range(64)
             if f"{path}_c{code:02d}_ps" != skip]
    (folder / "run.log").write_text("\n".join(lines + ["code_for_400 = 63", extra]) + "\n")
    return root


def test_drift_table_from_a_run(tmp_path):
    out = tmp_path / "data.json"
    assert clock_drift.main([str(fake_run(tmp_path / "run")), str(out)]) == 0
    data = json.loads(out.read_text())
    assert list(data)[0] == "generated"
    assert "make clock-drift" in data["generated"]
    assert data["main_ps"][0] == 100 and data["main_ps"][63] == 163
    assert data["copy_ps"][10] == 113
    assert data["condition"] == {"process": "ff", "vdd": 1.14, "temp": 105.0}


@pytest.mark.parametrize("kwargs", [
    dict(skip="copy_c63_ps"),
    dict(vdd=1.26),
    dict(temp=-40),
    dict(extra="error: clock measurement failed: code 3: edge_q is unresolved at 0.6 V"),
])
def test_drift_table_refuses_a_bad_run(tmp_path, kwargs):
    with pytest.raises(DriftError):
        clock_drift.extract(fake_run(tmp_path / "run", **kwargs))


def test_drift_table_needs_a_run(tmp_path, capsys):
    assert clock_drift.main([str(tmp_path), str(tmp_path / "data.json")]) == 1
    assert capsys.readouterr().out.startswith("error:")
    assert not (tmp_path / "data.json").exists()
