import json
import math
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from tb.link import GUARD, TRAINING_CYCLES, Conditions, Link, codes_of, read, slot_bounds
from tb.corners import SYNTHETIC, corner_file, load_corner

RESET_SYNC_CYCLES = 4  # release synchroniser and status register behind the slot counter
TRAFFIC_WORDS = 96
SLOWER_TT_PS = 500.0  # D_clk at code 0 731 ps at tt, with the centre a UI on at code 56


# RESULTS
class Record:
    def __init__(self):
        self.notes = []
        self.figures = {}
        self.misses = []

    def note(self, text):
        cocotb.log.info(text)
        self.notes.append(text)

    def check(self, condition, text):
        if not condition:
            cocotb.log.error(text)
            self.misses.append(text)

    def finish(self):
        path = os.environ.get("TB_RESULT")
        if path:
            with open(path, "w") as handle:
                json.dump({"notes": self.notes, "figures": self.figures, "misses": self.misses}, handle, indent=1)
        assert not self.misses, "; ".join(self.misses)


def wires_of(dut):
    return len(dut.a_ser_d) // 4


def end_codes(end):
    trim_n, trim_p = read(end.trim_n) or 0, read(end.trim_p) or 0
    return {
        "zqp_code": read(end.zqp),
        "zqn_code": read(end.zqn),
        "zqt_code": read(end.zqt),
        "delay_code": read(end.dly_code),
        "trim_n": [(trim_n >> (6 * slicer)) & 0x3F for slicer in range(4)],
        "trim_p": [(trim_p >> (6 * slicer)) & 0x3F for slicer in range(4)],
    }


# BRING-UP
async def bring_up(dut, corner, seed, record, conditions_a=None, conditions_b=None, skew=(0, 0), present=("a", "b")):
    link = Link(dut, corner, wires_of(dut), seed, conditions_a, conditions_b)
    await link.start(cocotb.start_soon)
    for name, end in link.ends.items():
        link.reset(end, 8 + skew[name == "b"] if name in present else 10**9)
    await link.wait_cycles(link.ends["a"], 4)
    record.note(f"corner {corner.name} from {corner.path}, {link.wires} wires, seed {seed}")
    return link


async def until_trained(link, present=("a", "b"), extra=64):
    ends = [link.ends[name] for name in present]
    last = TRAINING_CYCLES + RESET_SYNC_CYCLES + extra
    while any(end.cycle is None or end.cycle < last for end in ends):
        if all(end.trace.link_up_cycle is not None and end.cycle >= end.trace.link_up_cycle + extra for end in ends):
            break
        await FallingEdge(ends[0].tx_wclk)


def check_trained(link, record, present=("a", "b")):
    deadline = TRAINING_CYCLES + RESET_SYNC_CYCLES
    for name in present:
        end = link.ends[name]
        trace = end.trace
        if trace.flag_cycle is not None:
            record.note(f"end {name} flagged status {trace.flag_status} at cycle {trace.flag_cycle} with codes {end_codes(end)}")
        record.check(trace.flag_cycle is None, f"end {name} flagged status {trace.flag_status} at cycle {trace.flag_cycle}")
        record.check(trace.link_up_cycle is not None and trace.link_up_cycle <= deadline,
                     f"end {name} link_up at cycle {trace.link_up_cycle}, due by {deadline}")
        if trace.link_up_cycle is not None:
            record.check(read(end.status) == 1, f"end {name} shows status {read(end.status)} with link_up high")
        if trace.link_up_ns is not None:
            train_us = (trace.link_up_ns - trace.release_ns) / 1000.0
            record.figures[f"train_us_{name}"] = round(train_us, 3)
            record.figures[f"codes_{name}"] = end_codes(end)
            record.note(f"end {name} up at cycle {trace.link_up_cycle} ({train_us:.2f} us), codes {end_codes(end)}")


