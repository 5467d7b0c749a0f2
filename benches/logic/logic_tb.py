"""Cocotb side of the logic bench: clock, reset, registers and the lane plant around rx_logic."""

import json
import os
import pathlib

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from lane_plant import LanePlant
from sunward_rx.lanemodel import LaneModel
from sunward_rx.prbs import prbs7

BYTE_PS = 640
OUTPUTS = ("reg_rdata", "ckw", "ckdet", "agc", "tap", "elev", "trim_even", "trim_odd", "done",
           "fail")

# Trim step at the summer output for the bench's own cases
# A test input near the design's step of about 1.0 mV at the summer output,
# not a measured figure. The committed models carry no trim step.
TRIM_STEP_MV = 0.95

# Delay from WAIT to the transmitter's first bit, as a host would take
TRANSMIT_DELAY_NS = 200

REGISTERS = {
    "CTRL": 0x00, "AGC_CODE": 0x01, "TAP_CODE": 0x02, "ELEV_CODE": 0x03, "LOCK_BAND": 0x04,
    "AGC_TIMEOUT": 0x05, "TAP_TIMEOUT": 0x06, "PRBS_TIMEOUT": 0x07, "PRBS_WORDS": 0x08,
    "ERR_LIMIT": 0x09, "TRIM_CODE": 0x0A, "OFFSET_CAL": 0x0B, "WAIT_TIMEOUT": 0x0C,
    "STATUS": 0x10, "ERR_COUNT": 0x11, "ONES_COUNT": 0x12, "WORD_COUNT": 0x13,
    "DECISIONS": 0x14, "AGC_STATUS": 0x15, "LMS_STATUS": 0x16, "TRIM_STATUS": 0x17,
}
CTRL_START = 1 << 0
CTRL_AGC_TRACK = 1 << 1
CTRL_AGC_OVERRIDE = 1 << 2
CTRL_TAP_OVERRIDE = 1 << 3
CTRL_ELEV_OVERRIDE = 1 << 4
CTRL_COUNT_CLEAR = 1 << 5
CTRL_TRIM_OVERRIDE = 1 << 6

STATES = {0: "IDLE", 1: "RESET", 2: "OFFSET", 3: "WAIT", 4: "AGC", 5: "TAP", 6: "PRBS",
          7: "DONE", 8: "FAIL"}
STATE_NUMBERS = {name: number for number, name in STATES.items()}
RESET_CODES = {"agc": 32, "tap": 0, "elev": 16, "trim_even": 0, "trim_odd": 0}


def settings():
    """Folder, model and seed that the harness passes to the simulation."""
    directory = pathlib.Path(os.environ["LOGIC_DIR"])
    model = LaneModel.load(os.environ["LOGIC_MODEL"])
    seed = int(os.environ.get("LOGIC_SEED", "1"))
    return directory, model, seed


def tap_value(code):
    return -(code & 31) if code & 32 else code & 31


def sign_magnitude(value):
    """6-bit sign and magnitude code of a signed value within -31..31."""
    if not -31 <= value <= 31:
        raise ValueError(f"{value} is outside -31..31")
    return (32 | -value) if value < 0 else value


def decode_status(word):
    return {"state": word & 15, "done": word >> 4 & 1, "fail": word >> 5 & 1,
            "fail_step": word >> 6 & 7, "fail_reason": word >> 9 & 7,
            "agc_locked": word >> 12 & 1, "agc_floor": word >> 13 & 1,
            "lms_settled": word >> 14 & 1, "prbs_seeded": word >> 15 & 1}


def decode_lms_status(word):
    return {"tap": word & 63, "tap_pinned": word >> 6 & 1, "elev": word >> 8 & 31,
            "elev_pinned": word >> 13 & 1}


def decode_trim_status(word):
    return {"trim_even": word & 63, "railed_even": word >> 6 & 1, "trim_odd": word >> 8 & 63,
            "railed_odd": word >> 14 & 1, "done": word >> 15 & 1}


