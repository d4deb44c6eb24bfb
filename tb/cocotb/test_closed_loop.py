import dataclasses

import cocotb

from harness import Loop, band_steps, fine_lsb_hz, frequency_at, parameters, record
from tidra import model

LOCK_LIMIT_US = 20.0
HOLD_CYCLES = 200
HOLD_ERROR_PS = 30.0           # largest phase error in lock, two TDC steps
HANDOVER_WINDOW = 300          # cycles after a hand-over in which the phase error is watched
HANDOVER_LIMIT_PS = 40.0
DRIFT_LSB_PER_CYCLE = 0.01     # free-running drift of the drift case, far faster than any warm-up
JUMP_HZ = 40e6                 # twice the acquisition gear's pull-in
STOP_NS = 1000                 # stopped reference
REF_LOST_PERIODS = 12          # ref_lost within this many reference periods of the last edge
HANDOVER_LOSS_CYCLES = 40      # unlock within this many cycles of a jump after a hand-over

# The whole-loop transistor run starts 2 fine LSB slow and 39 ps late at bias code 8, and stops 200
# cycles after release or 66 after the lock flag, so the flag must rise within 134 cycles.
PRESET_BIAS = 8
PRESET_FREQUENCY_LSB = 2
PRESET_PHASE_S = 39e-12
PRESET_LOCK_CYCLES = 134
PRESET_HOLD_CYCLES = 66


def limit_cycles(params, f_ref):
    return int((LOCK_LIMIT_US * 1e-6 - params.power_up_s) * f_ref)


def trip_code(params, coarse):
    """Bias code at which the comparator first trips in this band, or None."""
    for code in range(16):
        if params.amplitude_v[code] * (1 + params.amplitude_band_slope * (coarse - 16)) > params.trip_v:
            return code
    return None


async def cold_start(dut, case, params, f_ref, mode, seed):
    loop = Loop(dut, params, f_ref, seed)
    await loop.start(auto=1, mode=mode)
    steps = []
    cycles = None
    cal_coarse = None
    for _ in range(limit_cycles(params, f_ref)):
        codes = await loop.cycle()
        if not steps or steps[-1] != loop.step():
            steps.append(loop.step())
        # The comparator is read in the band of the coarse search, and a fine search
        # that moves one band afterwards keeps the calibrated code.
        if loop.step() == 2:
            cal_coarse = codes["coarse"]
        if codes["locked"]:
            cycles = loop.cycles
            break
    figures = {"f_ref_mhz": f_ref / 1e6, "mode": "fallback" if mode else "calibrated", "steps": steps,
               "unknown_outputs": loop.unknown}
    if cycles is None:
        return record(case, False, reason="no lock within the limit", **figures), None, loop
    drops = await loop.hold(HOLD_CYCLES)
    codes = loop.codes
    figures.update(lock_us=round(loop.lock_us(cycles), 3), coarse=codes["coarse"], fine=codes["fine"],
                   dac=codes["dac"], drops=drops, hold_error_ps=loop.hold_error_ps, ppm=loop.hold_ppm,
                   cal_fail=int(dut.cal_fail.value), cal_low=int(dut.cal_low.value),
                   range_fail=int(dut.range_fail.value), ref_lost_cycles=loop.ref_lost_cycles)
    order = [0, 1, 3, 4, 5] if mode else [0, 1, 2, 3, 4, 5]
    expected_code = 15 if mode else trip_code(params, int(dut.coarse.value) if cal_coarse is None else cal_coarse)
    passed = (steps == order and drops == 0 and loop.hold_error_ps <= HOLD_ERROR_PS and loop.unknown == 0
              and codes["dac"] == expected_code and codes["dachold"] == 1 and not figures["range_fail"]
              and not figures["cal_fail"] and loop.ref_lost_cycles == 0)
    return record(case, passed, expected_code=expected_code, cal_coarse=cal_coarse, **figures), figures["lock_us"], loop


# COLD STARTS

@cocotb.test()
async def cold_start_calibrated_150(dut):
    params = parameters()
    passed, _, _ = await cold_start(dut, "cold_start_calibrated_150", params, 150e6, 0, 11)
    assert passed


