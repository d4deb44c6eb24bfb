import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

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
        period_ps = 2 * round(0.5e12 / self.f_ref)
        cocotb.start_soon(Clock(dut.clk, period_ps, unit="ps").start())
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        self.unknown = self.unknown_outputs()
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1

    def unknown_outputs(self):
        names = ("coarse", "therm", "bin", "dac", "div_rst", "locked", "cal_fail", "cal_low", "cal_done",
                 "range_fail", "dachold", "search")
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
        }
        return self.codes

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
        return codes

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