def check_codes(link, record, name):
    """The codes an end trained against the model's own answers at its conditions."""
    corner, end = link.corner, link.ends[name]
    conditions = end.conditions

    # ZQ within one code of the comparator's flip
    for leg in ("p", "n", "t"):
        code = read(getattr(end, f"zq{leg}"))
        sides = {corner.zq_strong(leg, other, conditions.r_ext, conditions.iref)
                 for other in (code - 1, code, code + 1) if 0 <= other < 32}
        record.check(len(sides) == 2, f"end {name}: zq{leg} {code} is not within one code of the comparator's flip")

    # trims within two codes of the model's 50 % point
    codes_n, codes_p = codes_of(read(end.trim_n), link.wires), codes_of(read(end.trim_p), link.wires)
    worst = 0
    for wire in range(link.wires):
        for slicer in range(4):
            for pair, codes in (("n", codes_n), ("p", codes_p)):
                probability = [corner.slicer_probability(wire, slicer, pair, code, None) for code in range(64)]
                ideal = min(range(64), key=lambda code: abs(probability[code] - 0.5))
                distance = abs(int(codes[wire, slicer]) - ideal)
                worst = max(worst, distance)
                record.check(distance <= 2, f"end {name}: trim_{pair} of wire {wire} slicer {slicer} is "
                                            f"{int(codes[wire, slicer])}, the model's 50 % point {ideal}")
    record.figures[f"trim_distance_{name}"] = worst

    # delay within one code of where the search ends on the model's votes without jitter
    code = read(end.dly_code)
    ideal = link.trained_delay(end)
    record.check(abs(code - ideal) <= 1, f"end {name}: dly_code {code}, the model's search code {ideal}")
    record.figures[f"delay_distance_{name}"] = abs(code - ideal)


def check_known(link, record, present=("a", "b")):
    for name in present:
        unknown = sorted(link.ends[name].unknown)
        record.check(not unknown, f"end {name} drove unknown values on {', '.join(unknown)} after reset")


def traffic_errors(end, far, after_count):
    """Word errors in what end received from far, after the far end's word count passed after_count."""
    received = [(count, words) for count, words in end.trace.received if count > after_count]
    if len(received) < 16:
        return None, 0
    for latency in range(1, 48):
        if all(list(far.sent[count - latency]) == words for count, words in received[:8]):
            break
    else:
        return None, len(received)
    errors = sum(list(far.sent[count - latency]) != words for count, words in received)
    return errors, len(received)


async def check_traffic(link, record, words=TRAFFIC_WORDS, label="traffic"):
    if any(end.trace.link_up_cycle is None for end in link.ends.values()):
        record.note(f"{label}: not run, the link is down")
        return
    start = {name: link.ends[name].words for name in link.ends}
    await link.wait_cycles(link.ends["a"], words + 32)
    for name, end in link.ends.items():
        far = link.far(end)
        errors, count = traffic_errors(end, far, start[far.name] + 16)
        record.check(errors == 0, f"{label}: end {name} received {errors} bad words of {count} (None: no word latency fits)")
        record.figures[f"{label}_bits_{name}"] = count * 16 * link.wires
        record.note(f"{label}: end {name} received {count} words, {errors} bad")


def check_flagged(link, record, name, slot, partner=True):
    end = link.ends[name]
    trace = end.trace
    _, slot_end = slot_bounds(slot)
    deadline = slot_end + GUARD + RESET_SYNC_CYCLES
    record.check(trace.flag_cycle is not None and trace.flag_cycle <= deadline,
                 f"end {name} flagged at cycle {trace.flag_cycle} (status {trace.flag_status}), due in slot {slot} by {deadline}")
    record.check(not trace.quiet_lost, f"end {name} drove the wire after its flag, cycles {trace.quiet_lost[:4]}")
    record.check(trace.link_up_cycle is None, f"end {name} raised link_up at cycle {trace.link_up_cycle} after a failure")
    if partner:
        other = link.far(end).trace
        record.check(other.link_up_cycle is None, f"end {link.far(end).name} came up at cycle {other.link_up_cycle} with its far end failed")
    record.figures[f"flag_{name}"] = {"cycle": trace.flag_cycle, "status": trace.flag_status}
    record.note(f"end {name} flagged status {trace.flag_status} at cycle {trace.flag_cycle}, slot {slot} ends at {slot_end}")