@cocotb.test()
async def cold_start_fallback_150(dut):
    params = parameters()
    passed, _, _ = await cold_start(dut, "cold_start_fallback_150", params, 150e6, 1, 12)
    assert passed


@cocotb.test()
async def cold_start_calibrated_147(dut):
    params = parameters()
    passed, _, _ = await cold_start(dut, "cold_start_calibrated_147", params, 147e6, 0, 13)
    assert passed


@cocotb.test()
async def cold_start_calibrated_153(dut):
    params = parameters()
    passed, _, _ = await cold_start(dut, "cold_start_calibrated_153", params, 153e6, 0, 14)
    assert passed


@cocotb.test()
async def cold_start_fallback_147(dut):
    params = parameters()
    passed, _, _ = await cold_start(dut, "cold_start_fallback_147", params, 147e6, 1, 15)
    assert passed


@cocotb.test()
async def cold_start_fallback_153(dut):
    params = parameters()
    passed, _, _ = await cold_start(dut, "cold_start_fallback_153", params, 153e6, 1, 16)
    assert passed


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def calibration_fails(dut):
    params = parameters()
    # The amplitude table is scaled so that full scale stays below the trip level in
    # every band, the top band's slope included.
    top_band = 1 + params.amplitude_band_slope * (31 - 16)
    scale = 0.9 * params.trip_v / (max(params.amplitude_v) * max(top_band, 1))
    weak = dataclasses.replace(params, amplitude_v=[value * scale for value in params.amplitude_v])
    loop = Loop(dut, weak, 150e6, 21)
    await loop.start(auto=1, mode=0)
    cycles = await loop.until_locked(limit_cycles(weak, 150e6))
    drops = await loop.hold(HOLD_CYCLES) if cycles else None
    figures = {"cal_fail": int(dut.cal_fail.value), "cal_low": int(dut.cal_low.value), "dac": loop.codes["dac"],
               "lock_us": round(loop.lock_us(cycles), 3) if cycles else None, "drops": drops,
               "hold_error_ps": getattr(loop, "hold_error_ps", None)}
    passed = cycles is not None and drops == 0 and figures["cal_fail"] == 1 and figures["dac"] == 15 \
        and figures["cal_low"] == 0 and loop.hold_error_ps <= HOLD_ERROR_PS
    assert record("calibration_fails", passed, **figures)


@cocotb.test()
async def calibration_low(dut):
    params = parameters()
    # The amplitude table is scaled so that code 0 already trips the comparator in
    # every band, the bottom band's slope included.
    bottom_band = 1 + params.amplitude_band_slope * (0 - 16)
    scale = 1.1 * params.trip_v / (min(params.amplitude_v) * min(bottom_band, 1))
    strong = dataclasses.replace(params, amplitude_v=[value * scale for value in params.amplitude_v])
    loop = Loop(dut, strong, 150e6, 22)
    await loop.start(auto=1, mode=0)
    cycles = await loop.until_locked(limit_cycles(strong, 150e6))
    drops = await loop.hold(HOLD_CYCLES) if cycles else None
    figures = {"cal_fail": int(dut.cal_fail.value), "cal_low": int(dut.cal_low.value), "dac": loop.codes["dac"],
               "lock_us": round(loop.lock_us(cycles), 3) if cycles else None, "drops": drops,
               "hold_error_ps": getattr(loop, "hold_error_ps", None)}
    passed = cycles is not None and drops == 0 and figures["cal_low"] == 1 and figures["dac"] == 0 \
        and figures["cal_fail"] == 0 and loop.hold_error_ps <= HOLD_ERROR_PS
    assert record("calibration_low", passed, **figures)


# RANGE ENDS

async def range_end(dut, case, params, coarse, fine_lsb, seed):
    """Fallback start with the target placed at fine_lsb (may lie outside 0 to 127) of an end band."""
    loop = Loop(dut, params, 150e6, seed)
    loop.plant.bias_code = 15.0
    loop.plant.offset_hz = model.DIVIDE * 150e6 - frequency_at(loop.plant, coarse, fine_lsb)
    await loop.start(auto=1, mode=1)
    beyond = not 0 <= fine_lsb <= 127
    searched = False
    for _ in range(limit_cycles(params, 150e6)):
        await loop.cycle()
        if loop.step() == 5:
            searched = True
            break
    cycles = None
    if searched and not beyond:
        cycles = await loop.until_locked(limit_cycles(params, 150e6))
    figures = {"target_fine": fine_lsb, "coarse": int(dut.coarse.value), "range_fail": int(dut.range_fail.value),
               "locked": int(dut.locked.value)}
    passed = searched and figures["coarse"] == coarse and figures["range_fail"] == int(beyond) \
        and (beyond or cycles is not None)
    return record(case, passed, **figures)


