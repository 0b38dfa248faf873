import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from duplex import bathtub, eye

WIRES = 8
SLICERS = 4
TRIM_CODES = 64
ZQ_CODES = 32
DELAY_CODES = 64
PAIRS = ("n", "p")
LEGS = ("p", "n", "t")
R_EXT = 400.0             # ohm, precision resistor
IREF = 50e-6              # A, ZQ comparator bias from the bench
WIRE_SKEW_PS = 15.0       # uncorrected skew between the clock wire and a data wire
MISMATCH_SEED = 0x5D1C    # with the wire index, seeds that wire's slicer offsets and skew
NOMINAL_WIRE = 0          # the transistor lane's wire, free of mismatch
VOTE_GUARD_PS = 20.0      # a code this near a clock pad crossing may vote either way
OFFSET_STEP_PS = 0.1      # grid of the edge slicer's fitted sampling offset
IDEAL_VOTE = ("no measured votes in the file: a vote is late (high) while main plus copy delay lies "
              "between an odd and the next even number of UIs")


class ParameterError(ValueError):
    pass


class VoteFitError(ParameterError):
    """The clock path's measured edge votes fit no sampling offset of the edge slicer."""


# PARAMETER FILE
# A leaf is a scalar (None), a series of at least two samples (0), a table of fixed length
# (n), or a table of tables (rows, n). Tables marked nullable may be null.
SCHEMA = {
    "corner": str,
    "vdd": None,
    "temp": None,
    "ui_ps": None,
    "pulse": {
        "dt_ps": None, "own": 0, "far": 0, "next1": 0, "next2": 0, "fext1": 0, "fext2": 0,
        "own_start_ps": None, "far_start_ps": None,
    },
    "hybrid": {
        "diff_high": None, "diff_low": None, "pad_high": None, "ref_high": None,
        "pad_low": None, "ref_low": None,
    },
    "slicers": {
        "threshold_n": (SLICERS, TRIM_CODES), "threshold_p": (SLICERS, TRIM_CODES),
        "offset_sigma_n": None, "offset_sigma_p": None, "noise_rms": None,
    },
    "zq": {
        "p_ohm": ZQ_CODES, "n_ohm": ZQ_CODES, "t_ohm": ZQ_CODES,
        "target_p": None, "target_n": None, "target_t": None, "cmp_offset_v": None, "cmp_sigma_v": None,
    },
    "slice_ohm": {"up_low": ZQ_CODES, "up_high": ZQ_CODES, "down_low": ZQ_CODES, "down_high": ZQ_CODES},
    "clock": {
        "main_ps": DELAY_CODES, "copy_ps": DELAY_CODES,
        "drift_main_ps": ("nullable", DELAY_CODES), "drift_copy_ps": ("nullable", DELAY_CODES),
        "jitter_rms_ps": None, "dcd_ps": None, "phase_error_ps": None,
    },
    "timing": {"tx_rise_fall_ps": None, "pipeline_qclk": None, "aperture_ps": None},
}

NON_NEGATIVE = {"offset_sigma_n", "offset_sigma_p", "noise_rms", "cmp_sigma_v", "jitter_rms_ps",
                "dcd_ps", "phase_error_ps", "tx_rise_fall_ps", "aperture_ps"}
POSITIVE = {"vdd", "ui_ps", "dt_ps", "target_p", "target_n", "target_t"}

# Files written before the offset bench was recorded, or before the clock path's votes were
# carried, lack these, and load without them.
OPTIONAL = {"slicers": ("residue_sigma", "residue_worst"), "clock": ("votes", "search_code")}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: expected a finite number, got {value!r}")
    return float(value)


def _table(value, length, where):
    if not isinstance(value, list):
        raise ParameterError(f"{where}: expected a list, got {type(value).__name__}")
    if length == 0 and len(value) < 2:
        raise ParameterError(f"{where}: expected at least two samples, got {len(value)}")
    if length and len(value) != length:
        raise ParameterError(f"{where}: expected {length} values, got {len(value)}")
    return np.array([_number(x, f"{where}[{i}]") for i, x in enumerate(value)])