class Result:
    """Checks and figures of one case, written as JSON for the harness."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.checks = []
        self.figures = {}
        self.unknown = set()

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"name": name, "passed": passed, "detail": str(detail)})
        self.log.info("%s: %s %s (%s)", self.name, name, "pass" if passed else "FAIL", detail)
        return passed

    def figure(self, name, value):
        self.figures[name] = float(value)

    def write(self, directory):
        data = {"case": self.name, "checks": self.checks, "figures": self.figures,
                "unknown_outputs": len(self.unknown)}
        path = pathlib.Path(directory) / f"case_{self.name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")


class LogicBench:
    """rx_logic with its clock, reset, register port and the lane plant."""

    def __init__(self, dut, model, launch_mvppd, seed, stuck=None, trim_step_mv=TRIM_STEP_MV,
                 offsets_mv=(0.0, 0.0)):
        self.dut = dut
        self.model = model
        self.plant = LanePlant(model, launch_mvppd, seed, stuck, trim_step_mv, offsets_mv)
        self.decision_source = self.plant.decide
        self.strobes = []
        self.trace = []
        self.trace_start = None
        self.transmitter_task = None
        self.last_codes = tuple(RESET_CODES.values())

    def now_us(self):
        return get_sim_time(unit="ps") * 1e-6

    # Outputs

    def unknown_bits(self):
        found = set()
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            found.update((name, index) for index, bit in enumerate(reversed(text))
                         if bit not in "01")
        return found

    async def watch_unknown(self, result, edges):
        for _ in range(edges):
            await FallingEdge(self.dut.ck1g5)
            result.unknown |= self.unknown_bits()

    def codes(self):
        return (int(self.dut.agc.value), int(self.dut.tap.value), int(self.dut.elev.value))

    def trims(self):
        return (int(self.dut.trim_even.value), int(self.dut.trim_odd.value))

    def state(self):
        return int(self.dut.sequencer.state.value)

    # Reset

    async def power_up(self, result, after_edges=128):
        """Start the clock in reset from the unknown state, then release it."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.d.value = 0
        dut.err.value = 0
        dut.agcdec.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        Clock(dut.ck1g5, BYTE_PS, unit="ps").start(start_high=False)
        await Timer(2, unit="ns")
        result.unknown |= self.unknown_bits()
        await self.watch_unknown(result, 8)
        dut.rst_n.value = 1
        await self.watch_unknown(result, after_edges)
        count = len(result.unknown)
        result.check("outputs known through reset", count == 0, f"{count} unknown output bits")

    async def reset_pulse(self, result, low_edges=16, after_edges=128):
        """Reset in the middle of a run; the codes must return to their reset values."""
        before = len(result.unknown)
        self.dut.rst_n.value = 0
        await self.watch_unknown(result, low_edges)
        codes = self.codes() + self.trims()
        result.check("codes at their reset values in reset",
                     codes == tuple(RESET_CODES.values()) and self.dut.done.value == 0
                     and self.dut.fail.value == 0,
                     ", ".join(f"{name} {value}" for name, value in zip(RESET_CODES, codes)))
        self.dut.rst_n.value = 1
        await self.watch_unknown(result, after_edges)
        count = len(result.unknown) - before
        result.check("outputs known through the second reset", count == 0,
                     f"{count} unknown output bits")

    # Register port

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.ckw)
        dut.reg_addr.value = REGISTERS[name]
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.ckw)
        dut.reg_write.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.ckw)
        dut.reg_addr.value = REGISTERS[name]
        await FallingEdge(dut.ckw)
        await FallingEdge(dut.ckw)
        return int(dut.reg_rdata.value)

    async def start(self, control=CTRL_AGC_TRACK):
        await self.write("CTRL", control | CTRL_START)
        self.trace_start = self.now_us()

    # Plant

    def read_codes(self):
        """Live codes for the next chunk, trims last, and one trace row when anything moved."""
        try:
            codes = self.codes() + self.trims()
            state = self.state()
        except ValueError:
            return self.last_codes
        self.last_codes = codes
        if self.trace_start is not None:
            row = (codes[0], tap_value(codes[1]), codes[2], state)
            if not self.trace or self.trace[-1][1:] != row:
                self.trace.append((self.now_us() - self.trace_start,) + row)
        return codes

    async def drive_data(self):
        dut = self.dut
        edge = RisingEdge(dut.ck1g5)
        while True:
            await edge
            byte, error = self.plant.next_byte(self.read_codes)
            dut.d.value = byte
            dut.err.value = error

    async def transmit_in_wait(self):
        """Turn the transmitter on a fixed delay after the sequencer next enters WAIT.

        Every training passes OFFSET first, so a WAIT that is already under
        way does not count.
        """
        for name in ("OFFSET", "WAIT"):
            while self.state() != STATE_NUMBERS[name]:
                await FallingEdge(self.dut.ckw)
        await Timer(TRANSMIT_DELAY_NS, unit="ns")
        self.plant.transmitting = True

    def quiet(self):
        """Stop the transmitter, to start it again in the next WAIT."""
        if self.transmitter_task is not None:
            self.transmitter_task.cancel()
        self.plant.transmitting = False
        self.transmitter_task = cocotb.start_soon(self.transmit_in_wait())

    async def answer_detector(self):
        dut = self.dut
        edge = RisingEdge(dut.ckdet)
        while True:
            await edge
            code = int(dut.agc.value)
            self.strobes.append((self.now_us(), code))
            dut.agcdec.value = self.decision_source(code)

    def start_plant(self, data=True, transmitter=True):
        """Start the data and the detector, and the transmitter in the next WAIT."""
        if data:
            self.start_data()
        if transmitter:
            self.quiet()
        cocotb.start_soon(self.answer_detector())

    def start_data(self):
        self.data_task = cocotb.start_soon(self.drive_data())

    def stop_data(self):
        self.data_task.cancel()

    # Training

    async def leave_end(self, limit_edges=16):
        """Wait for done and fail to drop after a start that follows an earlier training."""
        for _ in range(limit_edges):
            if self.dut.done.value == 0 and self.dut.fail.value == 0:
                return
            await FallingEdge(self.dut.ckw)

    async def finish(self, limit_us):
        """Wait for done or fail; returns the outcome and the time since start."""
        dut = self.dut
        if not (dut.done.value == 1 or dut.fail.value == 1):
            await First(RisingEdge(dut.done), RisingEdge(dut.fail),
                        Timer(int(limit_us * 1e6), unit="ps"))
        elapsed = self.now_us() - self.trace_start
        if dut.done.value == 1:
            return "done", elapsed
        if dut.fail.value == 1:
            return "fail", elapsed
        return "hang", elapsed

    async def status(self):
        return decode_status(await self.read("STATUS"))

    async def trim_status(self):
        return decode_trim_status(await self.read("TRIM_STATUS"))

    async def reach(self, names, limit_us):
        """Wait until the sequencer is in one of the named states; returns the state's name."""
        numbers = {STATE_NUMBERS[name] for name in names}
        end = self.now_us() + limit_us
        while self.state() not in numbers and self.now_us() < end:
            await FallingEdge(self.dut.ckw)
        return STATES.get(self.state(), str(self.state()))

    def write_trace(self, path):
        lines = ["time_us,agc,tap,elev,state"]
        lines += [f"{time:.5f},{agc},{tap},{elev},{STATES.get(state, state)}"
                  for time, agc, tap, elev, state in self.trace]
        pathlib.Path(path).write_text("\n".join(lines) + "\n")

    # Expectations from the model

    def expected(self, launch_mvppd, agc):
        """Balance code, and the tap and level codes that match the cursors at this code."""
        # Take the levels that the loops settle on from noise-free samples of
        # two PRBS7 periods, so that the summer's limit is counted: the tap
        # from the split of the ones by their previous bit, then the level as
        # the median of the ones with that tap applied.
        bits = prbs7(254 + 16)
        bit, previous = bits[16:] == 1, bits[15:-1] == 1
        samples = self.model.summer_samples(bits, agc, launch_mvppd, 0)[16:]
        h1 = (samples[bit & previous].mean() - samples[bit & ~previous].mean()) / 2
        magnitude = min(31, int(round(abs(h1) / self.model.tap_lsb_mv)))
        tap_code = magnitude | (32 if h1 < 0 and magnitude else 0)
        samples = self.model.summer_samples(bits, agc, launch_mvppd, tap_code)[16:]
        return {"balance": self.model.balance_code(launch_mvppd),
                "tap": h1 / self.model.tap_lsb_mv,
                "elev": (np.median(samples[bit]) - self.model.level_zero_mv)
                / self.model.level_lsb_mv}

    def balance_gain_db(self, launch_mvppd):
        return float(np.interp(self.model.balance_code(launch_mvppd), np.arange(64),
                               self.model.gain_db))