@cocotb.test()
async def range_bottom_inside(dut):
    assert await range_end(dut, "range_bottom_inside", parameters(), 0, 6, 31)


@cocotb.test()
async def range_bottom_beyond(dut):
    assert await range_end(dut, "range_bottom_beyond", parameters(), 0, -12, 32)


@cocotb.test()
async def range_top_inside(dut):
    assert await range_end(dut, "range_top_inside", parameters(), 31, 122, 33)


@cocotb.test()
async def range_top_beyond(dut):
    assert await range_end(dut, "range_top_beyond", parameters(), 31, 140, 34)


# TARGETS NEAR A BAND TOP

@cocotb.test()
async def band_top_targets(dut):
    """Targets at fine 120 to 145 of band 16 lock at once, with the release latency of the divider."""
    params = parameters()
    results = []
    for index, fine in enumerate((120, 128, 136, 145)):
        loop = Loop(dut, params, 150e6, 71 + index)
        loop.plant.bias_code = 15.0
        loop.plant.offset_hz = model.DIVIDE * 150e6 - frequency_at(loop.plant, 16, fine)
        await loop.start(auto=1, mode=1)
        steps = []
        cycles = None
        for _ in range(limit_cycles(params, 150e6)):
            codes = await loop.cycle()
            if not steps or steps[-1] != loop.step():
                steps.append(loop.step())
            if codes["locked"]:
                cycles = loop.cycles
                break
        results.append({"fine": fine, "steps": steps, "coarse": loop.codes["coarse"],
                        "lock_us": round(loop.lock_us(cycles), 3) if cycles else None})
    passed = all(entry["lock_us"] is not None and entry["steps"] == [0, 1, 3, 4, 5] for entry in results)
    assert record("band_top_targets", passed, targets=results)


# UNLOCK AND RELOCK

async def relock_after_search(loop, params):
    """Cycles from now until the loop locks again after a new band search, or None."""
    start = loop.cycles
    searched = False
    for _ in range(limit_cycles(params, 150e6)):
        codes = await loop.cycle()
        searched = searched or loop.step() == 1
        if codes["locked"] and searched:
            return loop.cycles - start
    return None


@cocotb.test()
async def unlock_relock(dut):
    params = parameters()
    loop = Loop(dut, params, 150e6, 41)
    await loop.start(auto=1, mode=0)
    first = await loop.until_locked(limit_cycles(params, 150e6))
    dac = loop.codes["dac"] if first else None
    # A 40 MHz jump is twice the acquisition gear's pull-in.
    loop.plant.offset_hz += 40e6
    lost = None
    for count in range(400):
        codes = await loop.cycle()
        if not codes["locked"]:
            lost = count
            break
    relock = await relock_after_search(loop, params)
    drops = await loop.hold(HOLD_CYCLES) if relock else None
    figures = {"lost_after": lost, "relock_cycles": relock, "dac_before": dac, "dac_after": loop.codes["dac"],
               "drops": drops, "hold_error_ps": getattr(loop, "hold_error_ps", None),
               "ref_lost_cycles": loop.ref_lost_cycles}
    passed = first is not None and lost is not None and relock is not None and dac == loop.codes["dac"] \
        and drops == 0 and loop.hold_error_ps <= HOLD_ERROR_PS and loop.ref_lost_cycles == 0
    assert record("unlock_relock", passed, **figures)


# PRESET START