def _read(node, schema, where):
    if not isinstance(node, dict):
        raise ParameterError(f"{where or 'file'}: expected an object")
    out = {}
    for key, kind in schema.items():
        path = f"{where}.{key}" if where else key
        if key not in node:
            raise ParameterError(f"{path}: missing")
        value = node[key]
        if isinstance(kind, dict):
            out[key] = _read(value, kind, path)
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{path}: expected a name")
            out[key] = value
        elif kind is None:
            out[key] = _number(value, path)
            if key in POSITIVE and out[key] <= 0:
                raise ParameterError(f"{path}: must be positive, got {value}")
            if key in NON_NEGATIVE and out[key] < 0:
                raise ParameterError(f"{path}: must not be negative, got {value}")
        elif isinstance(kind, tuple) and kind[0] == "nullable":
            out[key] = None if value is None else _table(value, kind[1], path)
        elif isinstance(kind, tuple):
            rows, length = kind
            if not isinstance(value, list) or len(value) != rows:
                raise ParameterError(f"{path}: expected {rows} rows")
            out[key] = np.array([_table(row, length, f"{path}[{i}]") for i, row in enumerate(value)])
        else:
            out[key] = _table(value, kind, path)
    return out


@dataclass
class Pulse:
    samples: np.ndarray   # V, one every dt_ps from the launch
    dt: float             # ps
    start: float          # ps, the grid's bit boundary in this record

    def cursors(self, phase, ui):
        return eye.cursors(self.samples, self.dt, self.start + phase, ui)


