import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from duplex import pulse  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 1.2
UI = 800e-12
DT = 10e-12
COUNT = 800
EDGE = 125e-12          # 0-100 %, 75 ps at 20-80 %
LAUNCH = 50e-12

NOTE = ("Synthetic parameter file, not from a block bench. Written by tests/cases/model_synthetic.py from "
        "the architecture's tt numbers: pulses from the Python ladder of duplex/channel.py with 75 ps edges, "
        "an own residue of 1 ps replica skew, a 3 % network fit error and 4 mV of static imbalance, "
        "trims of 2 mV a step, the clock path of the clkpath bench's tt figures and the timing budget's items.")


def own_residue(pad):
    """Replica skew of 1 ps, a first-order network fit error of 3 % and 4 mV of static imbalance."""
    t = np.arange(pad.size) * DT
    skewed = np.interp(t - 1e-12, t, pad, left=0.0)
    alpha = DT / 100e-12
    lowpass = np.zeros_like(pad)
    for i in range(1, pad.size):
        lowpass[i] = lowpass[i - 1] + alpha * (pad[i] - lowpass[i - 1])
    shape = pad / (np.sum(pad[::int(UI / DT)]))
    return (pad - skewed) + 0.03 * (pad - lowpass) + 0.004 * shape


def main():
    parser = argparse.ArgumentParser(description="Write the synthetic tt parameter file.")
    parser.add_argument("--out", type=Path, default=HERE / "model_synthetic_tt.json")
    args = parser.parse_args()

    responses = pulse.channel_pulses(VDD, UI, DT, COUNT, EDGE, LAUNCH)
    own_start = pulse.first_crossing(responses["own"], DT, pulse.step_level("own", VDD) / 2)
    far_start = pulse.first_crossing(responses["far"], DT, pulse.step_level("far", VDD) / 2)
    own = own_residue(responses["own"])

    # hybrid with the far end quiet at VDD/2 behind 82 ohm
    pad_high = (VDD * 82 + VDD / 2 * 50) / 132
    pad_low = (VDD / 2 * 50) / 132
    diff_low = -0.002
    diff_high = diff_low + float(np.sum(own[::int(UI / DT)]))

    # trims: 2 mV a code around each static level, a small systematic offset a slicer
    codes = np.arange(64)
    systematic = [0.003, -0.002, 0.001, -0.004]
    threshold_n = [list(diff_high + s + 0.002 * (codes - 31.5)) for s in systematic]
    threshold_p = [list(diff_low - s + 0.0021 * (codes - 31.5)) for s in systematic]

    # ZQ: +-10 % reach, higher code lower resistance
    zq_codes = np.arange(32)
    leg = 440.0 - 80.0 * zq_codes / 31
    main_ps = 227.0 + 524.0 * codes / 63 + 6.0 * np.sin(np.pi * codes / 63)

    data = {
        "note": NOTE,
        "source": "tests/cases/model_synthetic.py",
        "corner": "tt",
        "vdd": VDD,
        "temp": 25,
        "ui_ps": UI * 1e12,
        "pulse": {
            "dt_ps": DT * 1e12,
            "own": list(own),
            **{name: list(responses[name]) for name in ("far", "next1", "next2", "fext1", "fext2")},
            "own_start_ps": own_start * 1e12,
            "far_start_ps": far_start * 1e12,
            "next_start_ps": (LAUNCH + EDGE / 2) * 1e12,
        },
        "hybrid": {
            "diff_high": diff_high, "diff_low": diff_low,
            "pad_high": pad_high, "ref_high": pad_high - diff_high,
            "pad_low": pad_low, "ref_low": pad_low - diff_low,
        },
        "slicers": {
            "threshold_n": threshold_n, "threshold_p": threshold_p,
            "offset_sigma_n": 0.006, "offset_sigma_p": 0.008, "noise_rms": 0.001,
        },
        "zq": {
            "p_ohm": list(leg), "n_ohm": list(leg * 0.99), "t_ohm": list(leg * 1.01),
            "target_p": 400.0, "target_n": 400.0, "target_t": 400.0,
            "cmp_offset_v": 0.001, "cmp_sigma_v": 0.002,
        },
        "slice_ohm": {
            "up_low": list(leg), "up_high": list(leg * 1.0055),
            "down_low": list(leg * 0.99), "down_high": list(leg * 0.99 * 1.0055),
        },
        "clock": {
            "main_ps": list(main_ps), "copy_ps": list(main_ps + 6.0),
            "drift_main_ps": None, "drift_copy_ps": None,
            "jitter_rms_ps": 3.0, "dcd_ps": 16.0, "phase_error_ps": 10.0,
        },
        "timing": {"tx_rise_fall_ps": 8.0, "pipeline_qclk": 10, "aperture_ps": 10.0},
    }
    text = json.dumps(data, indent=1, default=float)
    text = re.sub(r"\[\s*([^\[\]{}]*?)\s*\]", lambda m: "[" + re.sub(r"\s+", " ", m.group(1)) + "]", text)
    text = _round_floats(text)
    args.out.write_text(text + "\n")


def _round_floats(text):
    """Seven significant digits keep the file small."""

    return re.sub(r"-?\d+\.\d{7,}(e-?\d+)?", lambda m: f"{float(m.group(0)):.7g}", text)


if __name__ == "__main__":
    main()