# CORNERS
async def corner_case(dut, name, seed, extra_ps=(0.0, 0.0)):
    record = Record()
    corner = load_corner(corner_file(name))
    link = await bring_up(dut, corner, seed, record, Conditions(clock_extra_ps=extra_ps[0]),
                          Conditions(clock_extra_ps=extra_ps[1], phase_ns=1.1))
    await until_trained(link)
    check_trained(link, record)
    for name in link.ends:
        if link.ends[name].trace.link_up_cycle is not None:
            check_codes(link, record, name)
    await check_traffic(link, record)
    check_known(link, record)
    record.finish()


# An end with a slower clock path reads late at code 0 and trains on the far-eye centre a UI
# on. ff_cold's line spans less than UI/2, so no extra delay leaves a centre in its range.
@cocotb.test()
async def corner_tt(dut):
    await corner_case(dut, "tt", 11, (0.0, SLOWER_TT_PS))


@cocotb.test()
async def corner_ss_hot(dut):
    await corner_case(dut, "ss_hot", 12, (134.0, 0.0))  # D_clk at code 0 473 ps, as with the link's clock load


@cocotb.test()
async def corner_ff_cold(dut):
    await corner_case(dut, "ff_cold", 13)


# CALIBRATION THAT CAN'T SUCCEED
async def failure_case(dut, seed, faulty, slot, conditions, present=("a", "b")):
    record = Record()
    corner = load_corner(corner_file("tt"))
    conditions_of = {"a": Conditions(), "b": Conditions(phase_ns=0.7)}
    conditions_of[faulty] = conditions
    link = await bring_up(dut, corner, seed, record, conditions_of["a"], conditions_of["b"], present=present)
    await until_trained(link, present)
    check_flagged(link, record, faulty, slot, partner=len(present) == 2)
    check_known(link, record, present)
    record.finish()


@cocotb.test()
async def resistor_open(dut):
    await failure_case(dut, 21, "a", "zq", Conditions(r_ext=math.inf))


@cocotb.test()
async def resistor_triple(dut):
    await failure_case(dut, 22, "b", "zq", Conditions(r_ext=1200.0, phase_ns=0.7))


@cocotb.test()
async def iref_missing(dut):
    await failure_case(dut, 23, "a", "zq", Conditions(iref=0.0))


@cocotb.test()
async def far_absent_a(dut):
    await failure_case(dut, 24, "a", "trims_a", Conditions(far_present=False), present=("a",))


@cocotb.test()
async def far_absent_b(dut):
    await failure_case(dut, 25, "b", "trims_b", Conditions(far_present=False, phase_ns=0.7), present=("b",))


# WORD ROTATIONS
async def rotation_case(dut, rotation):
    record = Record()
    corner = load_corner(corner_file("tt"))
    link = await bring_up(dut, corner, 100 + rotation, record, Conditions(rotation=(16 - rotation) % 16),
                          Conditions(rotation=rotation, phase_ns=0.3 + 0.15 * rotation,
                                     clock_extra_ps=SLOWER_TT_PS if rotation % 2 else 0.0))
    await until_trained(link)
    check_trained(link, record)
    await check_traffic(link, record)
    check_known(link, record)
    record.finish()


def rotation_test(rotation):
    async def run(dut):
        await rotation_case(dut, rotation)
    run.__name__ = run.__qualname__ = f"rotation_{rotation}"
    return cocotb.test()(run)


for _rotation in range(1, 16):
    globals()[f"rotation_{_rotation}"] = rotation_test(_rotation)


