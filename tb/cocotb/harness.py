import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from tidra import model

STEP_NAMES = {0: "start", 1: "coarse", 2: "cal", 3: "fine", 4: "release", 5: "loop", 7: "off"}


def parameters():
    """The corner's Parameters named by TIDRA_MODEL_PARAMS; a missing or broken file stops the run."""
    name = os.environ.get("TIDRA_MODEL_PARAMS")
    if not name:
        raise RuntimeError("TIDRA_MODEL_PARAMS is not set")
    return model.Parameters.from_json(Path(name))


def record(case, passed, **figures):
    """One line of the case log that the runner gathers into TIDRA_COCOTB_RESULTS."""
    line = {"case": case, "passed": bool(passed), **figures}
    with open(os.environ["TIDRA_COCOTB_RECORDS"], "a") as handle:
        handle.write(json.dumps(line) + "\n")
    cocotb.log.info("%s: %s %s", case, "pass" if passed else "FAIL", figures)
    return passed


def popcount(value):
    return bin(value).count("1")


def fine_lsb_hz(plant, coarse):
    """Mean fine step of one band at the bias code the plant holds."""
    return (plant.dco_hz(coarse, 127, 0.0) - plant.dco_hz(coarse, 0, 0.0)) / 127


def frequency_at(plant, coarse, fine):
    """DCO frequency at a fine position that may lie outside 0 to 127, extended by the band's mean step."""
    edge = min(max(round(fine), 0), 127)
    return plant.dco_hz(coarse, edge, 0.0) + (fine - edge) * fine_lsb_hz(plant, coarse)


def band_steps(plant):
    """Coarse steps in fine LSB of the lower band, for codes 0 to 30."""
    return [(plant.dco_hz(code + 1, 0, 0.0) - plant.dco_hz(code, 0, 0.0)) / fine_lsb_hz(plant, code)
            for code in range(31)]


def run_on(plant, gap_s):
    """The plant's DCO and divider running on for gap_s with no reference edge."""
    if plant.frequency is not None:
        advance = gap_s * plant.frequency
        plant.total += advance
        if plant.counting:
            plant.phase = (plant.phase + advance) % model.DIVIDE
    plant.time += gap_s


