import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from harness import record
from tidra import model

CYCLES = 6000
SEGMENT = 400
SEED = 7


def tdc_word(rng, bias, inner):
    """A random TDC word whose sign leans by bias, so the integrator walks to the hand-over zones.

    With inner set the word is always a code of 1, so the acquisition gear settles.
    """
    positive = rng.random() < 0.5 + bias
    magnitude = 0 if inner else rng.choices(range(5), weights=(1, 2, 3, 4, 6))[0]
    thermometer = (1 << magnitude) - 1
    return 1 | thermometer << 1 if positive else thermometer << 5


@cocotb.test()
async def filter_copy_bit_true(dut):
    """pi_filter against tidra.model.FilterCopy, edge by edge, over random TDC words."""
    rng = random.Random(SEED)
    copy = model.FilterCopy()
    cocotb.start_soon(Clock(dut.clk, 6666, unit="ps").start())
    dut.rst_n.value = 0
    dut.load.value = 1
    dut.enable.value = 1
    dut.track_start.value = 1
    dut.error.value = 0
    dut.preset_coarse.value = 16
    dut.preset_fine.value = 64
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1

    mismatches = 0
    first = None
    handovers = 0
    refinements = 0
    last_step = int(dut.band_step.value)
    bias = 0.0
    preset_fine = 64
    track = True
    inner = False
    for cycle in range(CYCLES):
        # A load every SEGMENT cycles, mostly near an end of the fine range with
        # the sign leaning toward that end, so hand-overs occur in both
        # directions. After a hand-over only codes of 1 follow, so the loop
        # settles and the band step is refined.
        load = cycle % SEGMENT == 0
        if load:
            preset_fine = rng.choice((rng.randrange(112, 128), rng.randrange(0, 16), rng.randrange(128)))
            bias = (0.45 if preset_fine >= 64 else -0.45) * rng.choice((1, 1, -1))
            track = rng.random() < 0.8
            inner = False
        preset_coarse = rng.randrange(1, 31)
        enable = rng.random() > 0.02
        error = model.tdc_error(tdc_word(rng, bias, inner))
        dut.load.value = int(load)
        dut.enable.value = int(enable)
        dut.error.value = error & 0xF
        dut.preset_coarse.value = preset_coarse
        dut.preset_fine.value = preset_fine
        dut.track_start.value = int(track)

        await RisingEdge(dut.clk)
        if load:
            copy.load(preset_coarse, preset_fine, track)
        else:
            before = copy.coarse
            copy.step(error, enable)
            handovers += copy.coarse != before
            inner = inner or copy.coarse != before
        await Timer(1, unit="ns")
        dut.load.value = 0
        await Timer(1, unit="ns")

        rtl = (int(dut.coarse.value), int(dut.fine.value), int(dut.tracking.value), int(dut.band_step.value))
        expected = (copy.coarse, copy.fine, int(copy.tracking), copy.band_step)
        refinements += rtl[3] != last_step
        last_step = rtl[3]
        if rtl != expected:
            mismatches += 1
            if first is None:
                first = {"cycle": cycle, "rtl": rtl, "copy": expected}
    passed = mismatches == 0 and handovers >= 2 and refinements >= 1
    assert record("filter_copy_bit_true", passed, cycles=CYCLES, mismatches=mismatches, first_mismatch=first,
                  handovers=handovers, refinements=refinements)
