import json
import math

import numpy as np


def normal_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


class Corner:
    def __init__(self, parameters):
        self.parameters = parameters
        self.name = parameters["corner"]
        self.ui = parameters["ui_ps"]
        self.pipeline_qclk = int(parameters["timing"]["pipeline_qclk"])
        slicers = parameters["slicers"]
        self.offsets = {}
        for wire in range(64):
            draws = np.random.default_rng(1000 + wire).normal(size=(4, 2))
            for slicer in range(4):
                self.offsets[wire, slicer, "n"] = draws[slicer, 0] * slicers["offset_sigma_n"]
                self.offsets[wire, slicer, "p"] = draws[slicer, 1] * slicers["offset_sigma_p"]

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(json.load(handle))

    def zq_strong(self, leg, code, r_ext=400.0, iref=50e-6):
        zq = self.parameters["zq"]
        if iref <= 0.0:
            return False
        resistance = zq[f"{leg}_ohm"][code]
        target = zq[f"target_{leg}"] * (r_ext / 400.0 if leg == "p" else 1.0)
        if math.isinf(target):
            return True
        difference = 0.5 * self.parameters["vdd"] * (target - resistance) / (target + resistance)
        return difference > zq["cmp_offset_v"]

    def residual_offset(self, wire, slicer, pair, code):
        slicers = self.parameters["slicers"]
        hybrid = self.parameters["hybrid"]
        level = hybrid["diff_high"] if pair == "n" else hybrid["diff_low"]
        return slicers[f"threshold_{pair}"][slicer][code] + self.offsets[wire, slicer, pair] - level

    def slicer_probability(self, wire, slicer, pair, code, rng):
        noise = self.parameters["slicers"]["noise_rms"]
        return normal_tail(self.residual_offset(wire, slicer, pair, code) / noise)

    def _table(self, key, code, drift):
        clock = self.parameters["clock"]
        value = clock[key][code]
        drifted = clock.get(f"drift_{key}")
        if drifted is not None and drift:
            value = (1.0 - drift) * value + drift * drifted[code]
        return value

    def d_clk_ps(self, code, drift=0.0):
        return self._table("main_ps", code, drift)

    def copy_ps(self, code, drift=0.0):
        return self._table("copy_ps", code, drift)

    def edge_late_probability(self, code, drift=0.0):
        jitter = self.parameters["clock"]["jitter_rms_ps"]
        return normal_tail((self.ui / 2 - self.copy_ps(code, drift)) / jitter)

    def bit_error_probability(self, wire, dly_code, trims_n, trims_p, drift=0.0):
        jitter = self.parameters["clock"]["jitter_rms_ps"] * math.sqrt(2.0)
        timing = self.ui / 2 - abs(self.d_clk_ps(dly_code, drift) - self.ui / 2) - 150.0
        residue = max(abs(self.residual_offset(wire, k, pair, code))
                      for pair, codes in (("n", trims_n), ("p", trims_p))
                      for k, code in enumerate(codes))
        voltage = 0.15 - residue
        return max(normal_tail(timing / jitter), normal_tail(voltage / 0.01))