@cocotb.test()
async def preset_start(dut):
    """The register path of the whole-loop transistor run: tracking from preset codes with its starting errors."""
    params = parameters()
    loop = Loop(dut, params, 150e6, 61)
    coarse, fine = model.settled_codes(params, 150e6)
    loop.plant.start_s = 0.0
    loop.plant.bias_code = float(PRESET_BIAS)
    lsb = fine_lsb_hz(loop.plant, coarse)
    loop.plant.offset_hz = model.DIVIDE * 150e6 - (loop.plant.dco_hz(coarse, fine, 0.0) + PRESET_FREQUENCY_LSB * lsb)
    # The reference edges are placed against the released divider, so that it lags by the phase error.
    loop.plant.ref_offset_s = params.release_offset_s(model.DIVIDE * 150e6) - PRESET_PHASE_S
    await loop.start(auto=0, mode=0, run_cal=0, loop_en=1, track=1, coarse=coarse, fine=fine, bias=PRESET_BIAS)
    cycles = await loop.until_locked(PRESET_LOCK_CYCLES)
    drops = await loop.hold(PRESET_HOLD_CYCLES) if cycles else None
    figures = {"coarse": coarse, "fine": fine, "lock_cycles": cycles, "drops": drops,
               "hold_error_ps": getattr(loop, "hold_error_ps", None), "unknown_outputs": loop.unknown,
               "ref_lost_cycles": loop.ref_lost_cycles}
    passed = cycles is not None and drops == 0 and loop.hold_error_ps <= HOLD_ERROR_PS and loop.unknown == 0 \
        and loop.ref_lost_cycles == 0
    assert record("preset_start", passed, **figures)


# DRIFT THROUGH HAND-OVERS

async def drift_until(loop, rate_hz, moves, window, errors):
    """Ramps the free-running frequency until the coarse code has moved `moves` times, then a quiet spell."""
    dut = loop.dut
    last = int(dut.coarse.value)
    count = 0
    drops = 0
    left = 0
    limit = int(300 / DRIFT_LSB_PER_CYCLE)
    for _ in range(limit):
        loop.plant.offset_hz += rate_hz
        codes = await loop.cycle()
        drops += not codes["locked"]
        if codes["coarse"] != last:
            count += 1
            last = codes["coarse"]
            left = window
            errors.append(0.0)
        if left:
            left -= 1
            errors[-1] = max(errors[-1], abs(loop.plant.error) * 1e12)
        if count == moves and not left:
            break
    drops += await loop.hold(HOLD_CYCLES)
    return count, drops


@cocotb.test()
async def drift_handover(dut):
    params = parameters()
    loop = Loop(dut, params, 150e6, 51)
    await loop.start(auto=1, mode=0)
    first = await loop.until_locked(limit_cycles(params, 150e6))
    start_coarse = int(dut.coarse.value)
    steps = band_steps(loop.plant)
    lsb = fine_lsb_hz(loop.plant, start_coarse)
    errors = []
    up, drops_up = await drift_until(loop, -DRIFT_LSB_PER_CYCLE * lsb, 2, HANDOVER_WINDOW, errors)
    top_coarse = int(dut.coarse.value)
    band_step_up = int(dut.band_step.value)
    down, drops_down = await drift_until(loop, DRIFT_LSB_PER_CYCLE * lsb, 2, HANDOVER_WINDOW, errors)
    worst = max(errors) if errors else None
    figures = {"start_coarse": start_coarse, "top_coarse": top_coarse, "end_coarse": int(dut.coarse.value),
               "moves_up": up, "moves_down": down, "drops": drops_up + drops_down,
               "band_step_up": band_step_up, "band_step_end": int(dut.band_step.value),
               "measured_steps": [round(steps[code], 1) for code in range(max(start_coarse - 1, 0),
                                                                           min(start_coarse + 3, 31))],
               "handover_errors_ps": [round(value, 2) for value in errors],
               "handover_error_ps": round(worst, 2) if worst is not None else None,
               "ref_lost_cycles": loop.ref_lost_cycles}
    passed = first is not None and up == 2 and down == 2 and top_coarse == start_coarse + 2 \
        and figures["end_coarse"] == start_coarse and figures["drops"] == 0 \
        and worst is not None and worst <= HANDOVER_LIMIT_PS and loop.ref_lost_cycles == 0
    assert record("drift_handover", passed, **figures)


# LOSS OF LOCK AFTER A HAND-OVER