# RESETS APART
async def skew_case(dut, skew, seed):
    record = Record()
    corner = load_corner(corner_file("tt"))
    link = await bring_up(dut, corner, seed, record, Conditions(), Conditions(phase_ns=2.3), skew=skew)
    await until_trained(link)
    check_trained(link, record)
    await check_traffic(link, record)
    check_known(link, record)
    record.finish()


@cocotb.test()
async def reset_skew_a_first(dut):
    await skew_case(dut, (0, 8), 31)


@cocotb.test()
async def reset_skew_b_first(dut):
    await skew_case(dut, (8, 0), 32)


# DELAY DRIFT
def drift_of(corner):
    return max(abs(corner.d_clk_ps(code, 1.0) - corner.d_clk_ps(code, 0.0)) for code in range(64))


async def drift_case(dut, idle, seed, ramp_words=625, hold_words=160):
    record = Record()
    # The synthetic corner stands in until ff_cold's file carries the drifted table.
    corner = load_corner(corner_file("ff_cold"))
    if drift_of(corner) == 0.0:
        record.note(f"{corner.path} has no drifted delay table, so the case runs on the synthetic corner")
        corner = load_corner(SYNTHETIC)
    moved = drift_of(corner)
    record.check(moved > 0.0, f"{corner.path} has no drifted delay table, so nothing drifts")
    record.figures["table_drift_ps"] = round(moved, 1)
    record.figures["drift_table"] = corner.path
    link = await bring_up(dut, corner, seed, record, Conditions(), Conditions(phase_ns=1.9))
    await until_trained(link)
    check_trained(link, record)
    if idle:
        for end in link.ends.values():
            end.idle = True
    start = {name: end.words for name, end in link.ends.items()}
    for step in range(ramp_words):
        link.drift = (step + 1) / ramp_words
        await FallingEdge(link.ends["a"].tx_wclk)
    await link.wait_cycles(link.ends["a"], hold_words)
    if idle:
        for end in link.ends.values():
            end.idle = False
        await check_traffic(link, record, label="after idle")
    else:
        for name, end in link.ends.items():
            far = link.far(end)
            errors, count = traffic_errors(end, far, start[far.name])
            record.check(errors == 0, f"end {name} received {errors} bad words of {count} while the delay drifted")
            record.figures[f"drift_bits_{name}"] = count * 16 * link.wires
    for name, end in link.ends.items():
        excess = end.trace.worst_delay_excess_ps
        codes = sorted({entry[7] for entry in end.trace.cycles if entry[2]})
        record.figures[f"delay_excess_ps_{name}"] = round(excess, 2)
        record.check(excess <= 0.0, f"end {name}: D_clk left UI/2 by {excess:.1f} ps more than one step and the dither")
        record.note(f"end {name}: worst D_clk distance beyond the bound {excess:.1f} ps, codes used {codes}")
    check_known(link, record)
    record.finish()


@cocotb.test()
async def drift_traffic(dut):
    await drift_case(dut, False, 41)


@cocotb.test()
async def drift_idle(dut):
    await drift_case(dut, True, 42)


# REGISTERS
ADDRESS_ID = 0x000
ADDRESS_STATUS = 0x004
ADDRESS_CONTROL = 0x008
ADDRESS_ZQ = 0x00C
ADDRESS_DELAY = 0x010
ADDRESS_TRIM = 0x100  # trim_n then trim_p, 8 bytes a wire
TRACK_ENABLE, ZQ_OVERRIDE, TRIM_OVERRIDE, DELAY_OVERRIDE = 0x01, 0x04, 0x08, 0x10


