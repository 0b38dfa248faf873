import argparse
import json

import numpy as np

UI_PS = 800.0
DT_PS = 10.0


def pulse(peak, rise_ps, length_ui=6):
    time = np.arange(0.0, length_ui * UI_PS, DT_PS)
    edge = 1.0 / (1.0 + np.exp(-(time - rise_ps) / (rise_ps / 4)))
    fall = 1.0 / (1.0 + np.exp(-(time - rise_ps - UI_PS) / (rise_ps / 4)))
    return (peak * (edge - fall)).round(6).tolist()


def corner():
    codes = np.arange(64)
    main = 154.0 + 5.2 * codes
    drifted = 1.35 * main - 34.0  # ff, 105 C, 1.14 V: 106 ps later at the ff_cold lock code
    zq_codes = np.arange(32)
    leg = 500.0 / (1.0 + 0.5 * zq_codes / 31)
    threshold = [[round((code - 32) * 2.2e-3 + 0.4e-3 * slicer, 6) for code in codes] for slicer in range(4)]
    return {
        "corner": "synthetic",
        "generated_by": "python3 -m tb.synthetic tests/cases/corner_synthetic.json",
        "vdd": 1.26,
        "temp": -40,
        "ui_ps": UI_PS,
        "pulse": {
            "dt_ps": DT_PS,
            "own": pulse(0.004, 120),
            "far": pulse(0.43, 200),
            "next1": pulse(0.02, 120),
            "next2": pulse(0.02, 120),
            "fext1": pulse(0.01, 200),
            "fext2": pulse(0.01, 200),
            "own_start_ps": 0.0,
            "far_start_ps": 156.0,
        },
        "hybrid": {"diff_high": 0.0, "diff_low": 0.0, "pad_high": 0.92, "ref_high": 0.92,
                   "pad_low": 0.34, "ref_low": 0.34},
        "slicers": {"threshold_n": threshold, "threshold_p": threshold,
                    "offset_sigma_n": 9e-3, "offset_sigma_p": 9e-3, "noise_rms": 1e-3},
        "zq": {"p_ohm": leg.round(2).tolist(), "n_ohm": (leg * 1.02).round(2).tolist(),
               "t_ohm": (leg * 0.82).round(2).tolist(),
               "target_p": 400.0, "target_n": 400.0, "target_t": 328.0,
               "cmp_offset_v": 1e-3, "cmp_sigma_v": 2e-3},
        "slice_ohm": {side: (leg * 8).round(1).tolist()
                      for side in ("up_low", "up_high", "down_low", "down_high")},
        "clock": {"main_ps": main.round(2).tolist(), "copy_ps": (main + 3.0).round(2).tolist(),
                  "drift_main_ps": drifted.round(2).tolist(),
                  "drift_copy_ps": (drifted + 3.0).round(2).tolist(),
                  "jitter_rms_ps": 4.24, "dcd_ps": 5.0, "phase_error_ps": 3.0},
        "timing": {"tx_rise_fall_ps": 60.0, "pipeline_qclk": 3, "aperture_ps": 10.0},
    }


def main():
    parser = argparse.ArgumentParser(description="write the synthetic corner used before the block benches give real ones")
    parser.add_argument("out")
    arguments = parser.parse_args()
    with open(arguments.out, "w") as handle:
        json.dump(corner(), handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