class Corner:
    """Parameters of one corner from the block benches, and the responses built on them."""

    def __init__(self, data, source="?"):
        p = _read(data, SCHEMA, "")
        self.path = source
        self.source = str(data.get("source", source))
        self.name = p["corner"]
        self.vdd = p["vdd"]
        self.temp = p["temp"]
        self.ui = p["ui_ps"]
        self.hybrid = p["hybrid"]
        self.slicers = p["slicers"]
        self.residue = self._residue(data["slicers"])
        self.zq = p["zq"]
        self.slice_ohm = p["slice_ohm"]
        self.clock = p["clock"]
        self.timing = p["timing"]
        if not isinstance(data.get("assumed", {}), dict):
            raise ParameterError("assumed: expected an object of reasons")
        self.assumed = dict(data.get("assumed", {}))
        self.edge_votes, self.search_code = self._measured_votes(data["clock"])
        if self.edge_votes is None:
            self.assumed["clock.votes"] = IDEAL_VOTE
        self.pipeline_qclk = int(round(p["timing"]["pipeline_qclk"]))
        if self.pipeline_qclk != p["timing"]["pipeline_qclk"] or self.pipeline_qclk < 0:
            raise ParameterError("timing.pipeline_qclk: expected a whole number of cycles")

        # own and near-end neighbours on the own grid, far and far-end neighbours on the far grid
        # The neighbours' sources sit at their own ports, so their records start on their bit
        # boundary unless the file gives next_start_ps.
        pulse = p["pulse"]
        dt = pulse["dt_ps"]
        next_start = _number(data["pulse"].get("next_start_ps", 0.0), "pulse.next_start_ps")
        starts = {"own": pulse["own_start_ps"], "next1": next_start, "next2": next_start,
                  "far": pulse["far_start_ps"], "fext1": pulse["far_start_ps"], "fext2": pulse["far_start_ps"]}
        self.pulse = {name: Pulse(pulse[name], dt, start) for name, start in starts.items()}

        self._offsets = {}

    @staticmethod
    def _residue(slicers):
        """Offset left after trim (V), sigma and worst, from the offset bench or assumed.

        Carried for the eye and the timing budget but not used by them yet: the voltage
        eye still takes its offset from offset_after_trim, and the timing eye none.
        """
        names = OPTIONAL["slicers"]
        given = [name for name in names if name in slicers]
        if not given:
            return None
        if len(given) != len(names):
            raise ParameterError("slicers: residue_sigma and residue_worst come together")
        residue = {name.removeprefix("residue_"): _number(slicers[name], f"slicers.{name}") for name in names}
        if min(residue.values()) < 0:
            raise ParameterError(f"slicers: a negative residue {residue}")
        return residue

    def _measured_votes(self, clock):
        """The sweep's edge votes and the code that delay_loop returned on them, or None and None."""
        names = OPTIONAL["clock"]
        given = [name for name in names if name in clock]
        if not given:
            return None, None
        if len(given) != len(names):
            raise ParameterError("clock: votes and search_code come together")
        votes = _table(clock["votes"], DELAY_CODES, "clock.votes")
        if not np.all((votes == 0) | (votes == 1)):
            raise ParameterError("clock.votes: expected levels of 0 and 1")
        code = _number(clock["search_code"], "clock.search_code")
        if code != int(code) or not 0 <= code < DELAY_CODES:
            raise ParameterError(f"clock.search_code: expected a code of 0..{DELAY_CODES - 1}, got {code}")
        reach = self.clock["main_ps"] + self.clock["copy_ps"]
        return EdgeVotes(votes.astype(int), reach, self.ui), int(code)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from error
        return cls(data, source=str(path))

    # MISMATCH
    def _wire(self, wire):
        if isinstance(wire, bool) or not isinstance(wire, (int, np.integer)) or not 0 <= wire < WIRES:
            raise ValueError(f"wire must be 0..{WIRES - 1}, got {wire!r}")
        if wire == NOMINAL_WIRE:
            # the wire that the transistor lane simulates has no mismatch, so the
            # codes trained on it are the ones the schematic lane needs
            return {"n": np.zeros(SLICERS), "p": np.zeros(SLICERS)}, 0.0
        if wire not in self._offsets:
            rng = np.random.default_rng([MISMATCH_SEED, int(wire)])
            offsets = {
                "n": rng.normal(0.0, 1.0, SLICERS) * self.slicers["offset_sigma_n"],
                "p": rng.normal(0.0, 1.0, SLICERS) * self.slicers["offset_sigma_p"],
            }
            skew = rng.uniform(-WIRE_SKEW_PS, WIRE_SKEW_PS)
            self._offsets[wire] = (offsets, skew)
        return self._offsets[wire]

    def slicer_offset(self, wire, slicer, pair):
        """Mismatch offset (V) of one pair, fixed for the wire."""
        _check_pair(pair)
        return float(self._wire(wire)[0][pair][_index(slicer, SLICERS, "slicer")])

    def wire_skew_ps(self, wire):
        return float(self._wire(wire)[1])

    # ZQ COMPARATOR
    def zq_strong(self, leg, code, r_ext=R_EXT, iref=IREF):
        """True when the leg at code is below its target.

        The pull-up and the replica leg sit above the precision resistor, so their
        target follows r_ext. The pull-down sits below the pull-up at the code that
        the pull-up would settle on, so with r_ext out of the pull-up's reach it
        follows that end stop. Without bias the comparator keeps its reset state,
        which reads weak.
        """
        if leg not in LEGS:
            raise ValueError(f"leg must be one of {LEGS}, got {leg!r}")
        code = _index(code, ZQ_CODES, "ZQ code")
        if not r_ext > 0:
            raise ValueError(f"r_ext must be positive, got {r_ext!r}")
        if iref <= 0:
            return False

        half = self.vdd / 2
        offset = self.zq["cmp_offset_v"]
        resistance = self.zq[f"{leg}_ohm"][code]
        if leg == "n":
            reference = self._pullup_settled(r_ext) * self.zq["target_n"] / self.zq["target_p"]
            middle = self.vdd * resistance / (resistance + reference)
            return bool(middle < half + offset)
        reference = self.zq[f"target_{leg}"] * r_ext / R_EXT
        middle = self.vdd * reference / (reference + resistance) if math.isfinite(reference) else self.vdd
        return bool(middle > half + offset)

    def _pullup_settled(self, r_ext):
        target = self.zq["target_p"] * r_ext / R_EXT
        table = self.zq["p_ohm"]
        return float(table[np.argmin(np.abs(table - target))]) if math.isfinite(target) else float(table.max())

    # SLICERS
    def threshold(self, wire, slicer, pair, code):
        """Pad minus ref (V) at which the slicer flips, its mismatch offset included."""
        _check_pair(pair)
        slicer = _index(slicer, SLICERS, "slicer")
        code = _index(code, TRIM_CODES, "trim code")
        return float(self.slicers[f"threshold_{pair}"][slicer][code]) + self.slicer_offset(wire, slicer, pair)

    def static_level(self, pair):
        """Pad minus ref with the far end quiet and the own driver held high (n) or low (p)."""
        _check_pair(pair)
        return self.hybrid["diff_high"] if pair == "n" else self.hybrid["diff_low"]

    def slicer_probability(self, wire, slicer, pair, code, rng=None):
        """Chance of a high decision with the own bit static and the far end quiet.

        The value is exact, so rng is not drawn from. The logic bench draws its
        decisions from the returned value with its own generator.
        """
        margin = self.static_level(pair) - self.threshold(wire, slicer, pair, code)
        return _gauss_above(margin, self.slicers["noise_rms"])

    def trained_trim(self, wire, slicer, pair):
        """Code whose threshold lies nearest the static level: where the trim SAR ends."""
        level = self.static_level(pair)
        thresholds = [self.threshold(wire, slicer, pair, code) for code in range(TRIM_CODES)]
        return int(np.argmin(np.abs(np.array(thresholds) - level)))

    def trim_residue(self, wire, slicer, pair, code):
        """Threshold less static level (V), positive when the slicer leans towards zero."""
        return self.threshold(wire, slicer, pair, code) - self.static_level(pair)

    # CLOCK PATH
    def _delay(self, table, code, drift):
        code = _index(code, DELAY_CODES, "delay code")
        if not 0.0 <= drift <= 1.0:
            raise ValueError(f"drift must be 0..1, got {drift!r}")
        nominal = self.clock[table][code]
        drifted = self.clock[f"drift_{table}"]
        if drifted is None:
            return float(nominal)
        return float((1 - drift) * nominal + drift * drifted[code])

    def d_clk_ps(self, code, drift=0.0):
        return self._delay("main_ps", code, drift)

    def copy_ps(self, code, drift=0.0):
        return self._delay("copy_ps", code, drift)

    def vote_jitter_ps(self):
        """The far clock and the receive path jitter independently."""
        return math.sqrt(2) * self.clock["jitter_rms_ps"]

    def edge_late_probability(self, code, drift=0.0):
        """Chance that edge_q reads the clock pad high, which is a late vote at every code.

        The edge slicer samples the clock wire D_clk plus the copy's delay after the
        falling crossing that launched ck0. With measured votes the level follows them.
        Without them the pad is low while that sum lies between an even and the next odd
        number of UIs and high from there to the next even number.
        """
        reach = self.d_clk_ps(code, drift) + self.copy_ps(code, drift)
        sigma = self.vote_jitter_ps()
        if self.edge_votes is not None:
            return self.edge_votes.high_probability(reach, sigma)
        crossings = self.ui * np.arange(1, math.floor(reach / self.ui) + 3)
        high = sum((-1) ** index * _gauss_above(reach - crossing, sigma) for index, crossing in enumerate(crossings))
        return min(max(high, 0.0), 1.0)

    def trained_delay(self, drift=0.0):
        """Code where the delay search ends: delay_loop's own result on the measured votes, or
        without them its SAR on the ideal levels, which ends just below a low-to-high change."""
        if self.search_code is not None:
            if drift != 0.0:
                raise ValueError("the search code comes from the votes of the undrifted tables")
            return self.search_code
        return search_code([math.floor((self.d_clk_ps(c, drift) + self.copy_ps(c, drift)) / self.ui) % 2 == 1
                            for c in range(DELAY_CODES)])

    def lock_offset_ps(self, code):
        """D_clk at code less whole UIs, less UI/2."""
        return float(self.within_ui(self.d_clk_ps(code)) - self.ui / 2)

    def within_ui(self, phase_ps):
        """A sampling phase less whole UIs, since a whole UI later samples the next bit alike."""
        return float(phase_ps - self.ui * math.floor(phase_ps / self.ui))

    # EYES
    def eye_height(self, own, far, next1, next2, fext1, fext2, phase_ps=None, first_slicer=0, own_offset_ps=0.0):
        """Worst eye over the slicers by superposing the pulse responses on the given bits.

        Bits are 0 or 1, and 0.5 for a quiet driver. Far bit n is sampled at phase_ps less
        whole UIs (default UI/2) after its boundary on the far grid, and own bit n starts at
        that instant, or own_offset_ps after it. The near-end neighbours' bit n starts with
        own bit n and the far-end neighbours' with far bit n. Far bit n goes to slicer
        (first_slicer + n) mod 4. Returns an eye.Superposed.
        """
        phase = self.ui / 2 if phase_ps is None else self.within_ui(phase_ps)
        sources = {"own": own, "far": far, "next1": next1, "next2": next2, "fext1": fext1, "fext2": fext2}
        return eye.superpose(self.hybrid["diff_low"], self._cursors(phase, own_offset_ps), sources, first_slicer)

    def _cursors(self, phase, own_offset=0.0):
        """Cursors of every source for a sampling instant phase after the far bit boundary.

        An own edge placed own_offset after the instant is sampled own_offset before
        the own bit boundary.
        """
        shift = phase - self.ui / 2 - own_offset
        out = {}
        for name, pulse in self.pulse.items():
            out[name] = pulse.cursors(phase if name in ("far", "fext1", "fext2") else shift, self.ui)
        return out

    def slice_mode_v(self):
        """Eye centre shift from the slice resistance between far-quiet and data mode.

        Trims are taken with 0.227 V across a slice and data mode puts 0.455 V across
        the conducting one when the far bit opposes the own. The pad moves by
        vdd Z/(R + Z)^2 for every ohm of the 50 ohm driver, with Z the channel's 82 ohm
        at DC and the far end's 50 ohm.
        """
        z = 82.0
        r = 50.0
        up = np.max(np.abs(self.slice_ohm["up_high"] - self.slice_ohm["up_low"]))
        down = np.max(np.abs(self.slice_ohm["down_high"] - self.slice_ohm["down_low"]))
        return float(self.vdd * z / (r + z) ** 2 * max(up, down) / 8)

    def offset_after_trim(self, wires=range(WIRES)):
        """Worst threshold residue (V) over the wires, slicers and pairs at their trained codes."""
        return max(abs(self.trim_residue(w, k, pair, self.trained_trim(w, k, pair)))
                   for w in wires for k in range(SLICERS) for pair in PAIRS)

    def pda(self, phase_ps=None, offset=None):
        """Worst eye by peak distortion at one sampling phase less whole UIs, in the slicers' frame."""
        phase = self.ui / 2 if phase_ps is None else self.within_ui(phase_ps)
        return self._peak_distortion(phase, offset)

    def _peak_distortion(self, phase, offset=None):
        return eye.peak_distortion(
            self._cursors(phase),
            static_step=self.hybrid["diff_high"] - self.hybrid["diff_low"],
            offset=self.offset_after_trim() if offset is None else offset,
            slice_mode=self.slice_mode_v(),
        )

    def bit_error_probability(self, wire, dly_code, trims_n, trims_p, drift=0.0):
        """Chance of a wrong bit, averaged over the four slicers and the own bit.

        The far levels are the worst-case ones of peak distortion at the wire's
        sampling phase, D_clk plus the wire's skew less whole UIs, so this is an upper
        estimate. Slicer noise is the only random term.
        """
        if len(trims_n) != SLICERS or len(trims_p) != SLICERS:
            raise ValueError("need one trim_n and one trim_p code for every slicer")
        phase = self.d_clk_ps(dly_code, drift) + self.wire_skew_ps(wire)
        worst = self.pda(phase, offset=0.0)
        sigma = self.slicers["noise_rms"]
        errors = []
        for k in range(SLICERS):
            for pair, code in (("n", trims_n[k]), ("p", trims_p[k])):
                residue = self.trim_residue(wire, k, pair, code)
                errors.append(_gauss_above(-(worst.top - residue), sigma))
                errors.append(_gauss_above(-(worst.top + residue), sigma))
        return float(np.mean(errors))

    # TIMING
    def timing_budget(self):
        code = self.trained_delay()
        main = self.clock["main_ps"]
        steps = np.diff(main)
        dither = max(abs(steps[max(code - 1, 0)]), abs(steps[min(code, steps.size - 1)]))

        # lock point
        # Measured votes place it with the copy's error and the slicer's offset already in it.
        if self.edge_votes is None:
            lock = {"copy mismatch": abs(self.clock["copy_ps"][code] - main[code]) / 2}
        else:
            lock = {"lock point off UI/2": abs(self.lock_offset_ps(code))}

        return bathtub.Budget(
            ui=self.ui,
            random_rms=self.vote_jitter_ps(),
            left_ddj=self.ddj_ps()[0],
            right_ddj=self.ddj_ps()[1],
            items={
                "wire skew": WIRE_SKEW_PS,
                "tracking dither": float(dither),
                **lock,
                "far rise and fall": self.timing["tx_rise_fall_ps"],
                "duty-cycle error": self.clock["dcd_ps"],
                "clk_div phase error": self.clock["phase_error_ps"],
                "slicer aperture": self.timing["aperture_ps"],
            },
        )

    def margin_ui(self):
        """Timing margin (UI) left and right of the sampling point at the estimated 1e-12."""
        left, right = self.timing_budget().margins()
        return left / self.ui, right / self.ui

    def ddj_ps(self, step=1.0):
        """Data-dependent jitter each side: how far the worst-case eye's edges sit inside the UI."""
        # the scan runs past both boundaries of one bit, so its phases keep their whole UIs
        phases = np.arange(-self.ui / 2, 1.5 * self.ui + step / 2, step)
        heights = np.array([self._peak_distortion(t, offset=0.0).eye for t in phases])
        return eye.edges_inside(phases, heights, self.ui)

    def summary(self):
        budget = self.timing_budget()
        left, right = budget.margins()
        worst = self.pda()
        own = self.pulse["own"].cursors(0.0, self.ui)[1]
        static_step = self.hybrid["diff_high"] - self.hybrid["diff_low"]
        figures = {
            "margin_ui_left": left / self.ui,
            "margin_ui_right": right / self.ui,
            "margin_ui": min(left, right) / self.ui,
            "ddj_left_ps": budget.left_ddj,
            "ddj_right_ps": budget.right_ddj,
            "pda_eye_mv": 1e3 * worst.eye,
            "pda_eye_1e12_mv": 1e3 * (worst.eye - 2 * bathtub.Q * self.slicers["noise_rms"]),
            "pda_main_mv": 1e3 * worst.main,
            "pda_isi_mv": 1e3 * worst.isi,
            "pda_echo_mv": 1e3 * worst.echo,
            "pda_next_mv": 1e3 * worst.next,
            "pda_fext_mv": 1e3 * worst.fext,
            "pda_offset_mv": 1e3 * worst.offset,
            "pda_slice_mode_mv": 1e3 * worst.slice_mode,
            "own_dc_error_mv": 1e3 * (float(np.sum(own)) - static_step),
            "delay_code": self.trained_delay(),
            "d_clk_ps": self.d_clk_ps(self.trained_delay()),
        }
        return {name: float(value) for name, value in figures.items()}