class Apb:
    """APB requester on the end's word clock: drives on falling edges, samples on rising edges."""

    def __init__(self, end):
        self.end = end

    async def transfer(self, address, write=False, data=0):
        end = self.end
        await FallingEdge(end.tx_wclk)
        end.psel.value, end.penable.value, end.pwrite.value = 1, 0, int(write)
        end.paddr.value, end.pwdata.value = address, data
        await FallingEdge(end.tx_wclk)
        end.penable.value = 1
        for _ in range(16):
            await RisingEdge(end.tx_wclk)
            if read(end.pready):
                break
        else:
            raise AssertionError(f"end {end.name}: pready stayed low at {address:#05x}")
        value, error = read(end.prdata), read(end.pslverr)
        await FallingEdge(end.tx_wclk)
        end.psel.value, end.penable.value, end.pwrite.value = 0, 0, 0
        if value is None or error is None:
            raise AssertionError(f"end {end.name}: unknown prdata or pslverr at {address:#05x}")
        return value, error

    async def read(self, address):
        value, error = await self.transfer(address)
        return value, error

    async def write(self, address, data):
        return (await self.transfer(address, True, data))[1]


def trims_word(codes):
    return sum(code << (8 * slicer) for slicer, code in enumerate(codes))


def port_trims(end, pair, wire):
    return [(int(getattr(end, pair).value) >> (24 * wire + 6 * slicer)) & 0x3F for slicer in range(4)]


async def check_readback(link, record, name):
    end = link.ends[name]
    apb = Apb(end)
    identity, _ = await apb.read(ADDRESS_ID)
    record.check(identity & 0xFF == link.wires, f"end {name}: ID reads {identity:#x}, WIRES is {link.wires}")
    status, _ = await apb.read(ADDRESS_STATUS)
    record.check(status & 0x1F == 0x11, f"end {name}: STATUS reads {status:#x} with the link up")
    zq, _ = await apb.read(ADDRESS_ZQ)
    ports = [int(end.zqp.value), int(end.zqn.value), int(end.zqt.value)]
    record.check([zq & 0x1F, (zq >> 8) & 0x1F, (zq >> 16) & 0x1F] == ports, f"end {name}: ZQ reads {zq:#x}, ports {ports}")
    # Tracking may move the code while the read-back crosses from the receive
    # domain, so any code the port held in the last 16 cycles is accepted.
    first = end.cycle - 16
    delay, _ = await apb.read(ADDRESS_DELAY)
    held = {entry[7] for entry in end.trace.cycles if entry[0] >= first}
    record.check(delay & 0x3F in held, f"end {name}: DELAY reads {delay:#x}, port held {sorted(held)}")
    for wire in range(link.wires):
        for offset, pair in ((0, "trim_n"), (4, "trim_p")):
            value, _ = await apb.read(ADDRESS_TRIM + 8 * wire + offset)
            expected = port_trims(end, pair, wire)
            record.check(value == trims_word(expected), f"end {name}: {pair} of wire {wire} reads {value:#x}, ports {expected}")