@cocotb.test()
async def handover_loss(dut):
    """A frequency jump while the loop acquires again after a hand-over unlocks it and searches again."""
    params = parameters()
    loop = Loop(dut, params, 150e6, 91)
    await loop.start(auto=1, mode=0)
    first = await loop.until_locked(limit_cycles(params, 150e6))
    start_coarse = int(dut.coarse.value)
    rate = -DRIFT_LSB_PER_CYCLE * fine_lsb_hz(loop.plant, start_coarse)
    moved = False
    for _ in range(int(300 / DRIFT_LSB_PER_CYCLE)):
        loop.plant.offset_hz += rate
        codes = await loop.cycle()
        if codes["coarse"] != start_coarse:
            moved = True
            break
    acquiring = moved and not int(dut.tracking.value) and loop.codes["locked"] == 1
    loop.plant.offset_hz += JUMP_HZ
    lost = None
    gear = None
    for count in range(400):
        codes = await loop.cycle()
        if not codes["locked"]:
            lost = count + 1
            gear = int(dut.tracking.value)
            break
    relock = await relock_after_search(loop, params)
    drops = await loop.hold(HOLD_CYCLES) if relock else None
    figures = {"start_coarse": start_coarse, "handover_coarse": loop.codes["coarse"] if moved else None,
               "acquiring_at_jump": int(acquiring), "lost_after": lost, "tracking_at_loss": gear,
               "relock_cycles": relock, "drops": drops, "hold_error_ps": getattr(loop, "hold_error_ps", None),
               "ref_lost_cycles": loop.ref_lost_cycles}
    passed = first is not None and acquiring and lost is not None and lost <= HANDOVER_LOSS_CYCLES \
        and gear == 0 and relock is not None and drops == 0 and loop.hold_error_ps <= HOLD_ERROR_PS \
        and loop.ref_lost_cycles == 0
    assert record("handover_loss", passed, **figures)


# STOPPED REFERENCE

@cocotb.test()
async def reference_stop(dut):
    """A stopped reference raises ref_lost and drops the lock flag; once it returns the loop searches and locks."""
    params = parameters()
    f_ref = 150e6
    loop = Loop(dut, params, f_ref, 81)
    await loop.start(auto=1, mode=0)
    first = await loop.until_locked(limit_cycles(params, f_ref))
    before = await loop.hold(100) if first else None
    held = dict(loop.codes) if first else {}
    lost_ns, lock_seen, last_edge = await loop.stop_reference(STOP_NS)
    frozen = loop.read()
    codes_kept = all(frozen[name] == held.get(name) for name in ("coarse", "fine", "dac"))
    stopped_flags = {"ref_lost": frozen["ref_lost"], "locked": frozen["locked"]}
    loop.resume_reference(last_edge)
    cleared = None
    for count in range(20):
        codes = await loop.cycle()
        if codes["locked"]:
            lock_seen = True
        if not codes["ref_lost"]:
            cleared = count + 1
            break
    start = loop.cycles
    searched = False
    relock = None
    for _ in range(limit_cycles(params, f_ref)):
        codes = await loop.cycle()
        searched = searched or loop.step() == 1
        if codes["locked"] and searched:
            relock = loop.cycles - start
            break
    drops = await loop.hold(HOLD_CYCLES) if relock else None
    figures = {"ref_lost_ns": lost_ns, "limit_ns": round(REF_LOST_PERIODS * 1e9 / f_ref, 1),
               "lock_during_stop": int(lock_seen), "codes_kept": int(codes_kept), **stopped_flags,
               "cleared_after": cleared, "relock_cycles": relock, "dac_before": held.get("dac"),
               "dac_after": loop.codes["dac"], "drops_before": before, "drops": drops,
               "hold_error_ps": getattr(loop, "hold_error_ps", None), "ref_lost_cycles": loop.ref_lost_cycles}
    passed = first is not None and before == 0 and lost_ns is not None \
        and lost_ns <= figures["limit_ns"] and not lock_seen and codes_kept and stopped_flags == {"ref_lost": 1, "locked": 0} \
        and cleared is not None and cleared <= 8 and relock is not None and drops == 0 \
        and held.get("dac") == loop.codes["dac"] and loop.hold_error_ps <= HOLD_ERROR_PS and loop.ref_lost_cycles == 0
    assert record("reference_stop", passed, **figures)