class Loop:
    """tidra_ctrl closed around the model plant, one reference cycle an iteration."""

    def __init__(self, dut, params, f_ref_hz, seed, noise=True):
        self.dut = dut
        self.p = params
        self.f_ref = f_ref_hz
        self.plant = model.Plant(params, f_ref_hz, seed, noise=noise)
        # The logic starts when the clock rail is up, and the DCO rail with its
        # start-up time may come later or earlier than that.
        self.plant.start_s = max(0.0, params.ldo_up_s + params.dco_start_s - max(params.ldo_up_s, params.clock_up_s))
        self.cycles = 0
        self.codes = None
        self.word = 0
        self.clock = None
        self.ref_lost_cycles = 0             # cycles with ref_lost high and the reference running
        self.since_resume = None

    async def start(self, auto=1, mode=0, **registers):
        dut = self.dut
        dut.rst_n.value = 0
        dut.tdc_q.value = 0
        dut.cmp.value = 0
        dut.reg_auto.value = auto
        dut.reg_mode.value = mode
        dut.reg_run_cal.value = registers.get("run_cal", 0)
        dut.reg_loop_en.value = registers.get("loop_en", 1)
        dut.reg_track.value = registers.get("track", 0)
        dut.reg_coarse.value = registers.get("coarse", 16)
        dut.reg_fine.value = registers.get("fine", 64)
        dut.reg_bias.value = registers.get("bias", 8)
        dut.div_clk.value = 0
        period_ps = 2 * round(0.5e12 / self.f_ref)
        self.clock = Clock(dut.clk, period_ps, unit="ps")
        self.clock.start()
        cocotb.start_soon(self.divided_clock())
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        self.unknown = self.unknown_outputs()
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1

    def unknown_outputs(self):
        names = ("coarse", "therm", "bin", "dac", "div_rst", "locked", "cal_fail", "cal_low", "cal_done",
                 "range_fail", "dachold", "search", "ref_lost")
        return sum(not getattr(self.dut, name).value.is_resolvable for name in names)

    def read(self):
        dut = self.dut
        self.codes = {
            "coarse": int(dut.coarse.value),
            "fine": 16 * popcount(int(dut.therm.value)) + int(dut.bin.value),
            "dac": int(dut.dac.value),
            "div_rst": int(dut.div_rst.value),
            "div_rst_late": self.late_reset(),
            "search": int(dut.search.value),
            "dachold": int(dut.dachold.value),
            "locked": int(dut.locked.value),
            "ref_lost": int(dut.ref_lost.value),
        }
        return self.codes

    def released(self):
        value = self.dut.div_rst.value
        return value.is_resolvable and int(value) == 0 and self.plant.oscillating

    async def divided_clock(self):
        """DIV from the plant's DCO while the divider is released; it runs on when the reference stops.

        The first edge comes half a divider period after the release. The edges are
        not placed on the plant's divider phase, which only the TDC word carries.
        """
        dut = self.dut
        while True:
            dut.div_clk.value = 0
            while not self.released():
                # The plant starts oscillating on a reference cycle, the release on a reset edge.
                if self.plant.oscillating:
                    await ValueChange(dut.div_rst)
                else:
                    await RisingEdge(dut.clk)
            while self.released():
                frequency = self.plant.frequency or model.DIVIDE * self.f_ref
                half_ps = max(1, round(0.5e12 * model.DIVIDE / frequency))
                await Timer(half_ps, unit="ps")
                if not self.released():
                    break
                dut.div_clk.value = 1
                await Timer(half_ps, unit="ps")
                dut.div_clk.value = 0

    def late_reset(self):
        """Divider reset from the coming falling edge on, where the search releases it."""
        dut = self.dut
        if not (int(dut.reg_auto.value) and int(dut.search.value)):
            return int(dut.div_rst.value)
        return int(dut.search_div_rst.value) and not int(dut.divider_run.value)

    async def cycle(self):
        """One reference edge: the codes it produced go to the plant, whose word the logic takes."""
        await RisingEdge(self.dut.clk)
        await Timer(1, unit="ns")
        codes = self.read()
        word, comparator = self.plant.cycle(codes["coarse"], codes["fine"], codes["dac"], codes["div_rst"],
                                            codes["search"], hold=bool(codes["dachold"]),
                                            div_rst_late=codes["div_rst_late"])
        self.dut.tdc_q.value = word
        self.dut.cmp.value = comparator
        self.word = word
        self.cycles += 1
        # The flag may stay up a few cycles after the reference returns.
        if self.since_resume is not None:
            self.since_resume += 1
        if codes["ref_lost"] and (self.since_resume is None or self.since_resume > 8):
            self.ref_lost_cycles += 1
        return codes

    async def stop_reference(self, stop_ns, poll_ns=2):
        """Stops the reference between two edges for stop_ns.

        Returns the time from the last rising edge to ref_lost (None when it never
        rose) and whether the lock flag was high at any poll after that.
        """
        dut = self.dut
        last_edge = get_sim_time("ns") - 1
        await Timer(2, unit="ns")
        self.clock.stop()
        lost_ns = None
        lock_seen = False
        for _ in range(int(stop_ns / poll_ns)):
            await Timer(poll_ns, unit="ns")
            if lost_ns is None and int(dut.ref_lost.value):
                lost_ns = round(get_sim_time("ns") - last_edge, 1)
            if lost_ns is not None and int(dut.locked.value):
                lock_seen = True
        return lost_ns, lock_seen, last_edge

    def resume_reference(self, last_edge):
        """Starts the reference again; the plant's DCO has run on at its last frequency meanwhile."""
        run_on(self.plant, (get_sim_time("ns") - last_edge) * 1e-9 - self.plant.period)
        self.since_resume = 0
        self.clock.start()

    async def until_locked(self, limit):
        """Cycles run until the lock flag rises, or None after limit cycles."""
        for _ in range(limit):
            codes = await self.cycle()
            if codes["locked"]:
                return self.cycles
        return None

    async def hold(self, cycles):
        """Cycles in which the lock flag must stay high; returns the number of cycles it was low.

        The largest phase error and the mean frequency error over the same cycles are kept.
        """
        drops = 0
        worst = 0.0
        start = self.plant.total
        for _ in range(cycles):
            codes = await self.cycle()
            drops += not codes["locked"]
            if not math.isnan(self.plant.error):
                worst = max(worst, abs(self.plant.error) * 1e12)
        self.hold_error_ps = round(worst, 2)
        self.hold_ppm = round(((self.plant.total - start) / (model.DIVIDE * cycles) - 1) * 1e6, 3)
        return drops

    def step(self):
        return int(self.dut.seq_step.value)

    def lock_us(self, cycles):
        return (self.p.power_up_s + cycles / self.f_ref) * 1e6