@cocotb.test()
async def registers(dut):
    record = Record()
    corner = load_corner(corner_file("tt"))
    link = await bring_up(dut, corner, 71, record, Conditions(), Conditions(phase_ns=0.4))
    end_a, end_b = link.ends["a"], link.ends["b"]
    apb_a, apb_b = Apb(end_a), Apb(end_b)

    # ZQ forced on end A before its slot, once the reset has been released
    while end_a.cycle is None or end_a.cycle < RESET_SYNC_CYCLES:
        await FallingEdge(end_a.tx_wclk)
    forced_zq = (14, 13, 12)
    await apb_a.write(ADDRESS_ZQ, forced_zq[0] | forced_zq[1] << 8 | forced_zq[2] << 16)
    await apb_a.write(ADDRESS_CONTROL, TRACK_ENABLE | ZQ_OVERRIDE)
    record.check(end_a.cycle is not None and end_a.cycle < slot_bounds("zq")[0],
                 f"end A override written at cycle {end_a.cycle}, after the ZQ slot began")
    await until_trained(link)
    check_trained(link, record)
    zq_seen = {(entry[4], entry[5], entry[6]) for entry in end_a.trace.cycles if entry[0] >= slot_bounds("zq")[0]}
    record.check(zq_seen == {forced_zq}, f"end A drove ZQ codes {sorted(zq_seen)} under the override")

    # read-back of every code
    await check_readback(link, record, "a")
    await check_readback(link, record, "b")

    # delay override on end B
    trained_delay = int(end_b.dly_code.value)
    forced_delay = trained_delay + 2 if trained_delay < 60 else trained_delay - 2
    await apb_b.write(ADDRESS_DELAY, forced_delay)
    await apb_b.write(ADDRESS_CONTROL, TRACK_ENABLE | DELAY_OVERRIDE)
    await link.wait_cycles(end_b, 4)
    record.check(int(end_b.dly_code.value) == forced_delay, f"end B dly_code {int(end_b.dly_code.value)} under an override to {forced_delay}")
    delay, _ = await apb_b.read(ADDRESS_DELAY)
    record.check(delay & 0x3F == forced_delay, f"end B DELAY reads {delay:#x} under an override to {forced_delay}")

    # trim override on end A, wire 1 and the rest at their forced reset value
    trained_n = port_trims(end_a, "trim_n", 1)
    trained_p = port_trims(end_a, "trim_p", 1)
    forced_n, forced_p = [3, 17, 40, 62], [60, 33, 9, 1]
    await apb_a.write(ADDRESS_TRIM + 8, trims_word(forced_n))
    await apb_a.write(ADDRESS_TRIM + 12, trims_word(forced_p))
    await apb_a.write(ADDRESS_CONTROL, TRACK_ENABLE | ZQ_OVERRIDE | TRIM_OVERRIDE)
    await link.wait_cycles(end_a, 4)
    record.check(port_trims(end_a, "trim_n", 1) == forced_n and port_trims(end_a, "trim_p", 1) == forced_p,
                 f"end A wire 1 trims {port_trims(end_a, 'trim_n', 1)} / {port_trims(end_a, 'trim_p', 1)} under an override")
    value, _ = await apb_a.read(ADDRESS_TRIM + 8)
    record.check(value == trims_word(forced_n), f"end A trim_n of wire 1 reads {value:#x} under an override")

    # release
    await apb_a.write(ADDRESS_CONTROL, TRACK_ENABLE)
    await apb_b.write(ADDRESS_CONTROL, TRACK_ENABLE)
    await link.wait_cycles(end_a, 4)
    record.check(port_trims(end_a, "trim_n", 1) == trained_n and port_trims(end_a, "trim_p", 1) == trained_p,
                 "end A wire 1 trims did not return to their trained values")
    record.check(abs(int(end_b.dly_code.value) - trained_delay) <= 1,
                 f"end B dly_code {int(end_b.dly_code.value)} after the override, trained {trained_delay}")

    # unmapped address
    _, error = await apb_a.read(0xFFC)
    record.check(error == 1, "end A gave no pslverr at an unmapped address")
    await check_traffic(link, record, words=48)
    check_known(link, record)
    record.finish()


# RESET TEST
@cocotb.test()
async def reset_unknowns(dut):
    record = Record()
    corner = load_corner(corner_file("tt"))
    link = await bring_up(dut, corner, 51, record)
    await until_trained(link, extra=32)
    unknown = [f"{name}.{port}" for name, end in link.ends.items() for port in sorted(end.unknown)]
    record.figures["reset_unknowns"] = len(unknown)
    record.check(not unknown, f"unknown outputs after reset: {', '.join(unknown)}")
    record.finish()


# TRAINING FOR THE BLOCKS BENCH
@cocotb.test()
async def train_link(dut):
    record = Record()
    corner = load_corner(os.environ["TB_PARAMS"])
    link = await bring_up(dut, corner, 61, record, Conditions(), Conditions(phase_ns=1.1))
    await until_trained(link, extra=16)
    check_trained(link, record)
    record.figures["trace"] = {name: end.trace.cycles for name, end in link.ends.items()}
    record.finish()