def compare_with_lane(corner, lane_eye, own, far, next1, next2, fext1, fext2, **placement):
    """The model's eye on the lane's own bits, and its error against the lane's eye (both in V).

    placement takes eye_height's phase_ps, first_slicer and own_offset_ps.
    """
    model_eye = corner.eye_height(own, far, next1, next2, fext1, fext2, **placement).height
    return model_eye, model_error_pct(model_eye, lane_eye)


def model_error_pct(model_eye, lane_eye):
    """Model eye height against the transistor lane's, in percent of the lane's."""
    if not (math.isfinite(model_eye) and math.isfinite(lane_eye)) or lane_eye <= 0:
        raise ValueError(f"need finite eyes and an open lane eye, got {model_eye!r} and {lane_eye!r}")
    return 100.0 * abs(model_eye - lane_eye) / lane_eye


# EDGE VOTES
class EdgeVotes:
    """The edge slicer's level at every code from the sweep's votes.

    The slicer reads the clock pad main + copy + offset after the falling crossing that
    launched ck0, so the level is low below one UI, high from one to two UI, and so on.
    It may decide a rising pad and a falling one at different offsets. Where the sweep saw
    changes of both directions, each direction's offset is the mean of its changes;
    otherwise one offset serves both. The offsets must reproduce every vote outside the
    guard of a pad crossing. Where the sweep saw a change, the level changes midway between
    its two codes, which keeps every measured vote, and beyond the sweep it changes at the
    fitted crossings.
    """

    def __init__(self, votes, reach, ui):
        self.votes = np.asarray(votes, dtype=int)
        reach = np.asarray(reach, dtype=float)
        if np.any(np.diff(reach) <= 0):
            raise ParameterError("clock: main plus copy delay must rise with the code to place the votes")
        self.ui = ui
        (self.offset, self.falling_offset), self.worst = fit_vote_offsets(self.votes, reach, ui)
        if self.worst > VOTE_GUARD_PS:
            raise VoteFitError(f"clock.votes: no sampling offset reproduces the votes; the best, "
                               f"{self.offset:.1f} ps rising and {self.falling_offset:.1f} ps falling, "
                               f"leaves a vote {self.worst:.1f} ps from a pad crossing against the "
                               f"{VOTE_GUARD_PS:g} ps guard")
        self.start, self.changes = self._changes(reach)

    def _level(self, reach):
        return int(vote_levels([reach], self.ui, self.offset, self.falling_offset)[0])

    def _changes(self, reach):
        """Level below every change, and each change as (position, level above it)."""
        ui, votes = self.ui, self.votes
        fitted = pad_crossings(reach[0] - 4 * ui, reach[-1] + 4 * ui, ui, self.offset, self.falling_offset)
        below = sorted(fitted[fitted < reach[0]], reverse=True)
        above = sorted(fitted[fitted > reach[-1]])

        # an end code inside the guard may disagree with the fit, and its vote stands
        nearest = fitted[np.argmin(np.abs(fitted - reach[0]))]
        if self._level(reach[0]) != votes[0]:
            if nearest < reach[0]:
                below.pop(0)
            else:
                below.insert(0, reach[0] - (reach[1] - reach[0]) / 2)
        nearest = fitted[np.argmin(np.abs(fitted - reach[-1]))]
        if self._level(reach[-1]) != votes[-1]:
            if nearest > reach[-1]:
                above.pop(0)
            else:
                above.insert(0, reach[-1] + (reach[-1] - reach[-2]) / 2)

        changes = [(position, int(votes[0]) ^ (index % 2)) for index, position in enumerate(below)][::-1]
        changes += [((reach[code] + reach[code + 1]) / 2, int(votes[code + 1]))
                    for code in np.flatnonzero(np.diff(votes))]
        changes += [(position, int(votes[-1]) ^ ((index + 1) % 2)) for index, position in enumerate(above)]
        start = int(votes[0]) ^ (len(below) % 2)
        return start, changes

    def high_probability(self, reach, sigma):
        """Chance of a high level at main + copy = reach (ps) with sampling jitter sigma (ps)."""
        probability, level = float(self.start), self.start
        for position, after in self.changes:
            probability += (after - level) * _gauss_above(reach - position, sigma)
            level = after
        return min(max(probability, 0.0), 1.0)


