# Sequencer bench against the leg-cycle model

import json
import os

import cocotb
from cocotb.triggers import ReadOnly, Timer

from sequencer_model import LEGS, SequencerModel, gray_step_ok, leg_states, one_hot

PERIOD_NS = 4000
HALF_NS = PERIOD_NS // 2
OUTPUTS = ("sel_in", "sel_cal", "pre", "fast", "alarm")
LOGGED_FAILURES = 20
# An upset of the slot state must be gone within one rotation.
RECOVERY_EDGES = 2 * LEGS

# RANGE moves this far into a half-slot: just after an edge, in the middle, just before the next edge
OFFSETS_NS = (1, HALF_NS // 2, HALF_NS - 1)


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = SequencerModel()
        self.now = 0
        self.clock = 0
        self.next_edge = HALF_NS
        self.previous = None
        self.checks = 0
        self.failures = 0
        self.upset_name = None
        self.upset_edges = 0
        self.reset_level = 0
        self.enable_level = 1

    async def start(self, range_level=0):
        self.dut.clk.value = 0
        self.dut.rst_n.value = 0
        self.dut.en.value = 1
        self.dut.alarm_in.value = 0
        self.dut.range_hi.value = range_level
        self.model.set_range(range_level)
        await Timer(1, unit="ns")
        self.now = 1
        await ReadOnly()
        self.check("start")

    # Failure counting

    def fail(self, event, text):
        self.failures += 1
        if self.failures <= LOGGED_FAILURES:
            self.dut._log.error("%s at %d ns (%s): %s", self.name, self.now, event, text)

    def observe(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            values[name] = int(value) if value.is_resolvable else None
        return values

    def check(self, event):
        self.checks += 1
        observed = self.observe()
        expected = self.model.expected()

        # after an upset, wait for the lines to rejoin the model
        if self.upset_name is not None:
            self.recover(event, observed, expected)
            return

        # compare with the model
        for name in OUTPUTS:
            if observed[name] is None:
                self.fail(event, f"{name} is unknown")
            elif observed[name] != expected[name]:
                self.fail(event, f"{name} = {observed[name]:#x}, model {expected[name]:#x}")

        if observed["sel_in"] is None or observed["sel_cal"] is None:
            self.previous = None
            return

        # check the line rules on their own
        if not one_hot(observed["sel_in"]):
            self.fail(event, f"sel_in {observed['sel_in']:#05x} is not one-hot")
        if self.previous is not None and event != "reset":
            before = leg_states(self.previous["sel_in"], self.previous["sel_cal"])
            after = leg_states(observed["sel_in"], observed["sel_cal"])
            for leg in range(LEGS):
                if not gray_step_ok(before[leg], after[leg]):
                    self.fail(event, f"leg {leg} steps {before[leg]} to {after[leg]}")
                line_a_moved = before[leg][0] != after[leg][0]
                line_b_rose = before[leg][1] < after[leg][1]
                line_b_fell = before[leg][1] > after[leg][1]
                if (line_a_moved or line_b_rose) and event != "rise":
                    self.fail(event, f"leg {leg} line A or rising B moved off the rising edge")
                if line_b_fell and event != "fall":
                    self.fail(event, f"leg {leg} line B fell off the falling edge")
        self.previous = observed

    def recover(self, event, observed, expected):
        if event in ("rise", "fall"):
            self.upset_edges += 1
        if all(observed[name] == expected[name] for name in OUTPUTS):
            self.dut._log.info("%s: lines back on the leg cycle %d edges after the %s upset",
                               self.name, self.upset_edges, self.upset_name)
        elif self.upset_edges >= RECOVERY_EDGES:
            self.fail(event, f"lines still off the leg cycle {self.upset_edges} edges after the {self.upset_name} upset")
        else:
            return
        self.upset_name = None
        self.previous = observed

    # Time steps

    async def run_until(self, time_ns):
        while self.next_edge <= time_ns:
            await Timer(self.next_edge - self.now, unit="ns")
            self.now = self.next_edge
            self.next_edge += HALF_NS
            self.clock ^= 1
            self.dut.clk.value = self.clock
            if self.clock:
                self.model.rising()
            else:
                self.model.falling()
            await ReadOnly()
            self.check("rise" if self.clock else "fall")
        if time_ns > self.now:
            await Timer(time_ns - self.now, unit="ns")
            self.now = time_ns

    async def run_slots(self, count):
        await self.run_until(self.now + count * PERIOD_NS)

    def slot_phase_time(self, leg, half, offset):
        """Time offset ns into the given half of the next slot whose input leg is leg."""
        rise = edge_time(self, 1, 0)
        slot = self.model.slot + 1
        while slot % LEGS != leg:
            rise += PERIOD_NS
            slot += 1
        return rise + half * HALF_NS + offset

    async def set_range(self, level, time_ns=None):
        if time_ns is not None:
            await self.run_until(time_ns)
        self.dut.range_hi.value = level
        self.model.set_range(level)
        await ReadOnly()
        self.check("range")

    async def reset(self, low, time_ns=None):
        if time_ns is not None:
            await self.run_until(time_ns)
        self.reset_level = 0 if low else 1
        self.dut.rst_n.value = self.reset_level
        await self.follow_reset()

    async def enable(self, level, time_ns=None):
        if time_ns is not None:
            await self.run_until(time_ns)
        self.enable_level = level
        self.dut.en.value = level
        await self.follow_reset()

    async def follow_reset(self):
        held = not (self.reset_level and self.enable_level)
        if held and not self.model.in_reset:
            self.model.assert_reset()
        elif not held and self.model.in_reset:
            self.model.release_reset()
        await ReadOnly()
        self.check("reset" if held else "release")

    async def set_alarm(self, level, time_ns=None):
        if time_ns is not None:
            await self.run_until(time_ns)
        self.dut.alarm_in.value = level
        self.model.set_alarm(level)
        await ReadOnly()
        self.check("alarm")

    async def upset(self, name, change, time_ns, restart=False):
        """Deposit a new value on a state signal, which the logic must overwrite by itself.

        With restart, the upset count leaves its range, so the next slot change goes to slot 0.
        """
        await self.run_until(time_ns)
        signal = getattr(self.dut, name)
        value = change(int(signal.value))
        self.dut._log.info("%s: %s set to %#x at %d ns", self.name, name, value, self.now)
        signal.value = value
        if restart:
            self.model.slot += LEGS - 1 - self.model.slot % LEGS
        self.upset_name = name
        self.upset_edges = 0
        await ReadOnly()
        self.check("upset")

    def record(self):
        if self.upset_name is not None:
            self.fail("end", f"the {self.upset_name} upset was never recovered")
        path = os.environ.get("LOGIC_RECORD")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps({"test": self.name, "checks": self.checks,
                                         "failures": self.failures}) + "\n")
        self.dut._log.info("%s: %d checks, %d failures", self.name, self.checks, self.failures)
        assert self.failures == 0, f"{self.failures} failures"


def edge_time(bench, rises_ahead, offset):
    """Time offset ns after the rising edge rises_ahead edges from now (1 is the next one)."""
    rise = bench.next_edge if bench.clock == 0 else bench.next_edge + HALF_NS
    return rise + (rises_ahead - 1) * PERIOD_NS + offset


async def released_past_fast_rotations(dut, name):
    """A bench released from reset and run past the precharge and fast rotations."""
    bench = Bench(dut, name)
    await bench.start()
    await bench.reset(low=False, time_ns=bench.now + 700)
    await bench.run_slots(2 * LEGS + 4)
    return bench


@cocotb.test()
async def reset_and_rotations(dut):
    bench = Bench(dut, "reset_and_rotations")
    await bench.start(range_level=1)

    # hold reset for three periods, release mid-slot
    await bench.run_slots(3)
    await bench.reset(low=False, time_ns=bench.now + HALF_NS // 2)

    # run through the precharge and fast rotations and two more
    await bench.run_slots(4 * LEGS + 3)
    bench.record()


@cocotb.test()
async def range_at_every_phase(dut):
    bench = Bench(dut, "range_at_every_phase")
    await bench.start()
    await bench.reset(low=False, time_ns=bench.now + 100)
    await bench.run_slots(2 * LEGS + 4)

    # move RANGE in each half of each slot, then wait out the fast rotations
    level = 0
    phase = 0
    for leg in range(LEGS):
        for half in (0, 1):
            level ^= 1
            offset = OFFSETS_NS[phase % len(OFFSETS_NS)]
            phase += 1
            await bench.set_range(level, bench.slot_phase_time(leg, half, offset))
            await bench.run_slots(2 * LEGS + 3)
    bench.record()


@cocotb.test()
async def range_restarts(dut):
    bench = Bench(dut, "range_restarts")
    await bench.start()

    # RANGE moves during reset and in each period of the release synchroniser
    await bench.set_range(1, bench.now + 1000)
    await bench.reset(low=False, time_ns=edge_time(bench, 2, 100))
    await bench.set_range(0, bench.now + 100)
    for _ in range(4):
        await bench.set_range(bench.model.range_level ^ 1, edge_time(bench, 1, 500))
    await bench.run_slots(3 * LEGS)

    # changes inside the precharge rotation and inside the fast one
    for wait_slots in (3, 8, 11, 12, 13, 17, 23, 24, 25):
        await bench.set_range(bench.model.range_level ^ 1, edge_time(bench, 1, 2500))
        await bench.run_slots(wait_slots)
    await bench.run_slots(2 * LEGS + 2)

    # a pulse between two rising edges is never sampled
    start = edge_time(bench, 1, 100)
    await bench.set_range(bench.model.range_level ^ 1, start)
    await bench.set_range(bench.model.range_level ^ 1, start + PERIOD_NS - 300)
    await bench.run_slots(2 * LEGS + 2)

    # a pulse across one rising edge is sampled once and restarts the rotation twice
    start = edge_time(bench, 1, 3000)
    await bench.set_range(bench.model.range_level ^ 1, start)
    await bench.set_range(bench.model.range_level ^ 1, start + 2000)
    await bench.run_slots(3 * LEGS)
    bench.record()


@cocotb.test()
async def reset_while_running(dut):
    bench = Bench(dut, "reset_while_running")
    await bench.start()
    await bench.reset(low=False, time_ns=bench.now + 700)
    await bench.run_slots(LEGS + 5)

    # assert RST_N in each half of a slot, at two places in the rotation
    for slots_before, offset in ((7, 1000), (30, 3000)):
        await bench.run_slots(slots_before)
        await bench.reset(low=True, time_ns=edge_time(bench, 1, offset))
        await bench.run_slots(2)
        await bench.reset(low=False, time_ns=bench.now + 1500)
        await bench.run_slots(2 * LEGS + 3)
    bench.record()


def rotated(lines, places):
    return ((lines << places) | (lines >> (LEGS - places))) & ((1 << LEGS) - 1)


@cocotb.test()
async def slot_upset(dut):
    bench = await released_past_fast_rotations(dut, "slot_upset")

    # lose the input leg's bit in the first half of a slot, then double it in the second half
    await bench.upset("sel_in", lambda lines: 0, edge_time(bench, 1, 500))
    await bench.run_slots(LEGS)
    await bench.upset("sel_in", lambda lines: lines | rotated(lines, 5), edge_time(bench, 1, HALF_NS + 500))
    await bench.run_slots(LEGS)

    # push the slot count past the last slot
    await bench.upset("slot", lambda count: 13, edge_time(bench, 1, 500), restart=True)
    await bench.run_slots(LEGS + 2)

    # upset the count inside the precharge rotation after a range change
    await bench.set_range(1, edge_time(bench, 1, 300))
    await bench.upset("slot", lambda count: 15, edge_time(bench, 3, 700), restart=True)
    await bench.run_slots(3 * LEGS)
    bench.record()


@cocotb.test()
async def enable_mid_slot(dut):
    bench = Bench(dut, "enable_mid_slot")
    await bench.start()
    await bench.reset(low=False, time_ns=bench.now + 700)
    await bench.set_alarm(1, bench.now + 300)
    await bench.run_slots(2 * LEGS + 6)

    # drop EN in the first half of a slot and in the second, then wake up mid-slot
    for offset in (1200, HALF_NS + 900):
        await bench.enable(0, edge_time(bench, 1, offset))
        await bench.run_slots(3)
        await bench.enable(1, bench.now + 1700)
        await bench.run_slots(2 * LEGS + 4)

    # EN low with RST_N low, then RST_N released first
    await bench.reset(low=True, time_ns=edge_time(bench, 1, 600))
    await bench.enable(0, bench.now + 2500)
    await bench.reset(low=False, time_ns=bench.now + 4000)
    await bench.run_slots(2)
    await bench.enable(1, bench.now + 300)
    await bench.run_slots(2 * LEGS + 3)
    bench.record()


@cocotb.test()
async def alarm_filter(dut):
    bench = await released_past_fast_rotations(dut, "alarm_filter")

    # a pulse across one rising edge, then one across one falling edge, never passes
    for centre in (0, HALF_NS):
        start = edge_time(bench, 1, centre - 500)
        await bench.set_alarm(1, start)
        await bench.set_alarm(0, start + 1000)
        await bench.run_slots(2)

    # a pulse across two edges passes for one half-period
    start = edge_time(bench, 1, -300)
    await bench.set_alarm(1, start)
    await bench.set_alarm(0, start + HALF_NS + 600)
    await bench.run_slots(2)

    # a held alarm stays up across slot changes and falls with its input
    await bench.set_alarm(1, edge_time(bench, 1, 1300))
    await bench.run_slots(LEGS + 1)
    await bench.set_alarm(0, edge_time(bench, 1, 2900))
    await bench.run_slots(3)
    bench.record()


@cocotb.test()
async def alarm_during_range_change(dut):
    bench = await released_past_fast_rotations(dut, "alarm_during_range_change")

    # a held alarm is masked from the RANGE change through the two fast rotations after it
    await bench.set_alarm(1, edge_time(bench, 1, 1000))
    await bench.run_slots(3)
    for offset in (100, HALF_NS + 1500):
        await bench.set_range(bench.model.range_level ^ 1, edge_time(bench, 1, offset))
        await bench.run_slots(2 * LEGS + 5)

    # a RANGE pulse between two rising edges drops the alarm only while it lasts
    start = edge_time(bench, 1, 200)
    await bench.set_range(bench.model.range_level ^ 1, start)
    await bench.set_range(bench.model.range_level ^ 1, start + PERIOD_NS - 500)
    await bench.run_slots(3)
    bench.record()
