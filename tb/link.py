import copy
import math
import re
from collections import deque
from dataclasses import dataclass, field

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from duplex.model import search_code

QCLK_NS = 3.2
WCLK_NS = 12.8
FLIGHT_PS = 156.0
ZQ_LEGS = {0: "p", 1: "n", 2: "t"}
BINARY = re.compile("[01]+")
OUTPUTS = ("prdata", "pready", "pslverr", "rx_data", "link_up", "status", "ser_d", "drv_quiet",
           "zqp", "zqn", "zqt", "zq_en", "zq_sel", "dly_code", "trim_n", "trim_p")


# TRAINING SLOTS
# Word-clock cycles counted from the release of reset, each slot followed by
# 16 guard cycles.
SLOTS = (("settle", 16), ("zq", 144), ("trims_a", 288), ("trims_b", 288),
         ("delay", 160), ("align", 128), ("confirm", 16))
GUARD = 16


def slot_bounds(name):
    start = 0
    for slot, length in SLOTS:
        if slot == name:
            return start, start + length
        start += length + GUARD
    raise KeyError(name)


TRAINING_CYCLES = slot_bounds("confirm")[1] + GUARD


def unpack(value, wires):
    bits = (np.uint64(value) >> np.arange(wires * 4, dtype=np.uint64)) & np.uint64(1)
    return bits.astype(np.uint8).reshape(wires, 4)


def pack(bits):
    flat = bits.reshape(-1).astype(np.uint64)
    return int((flat << np.arange(flat.size, dtype=np.uint64)).sum())


def rotate(previous, current, shift):
    """Quarter words seen by a receiver whose word boundary lags the sender's by shift bits (0..3)."""
    joined = np.concatenate([previous, current], axis=1)
    return joined[:, 4 - shift:8 - shift]


def read(handle):
    """The port's value, or None when any bit is X or Z."""
    text = str(handle.value)
    return int(text, 2) if BINARY.fullmatch(text) else None


def codes_of(value, wires):
    """Per-wire 6-bit codes of a trim vector, shape (wires, 4)."""
    fields = (value >> (6 * np.arange(wires * 4, dtype=object))) & 0x3F
    return np.array(fields, dtype=np.int64).reshape(wires, 4)


def delay_excess(corner, code, drift):
    """How far D_clk at code, less whole UIs, lies from UI/2 beyond one step of quantisation and
    one of dither. A whole UI later samples the next bit alike."""
    d_clk = corner.d_clk_ps(code, drift)
    steps = [abs(corner.d_clk_ps(other, drift) - d_clk) for other in (code - 1, code + 1) if 0 <= other < 64]
    bound = 2.0 * max(steps)
    return abs(d_clk % corner.ui - corner.ui / 2) - bound, d_clk, bound


# CLOCK PATH OF ONE END
DELAY_TABLES = ("main_ps", "copy_ps", "drift_main_ps", "drift_copy_ps")


def slower(corner, extra_ps):
    """The corner with main and copy delays extra_ps longer at every code and drift, as on a die
    at a slower corner or at the end of a longer clock wire."""
    if not extra_ps:
        return corner
    view = copy.copy(corner)
    view.clock = {name: table + extra_ps if name in DELAY_TABLES and table is not None else table
                  for name, table in corner.clock.items()}
    view.search_code = None  # found on the corner's own votes
    return view


@dataclass
class Conditions:
    r_ext: float = 400.0
    iref: float = 50e-6
    far_present: bool = True
    rotation: int = 0  # bits by which this end's received word boundary lags the far end's
    clock_extra_ps: float = 0.0  # added to this end's main and copy delays at every code
    phase_ns: float = 0.0  # start of this end's transmit clocks


@dataclass
class Trace:
    release_ns: float | None = None
    cycles: list = field(default_factory=list)  # (cycle, status, link_up, drv_quiet, zqp, zqn, zqt, dly_code, trim_n0, trim_p0)
    link_up_cycle: int | None = None
    link_up_ns: float | None = None
    flag_cycle: int | None = None
    flag_status: int | None = None
    quiet_lost: list = field(default_factory=list)
    received: list = field(default_factory=list)  # (far word count, rx_data)
    worst_delay_excess_ps: float = -math.inf