def vote_levels(reach, ui, rising, falling):
    """Pad level (0 low, 1 high) at main + copy = reach after the launching falling crossing,
    with the slicer deciding a rising pad rising ps and a falling one falling ps late."""
    reach = np.asarray(reach, dtype=float)
    last_rise = (2 * np.floor((reach + rising - ui) / (2 * ui)) + 1) * ui - rising
    last_fall = 2 * np.floor((reach + falling) / (2 * ui)) * ui - falling
    return (last_rise > last_fall).astype(int)


def pad_crossings(low, high, ui, rising, falling):
    """Sorted positions of the pad crossings seen by the slicer between low and high (ps)."""
    first, last = math.floor(low / ui) - 1, math.ceil(high / ui) + 1
    whole = np.arange(first, last + 1)
    positions = whole * ui - np.where(whole % 2 == 1, rising, falling)
    return np.sort(positions[(positions >= low) & (positions <= high)])


def _worst(votes, reach, ui, rising, falling, windows=()):
    """How far from a crossing the worst disagreeing vote lies, 0 when all agree.

    A vote inside one of windows, the span of a crossing where the sweep saw the level
    change more than once, stands as measured.
    """
    reach = np.asarray(reach)
    wrong = vote_levels(reach, ui, rising, falling) != np.asarray(votes)
    for low, high in windows:
        wrong &= ~((reach >= low) & (reach <= high))
    if not wrong.any():
        return 0.0
    crossings = pad_crossings(reach[0] - ui, reach[-1] + ui, ui, rising, falling)
    return float(max(np.min(np.abs(crossings - value)) for value in reach[wrong]))


def crossing_groups(votes, reach, ui):
    """The measured level changes gathered by the pad crossing nearest to each, or None.

    Each group is (whole UIs of the crossing, mean position of its changes, first and last
    position). A rising pad crossing lies at an odd number of UIs and a falling one at an
    even number, so a group must change the level once net in the pad's direction. Near a
    falling crossing, which lies on the far data's crossing where delay_loop never locks, the
    level may change more than once, since the edge slicer can read a falling pad low well
    before its crossing and high again after. Near a rising crossing, where the search ends, it
    must change once. None means some group breaks these rules.
    """
    votes, reach = np.asarray(votes), np.asarray(reach, dtype=float)
    changes = np.flatnonzero(np.diff(votes))
    middles = (reach[changes] + reach[changes + 1]) / 2
    ups = votes[changes + 1] == 1
    nearest = np.round(middles / ui).astype(int)
    groups = []
    for whole in np.unique(nearest):
        member = nearest == whole
        net = int(np.sum(np.where(ups[member], 1, -1)))
        if net != (1 if whole % 2 else -1) or (whole % 2 and np.count_nonzero(member) > 1):
            return None
        groups.append((int(whole), float(np.mean(middles[member])), float(middles[member][0]),
                       float(middles[member][-1])))
    return groups


def fit_vote_offsets(votes, reach, ui, step=OFFSET_STEP_PS):
    """Rising and falling sampling offsets (ps) that reproduce the votes, and how far from a
    pad crossing the worst disagreeing vote lies (0 when they reproduce all).

    With measured changes near crossings of both directions, each offset is the mean of its
    crossings' offsets, where a falling crossing whose level changed more than once is placed
    at the mean of its changes and the votes between them stand as measured. Otherwise one
    offset is fitted for both.
    """
    votes, reach = np.asarray(votes), np.asarray(reach, dtype=float)
    groups = crossing_groups(votes, reach, ui)
    if groups:
        offsets = {1: [], 0: []}
        for whole, position, _, _ in groups:
            offsets[whole % 2].append(whole * ui - position)
        if offsets[1] and offsets[0] and all(abs(value) < ui / 2 for value in offsets[1] + offsets[0]):
            pair = float(np.mean(offsets[1])), float(np.mean(offsets[0]))
            windows = [(first, last) for _, _, first, last in groups if last > first]
            return pair, _worst(votes, reach, ui, *pair, windows)
    offset, worst = fit_vote_offset(votes, reach, ui, step)
    return (offset, offset), worst