class End:
    def __init__(self, dut, name, wires):
        self.dut = dut
        self.name = name
        self.wires = wires
        self.conditions = Conditions()
        self.clock = None  # the corner with this end's clock path
        self.trace = Trace()
        self.history = deque(maxlen=16)
        self.sent = []
        self.unknown = set()
        self.words = 0
        self.cycle = None
        self.data_rng = None
        self.reset_cycles = None
        self.reset_seen = False
        self.code_key = None
        self.codes = None
        self.idle = False

    def __getattr__(self, port):
        return getattr(self.dut, f"{self.name}_{port}")


class Link:
    """The channel, comparator, slicers and clock path of both dies, from the model."""

    def __init__(self, dut, corner, wires, seed, conditions_a=None, conditions_b=None):
        self.dut = dut
        self.corner = corner
        self.wires = wires
        self.rng = np.random.default_rng(seed)
        self.drift = 0.0
        self.ends = {"a": End(dut, "a", wires), "b": End(dut, "b", wires)}
        self.ends["a"].conditions = conditions_a or Conditions()
        self.ends["b"].conditions = conditions_b or Conditions(phase_ns=1.1)
        for index, end in enumerate(self.ends.values()):
            end.data_rng = np.random.default_rng(seed * 7 + index + 1)
            end.clock = slower(corner, end.conditions.clock_extra_ps)
        self.pipeline = int(corner.pipeline_qclk)
        if self.pipeline < 1:
            raise ValueError(f"pipeline of {self.pipeline} quarter clocks leaves no time to deliver a bit")
        self._slicer_cache = {}
        self._error_cache = {}
        self._late_cache = {}
        self.tasks = []

    def far(self, end):
        return self.ends["b" if end.name == "a" else "a"]

    # START
    async def start(self, soon):
        for end in self.ends.values():
            end.rst_n.value = 0
            end.far_clock.value = int(end.conditions.far_present)
            end.rx_delay_ps.value = round(FLIGHT_PS + end.clock.d_clk_ps(0, 0.0))
        for end in sorted(self.ends.values(), key=lambda end: end.conditions.phase_ns):
            self.tasks.append(soon(self._clocks(end)))
        for end in self.ends.values():
            self.tasks.append(soon(self._transmit(end)))
            self.tasks.append(soon(self._receive(end)))
            self.tasks.append(soon(self._word(end)))
            self.tasks.append(soon(self._received_words(end)))
            self.tasks.append(soon(self._watch_link_up(end)))

    async def _clocks(self, end):
        if end.conditions.phase_ns:
            await Timer(round(end.conditions.phase_ns * 1000), unit="ps")
        Clock(end.tx_qclk, QCLK_NS, unit="ns").start()
        Clock(end.tx_wclk, WCLK_NS, unit="ns").start()

    # TRANSMIT SIDE
    async def _transmit(self, end):
        while True:
            await FallingEdge(end.tx_qclk)
            serial, quiet = read(end.ser_d), read(end.drv_quiet)
            if serial is None or quiet is None:
                end.history.append((np.zeros((self.wires, 4), np.uint8), True))
            else:
                end.history.append((unpack(serial, self.wires), bool(quiet)))

    # RECEIVE SIDE
    def _slicer_table(self, wire_codes_n, wire_codes_p):
        key = (wire_codes_n.tobytes(), wire_codes_p.tobytes())
        table = self._slicer_cache.get(key)
        if table is None:
            table = np.empty((self.wires, 4, 2))
            for wire in range(self.wires):
                for slicer in range(4):
                    table[wire, slicer, 0] = self.corner.slicer_probability(
                        wire, slicer, "p", int(wire_codes_p[wire, slicer]), self.rng)
                    table[wire, slicer, 1] = self.corner.slicer_probability(
                        wire, slicer, "n", int(wire_codes_n[wire, slicer]), self.rng)
            self._slicer_cache[key] = table
        return table

    def _error_table(self, end, delay_code, wire_codes_n, wire_codes_p):
        drift = round(self.drift, 3)
        key = (end.conditions.clock_extra_ps, delay_code, wire_codes_n.tobytes(), wire_codes_p.tobytes(), drift)
        table = self._error_cache.get(key)
        if table is None:
            table = np.array([
                end.clock.bit_error_probability(
                    wire, delay_code, [int(code) for code in wire_codes_n[wire]],
                    [int(code) for code in wire_codes_p[wire]], drift)
                for wire in range(self.wires)])
            self._error_cache[key] = table[:, None]
        return self._error_cache[key]

    def _late_probability(self, end, delay_code):
        key = (end.conditions.clock_extra_ps, delay_code, round(self.drift, 3))
        probability = self._late_cache.get(key)
        if probability is None:
            probability = self._late_cache[key] = end.clock.edge_late_probability(delay_code, key[2])
        return probability

    def edge_vote(self, end, delay_code):
        """edge_q for one ck0 cycle: the clock pad's level as the model draws it at the code."""
        return int(self.rng.random() < self._late_probability(end, delay_code))

    def trained_delay(self, end):
        """The code where the search should end at this end: the model's own on the corner's clock
        path, or delay_loop's SAR on the end's votes without jitter on a slower one."""
        if not end.conditions.clock_extra_ps:
            return self.corner.trained_delay(self.drift)
        return search_code([self._late_probability(end, code) > 0.5 for code in range(64)])

    def _codes(self, end):
        """Trims and delay code in force; an unknown code reads as 0."""
        key = (str(end.trim_n.value), str(end.trim_p.value), str(end.dly_code.value))
        if key != end.code_key:
            values = [int(text, 2) if BINARY.fullmatch(text) else 0 for text in key]
            end.code_key = key
            end.codes = (codes_of(values[0], self.wires), codes_of(values[1], self.wires), values[2])
        return end.codes

    def _far_bits(self, end):
        """The far quarter word due at this end's next rx_qclk edge, and which of its bits were quiet."""
        far = self.far(end)
        whole, shift = divmod(end.conditions.rotation, 4)
        back = self.pipeline + whole
        if len(far.history) < back + 2:
            quiet = np.ones((self.wires, 4), bool)
            return np.zeros((self.wires, 4), np.uint8), quiet
        previous_bits, previous_quiet = far.history[-back - 2]
        current_bits, current_quiet = far.history[-back - 1]
        bits = rotate(previous_bits, current_bits, shift)
        quiet = rotate(np.full((self.wires, 4), previous_quiet), np.full((self.wires, 4), current_quiet), shift)
        return bits, quiet

    async def _receive(self, end):
        while True:
            await FallingEdge(end.rx_qclk)
            far_bits, far_quiet = self._far_bits(end)
            if end.history:
                own_bits, own_quiet = end.history[-1]
            else:
                own_bits, own_quiet = np.zeros((self.wires, 4), np.uint8), True

            codes_n, codes_p, delay_code = self._codes(end)
            draws = self.rng.random((self.wires, 4))

            # far data through the eye at this end's codes
            errors = draws < self._error_table(end, delay_code, codes_n, codes_p)
            decisions = far_bits ^ errors.astype(np.uint8)

            # far end quiet: echo residue and offset against the trims
            if far_quiet.any():
                if own_quiet:
                    probability = np.full((self.wires, 4), 0.5)
                else:
                    table = self._slicer_table(codes_n, codes_p)
                    probability = np.take_along_axis(table, own_bits[..., None].astype(np.intp), axis=2)[..., 0]
                quiet_decisions = (draws < probability).astype(np.uint8)
                decisions = np.where(far_quiet, quiet_decisions, decisions)
            end.des_q.value = pack(decisions)

            end.edge_q.value = self.edge_vote(end, delay_code)

    # WORD CLOCK: ZQ COMPARATOR, DELAY LINE, CORE DATA, MONITOR
    async def _word(self, end):
        decision = 0
        delay_code = None
        drift = None
        while True:
            await FallingEdge(end.tx_wclk)
            end.words += 1
            conditions = end.conditions

            # reset, asserted and released on falling edges
            if end.reset_cycles is not None:
                if end.reset_cycles > 0:
                    if read(end.rst_n) == 0:
                        end.reset_seen = True
                    end.rst_n.value = 0
                    end.cycle = None
                    end.reset_cycles -= 1
                else:
                    end.rst_n.value = 1
                    end.reset_cycles = None
                    end.trace = Trace(release_ns=get_sim_time(unit="ns"))
                    end.cycle = 0
            elif end.cycle is not None:
                end.cycle += 1
                self._monitor(end)
            if end.reset_seen:
                self._check_known(end)

            # comparator, one cycle behind the code it saw
            end.zq_strong.value = decision
            enable, select = read(end.zq_en), read(end.zq_sel)
            decision = 0
            if enable and select in ZQ_LEGS:
                leg = ZQ_LEGS[select]
                code = read(getattr(end, f"zq{leg}"))
                if code is not None:
                    decision = int(self.corner.zq_strong(leg, code, conditions.r_ext, conditions.iref))

            # receive clock after flight and D_clk at this end's code
            code = read(end.dly_code)
            if code is not None and (code != delay_code or self.drift != drift):
                delay_code, drift = code, self.drift
                end.rx_delay_ps.value = round(FLIGHT_PS + end.clock.d_clk_ps(delay_code, drift))

            # core data, one random word a wire a cycle, or zero while idle
            if end.idle:
                words = np.zeros(self.wires, np.int64)
            else:
                words = end.data_rng.integers(0, 1 << 16, self.wires)
            end.tx_data.value = sum(int(word) << (16 * wire) for wire, word in enumerate(words))
            end.sent.append(words)

    def _check_known(self, end):
        for port in OUTPUTS:
            if read(getattr(end, port)) is None:
                end.unknown.add(port)

    def _monitor(self, end):
        trace = end.trace
        values = {}
        for port in ("status", "link_up", "drv_quiet", "zqp", "zqn", "zqt", "dly_code", "trim_n", "trim_p"):
            values[port] = read(getattr(end, port))
        if values["status"] is None or values["link_up"] is None or values["drv_quiet"] is None:
            return
        status = values["status"]
        if values["link_up"] and trace.link_up_cycle is None:
            trace.link_up_cycle = end.cycle
        if status >= 2 and trace.flag_cycle is None:
            trace.flag_cycle, trace.flag_status = end.cycle, status
        if trace.flag_cycle is not None and not values["drv_quiet"]:
            trace.quiet_lost.append(end.cycle)
        trim_n0 = values["trim_n"] & 0xFFFFFF if values["trim_n"] is not None else None
        trim_p0 = values["trim_p"] & 0xFFFFFF if values["trim_p"] is not None else None
        trace.cycles.append((end.cycle, status, values["link_up"], values["drv_quiet"], values["zqp"],
                             values["zqn"], values["zqt"], values["dly_code"], trim_n0, trim_p0))

        # D_clk against UI/2 once trained
        if values["link_up"] and values["dly_code"] is not None:
            excess = delay_excess(end.clock, values["dly_code"], self.drift)[0]
            trace.worst_delay_excess_ps = max(trace.worst_delay_excess_ps, excess)

    async def _watch_link_up(self, end):
        while True:
            await RisingEdge(end.link_up)
            trace = end.trace
            if trace.release_ns is not None and trace.link_up_ns is None:
                trace.link_up_ns = get_sim_time(unit="ns")

    async def _received_words(self, end):
        far = self.far(end)
        while True:
            await FallingEdge(end.rx_wclk)
            word = read(end.rx_data)
            if end.trace.link_up_cycle is not None and word is not None:
                words = [(word >> (16 * wire)) & 0xFFFF for wire in range(self.wires)]
                end.trace.received.append((far.words, words))

    # RESET
    def reset(self, end, hold_cycles=8):
        end.reset_cycles = hold_cycles

    async def wait_cycles(self, end, count):
        for _ in range(count):
            await FallingEdge(end.tx_wclk)