def fit_vote_offset(votes, reach, ui, step=OFFSET_STEP_PS):
    """Sampling offset (ps) that best reproduces the votes, and how far from a pad crossing
    its worst disagreeing vote lies (0 when it reproduces all).

    Of the offsets within half a UI that leave the same worst, the one whose agreeing
    votes lie farthest from a crossing is taken.
    """
    offsets = np.arange(-ui / 2, ui / 2, step)
    phase = np.asarray(reach, dtype=float)[None, :] + offsets[:, None]
    level = np.floor(phase / ui).astype(int) % 2
    distance = np.abs(phase - ui * np.round(phase / ui))
    wrong = level != np.asarray(votes)[None, :]
    worst = np.where(wrong, distance, 0.0).max(axis=1)
    margin = np.where(wrong, np.inf, distance).min(axis=1)
    best = np.lexsort((-margin, worst))[0]
    return float(offsets[best]), float(worst[best])


def search_code(late):
    """Where delay_loop's search ends on votes without noise, late[code] true for a late code."""
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if not late[code | bit]:
            code |= bit

    # delay_loop's check of the code above
    if code < DELAY_CODES - 1 and not late[code + 1]:
        code += 1
    return code


# HELPERS
def _gauss_above(mean, sigma):
    """P(mean + noise > 0) for Gaussian noise of sigma; a step when sigma is zero."""
    if sigma > 0:
        return float(ndtr(mean / sigma))
    return 1.0 if mean > 0 else 0.0 if mean < 0 else 0.5


def _index(value, count, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ValueError(f"{what} must be 0..{count - 1}, got {value!r}")
    return int(value)


def _check_pair(pair):
    if pair not in PAIRS:
        raise ValueError(f"pair must be one of {PAIRS}, got {pair!r}")


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye and timing figures of one corner's parameter file.")
    parser.add_argument("params", type=Path)
    args = parser.parse_args(argv)
    corner = Corner.load(args.params)
    print(f"model: {corner.name} from {corner.source}")
    if corner.edge_votes is None:
        print(f"assumed: clock.votes: {IDEAL_VOTE}")
    for name, value in corner.summary().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
