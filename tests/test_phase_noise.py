import math

import numpy as np
import pytest

from tidra import phase_noise
from tidra.measure import MeasureError

F0 = 4.8e9
PERIOD = 1 / F0


def sine_with_step(step_rad, kick_time, cycles=40, points=64):
    time = np.arange(cycles * points) * PERIOD / points
    phase = 2 * math.pi * F0 * time + step_rad * (time >= kick_time)
    return time, np.sin(phase)


# PHASE STEP OF A KNOWN SINE

@pytest.mark.parametrize("step", [0.02, -0.02, 0.005])
def test_phase_jump_known_sine(step):
    kick = 12.3 * PERIOD
    time, wave = sine_with_step(step, kick)
    crossings = phase_noise.rising_zero_crossings(time, wave)
    jump, phase = phase_noise.phase_jump(crossings, kick)
    assert jump == pytest.approx(step, rel=0.02)
    assert phase == pytest.approx(2 * math.pi * 0.3, abs=0.02)


def test_phase_jump_sign_follows_advance():
    kick = 15.0 * PERIOD + 0.1 * PERIOD
    time, wave = sine_with_step(0.03, kick)
    early, _ = phase_noise.phase_jump(phase_noise.rising_zero_crossings(time, wave), kick)
    time, wave = sine_with_step(-0.03, kick)
    late, _ = phase_noise.phase_jump(phase_noise.rising_zero_crossings(time, wave), kick)
    assert early > 0 > late
    assert early - late == pytest.approx(0.06, rel=0.02)


def test_phase_jump_needs_crossings_around_kick():
    time, wave = sine_with_step(0.01, 2.5 * PERIOD)
    crossings = phase_noise.rising_zero_crossings(time, wave)
    with pytest.raises(MeasureError):
        phase_noise.phase_jump(crossings, 2.5 * PERIOD)
    with pytest.raises(MeasureError):
        phase_noise.phase_jump(crossings, 38.5 * PERIOD)


def test_garbled_crossings_fail():
    with pytest.raises(MeasureError):
        phase_noise.phase_jump([1e-9, 2e-9, float("nan"), 4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 9e-9, 1e-8, 1.1e-8, 1.2e-8],
                               5.5e-9)
    with pytest.raises(MeasureError):
        phase_noise.phase_jump(np.linspace(1e-8, 0, 20), 5e-9)
    with pytest.raises(MeasureError):
        phase_noise.rising_zero_crossings(np.linspace(0, 1e-9, 50), np.ones(50))


# ISF FIT

def test_isf_fit_and_rms():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 24))
    values = 0.2 + 1.0 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = phase_noise.fit_isf(phases, values, harmonics=3)
    assert coefficients[0] == pytest.approx(0.2, abs=1e-9)
    assert phase_noise.isf_rms(coefficients) == pytest.approx(math.sqrt(0.04 + 0.5 + 0.125), rel=1e-9)
    assert phase_noise.isf_value(coefficients, [0.0])[0] == pytest.approx(1.2, abs=1e-9)


def test_isf_fit_rejects_short_or_garbled_input():
    with pytest.raises(MeasureError):
        phase_noise.fit_isf(np.linspace(0, 6, 6), np.zeros(6), harmonics=3)
    with pytest.raises(MeasureError):
        phase_noise.fit_isf(np.linspace(0, 6, 20), np.r_[np.zeros(19), np.nan])
    with pytest.raises(MeasureError):
        phase_noise.fit_isf(np.linspace(0, 6, 20), np.zeros(19))


def test_kick_times_walk_through_cycle():
    times = phase_noise.kick_times(1e-9, PERIOD, 16, 8)
    phases = ((times - 1e-9) / PERIOD) % 1.0
    assert np.allclose(np.sort(phases), np.arange(16) / 16)


# PHASE NOISE FROM WEIGHTED NOISE

def test_white_noise_formula_against_time_domain():
    # A white current noise of known PSD, weighted by a periodic ISF and
    # integrated into phase. The phase PSD at a low offset must match the
    # formula, which would be off by 3 dB for a factor of 2 in either place.
    rng = np.random.default_rng(7)
    step = PERIOD / 16
    count = 2 ** 20
    psd_current = 1e-22
    current = rng.normal(0, math.sqrt(psd_current / (2 * step)), count)
    time = np.arange(count) * step
    isf = 1e11 * (0.3 + np.cos(2 * math.pi * F0 * time))
    phase = np.cumsum(isf * current) * step
    offset = 1e7
    spectrum = np.fft.rfft((phase - phase.mean()) * np.hanning(count))
    frequency = np.fft.rfftfreq(count, step)
    psd_phase = 2 * np.abs(spectrum) ** 2 * step / (count * np.mean(np.hanning(count) ** 2))
    band = (frequency > 0.5 * offset) & (frequency < 2 * offset)
    measured = np.mean(psd_phase[band] * frequency[band] ** 2) / offset ** 2
    weighted = np.mean(isf ** 2) * psd_current
    expected = 10 * math.log10(measured / 2)
    assert phase_noise.white_phase_noise_dbc(weighted, offset) == pytest.approx(expected, abs=1.0)


def test_pushing_known_answer():
    # 490 MHz/V and 3.6 nV/sqrt(Hz) on VB give about -118 dBc/Hz at 1 MHz.
    assert phase_noise.pushing_phase_noise_dbc(490e6, 3.6e-9 ** 2, 1e6) == pytest.approx(-118.1, abs=0.1)


def test_noise_inputs_must_be_positive_and_finite():
    with pytest.raises(MeasureError):
        phase_noise.white_phase_noise_dbc(0.0, 1e6)
    with pytest.raises(MeasureError):
        phase_noise.white_phase_noise_dbc(float("nan"), 1e6)
    with pytest.raises(MeasureError):
        phase_noise.pushing_phase_noise_dbc(490e6, -1e-18, 1e6)


def test_add_dbc_in_both_orders():
    assert phase_noise.add_dbc(-110, -120) == pytest.approx(-109.586, abs=1e-3)
    assert phase_noise.add_dbc(-120, -110) == pytest.approx(-109.586, abs=1e-3)


# ISF OF A SYNTHETIC KICKED RUN

def kicked_sine(isf_by_node, kicks, stop, points=64):
    time = np.arange(int(stop / PERIOD * points)) * PERIOD / points
    phase = 2 * math.pi * F0 * time
    shift = np.zeros_like(time)
    total = 0.0
    for node, when in kicks:
        theta = (2 * math.pi * F0 * when + total) % (2 * math.pi)
        step = phase_noise.KICK_CHARGE * isf_by_node[node](theta)
        total += step
        shift += step * (time >= when)
    wave = np.sin(phase + shift)
    return {"time": time, "v(cp)": wave / 2, "v(cn)": -wave / 2}


def test_isf_recovered_from_synthetic_kicks():
    isf_by_node = {"cp": lambda theta: 8e11 * math.cos(theta) - 1e11,
                   "ep": lambda theta: -3e11 * math.sin(theta)}
    count = 2 * phase_noise.KICKS_PER_NODE
    times = phase_noise.kick_times(10.37 * PERIOD, PERIOD, count, phase_noise.KICK_SPACING_CYCLES)
    kicks = [(phase_noise.KICK_NODES[index % 2], float(when)) for index, when in enumerate(times)]
    wave = kicked_sine(isf_by_node, kicks, times[-1] + 12 * PERIOD)
    fits, _ = phase_noise.isf_from_kicks(wave, kicks)
    assert fits["cp"][0] == pytest.approx(-1e11, abs=2e10)
    assert fits["cp"][1] == pytest.approx(8e11, rel=0.05)
    assert fits["ep"][2] == pytest.approx(-3e11, rel=0.05)
    assert phase_noise.node_isf(fits, "cn", [0.0])[0] == pytest.approx(-9e11, rel=0.05)


def test_kicked_run_without_its_columns_fails():
    with pytest.raises(MeasureError):
        phase_noise.isf_from_kicks({"time": np.arange(10.0), "v(cp)": np.zeros(10)}, [("cp", 1.0)])


# CALIBRATED CODE FROM TRIP READS

def test_comparator_read_at_half_supply():
    assert phase_noise.comparator_high(1.19, 1.2)
    assert not phase_noise.comparator_high(0.55, 1.2)
    assert phase_noise.comparator_high(0.65, 1.2)
    with pytest.raises(MeasureError):
        phase_noise.comparator_high(float("nan"), 1.2)
    with pytest.raises(MeasureError):
        phase_noise.comparator_high(0.6, 0.0)


def walk(trip_code, start):
    asked = []

    def tripped(code):
        asked.append(code)
        return code >= trip_code

    return phase_noise.lowest_tripping_code(tripped, start), asked


@pytest.mark.parametrize("start", [0, 3, 6, 7, 12, 15])
def test_walk_finds_lowest_tripping_code(start):
    code, asked = walk(6, start)
    assert code == 6
    assert 6 in asked and 5 in asked
    assert len(asked) == len(set(asked))


def test_walk_ends_at_the_ends():
    assert walk(0, 4)[0] == 0
    code, asked = walk(16, 9)
    assert code == phase_noise.FULL_SCALE
    assert asked[-1] == phase_noise.FULL_SCALE
    assert walk(16, 15) == (15, [15])
    with pytest.raises(MeasureError):
        walk(6, 16)
    with pytest.raises(MeasureError):
        walk(6, -1)


def test_trip_amplitude_known_answer_in_both_orders():
    below = {"swing_v": 0.694, "over_v": -11.77e-3}
    above = {"swing_v": 0.782, "over_v": 3.51e-3}
    assert phase_noise.trip_amplitude(below, above) == pytest.approx(0.7618, abs=5e-4)
    assert phase_noise.trip_amplitude(above, below) == pytest.approx(0.7618, abs=5e-4)
    # Both reads above VREF: the line is carried down to VREF.
    high = {"swing_v": 0.80, "over_v": 8e-3}
    assert phase_noise.trip_amplitude(above, high) == pytest.approx(0.782 - 3.51e-3 * 0.018 / 4.49e-3, abs=1e-6)


def test_trip_amplitude_rejects_flat_falling_or_garbled_reads():
    read = {"swing_v": 0.70, "over_v": -5e-3}
    with pytest.raises(MeasureError):
        phase_noise.trip_amplitude(read, dict(read))
    with pytest.raises(MeasureError):
        phase_noise.trip_amplitude(read, {"swing_v": 0.78, "over_v": -9e-3})
    with pytest.raises(MeasureError):
        phase_noise.trip_amplitude(read, {"swing_v": float("nan"), "over_v": 2e-3})
    with pytest.raises(KeyError):
        phase_noise.trip_amplitude(read, {"swing_v": 0.78})


def test_trip_figures_around_the_code():
    reads = {5: {"swing_v": 0.694, "over_v": -11.77e-3, "tripped": False},
             6: {"swing_v": 0.782, "over_v": 3.51e-3, "tripped": True}}
    figures = phase_noise.trip_figures(reads, 6)
    assert figures["cal_swing_v"] == 0.782
    assert figures["cal_over_vref_mv"] == pytest.approx(3.51)
    assert figures["below_over_vref_mv"] == pytest.approx(-11.77)
    assert figures["detector_trip_v"] == pytest.approx(0.7618, abs=5e-4)
    assert "detector_trip_v" not in phase_noise.trip_figures(reads, 5)
    with pytest.raises(MeasureError):
        phase_noise.trip_figures(reads, 7)


# PUSHING ON VB AND ON THE RAIL

def pushed(frequency, vb, rail, vb_pushing=-490e6, rail_pushing=60e6):
    return (frequency + vb_pushing * (vb - 0.95) + rail_pushing * (rail - 0.89), vb, rail)


def test_pushing_pair_separates_the_two_nodes():
    # Each push also moves the other node, which a plain ratio would fold in.
    nominal = pushed(4.8e9, 0.95, 0.89)
    vb_run = pushed(4.8e9, 0.953, 0.8895)
    rail_run = pushed(4.8e9, 0.9506, 0.862)
    vb, rail = phase_noise.pushing_pair(nominal, vb_run, rail_run)
    assert vb == pytest.approx(-490e6, rel=1e-6)
    assert rail == pytest.approx(60e6, rel=1e-6)
    vb, rail = phase_noise.pushing_pair(nominal, pushed(4.8e9, 0.953, 0.8895, 346e6, -19e6),
                                        pushed(4.8e9, 0.9506, 0.862, 346e6, -19e6))
    assert vb == pytest.approx(346e6, rel=1e-6)
    assert rail == pytest.approx(-19e6, rel=1e-6)


def test_pushing_pair_rejects_runs_that_do_not_push():
    nominal = pushed(4.8e9, 0.95, 0.89)
    with pytest.raises(MeasureError):
        phase_noise.pushing_pair(nominal, pushed(4.8e9, 0.95, 0.89), pushed(4.8e9, 0.9506, 0.862))
    with pytest.raises(MeasureError):
        phase_noise.pushing_pair(nominal, pushed(4.8e9, 0.953, 0.8895), pushed(4.8e9, 0.9506, 0.89))
    with pytest.raises(MeasureError):
        phase_noise.pushing_pair(nominal, pushed(4.8e9, 0.953, 0.86), pushed(4.8e9, 0.956, 0.83))
    with pytest.raises(MeasureError):
        phase_noise.pushing_pair(nominal, (float("nan"), 0.953, 0.89), pushed(4.8e9, 0.9506, 0.862))
    with pytest.raises(MeasureError):
        phase_noise.pushing_pair(nominal, (4.8e9, 0.953), pushed(4.8e9, 0.9506, 0.862))


# PHASE NOISE BY SOURCE

def test_rail_part_known_answer():
    # 152 nV/sqrt(Hz) on the rail at 97 MHz/V give about -99.6 dBc/Hz at 1 MHz.
    assert phase_noise.pushing_phase_noise_dbc(97e6, 152e-9 ** 2, 1e6) == pytest.approx(-99.64, abs=0.02)
    assert phase_noise.pushing_phase_noise_dbc(-97e6, 152e-9 ** 2, 1e6) == pytest.approx(-99.64, abs=0.02)


def test_source_parts_known_answer():
    weighted = 2 * (2 * math.pi * 1e6) ** 2 * 10 ** (-10.8)
    parts = phase_noise.source_parts(weighted, {"vb": 490e6, "rail": 97e6},
                                     {"vb": 3.6e-9 ** 2, "rail": 152e-9 ** 2}, 1e6)
    assert parts["core"] == pytest.approx(-108.0, abs=1e-6)
    assert parts["vb"] == pytest.approx(-118.1, abs=0.1)
    assert parts["rail"] == pytest.approx(-99.64, abs=0.02)
    assert parts["total"] == pytest.approx(phase_noise.add_dbc(-108.0, parts["vb"], parts["rail"]), abs=1e-9)
    assert parts["total"] == pytest.approx(-98.99, abs=0.01)


def test_source_parts_counts_each_source_once():
    # Doubling the rail noise voltage must lift only the rail part, by 6 dB.
    base = phase_noise.source_parts(1e3, {"vb": 346e6, "rail": 50e6}, {"vb": 7.2e-9 ** 2, "rail": 150e-9 ** 2}, 1e6)
    doubled = phase_noise.source_parts(1e3, {"vb": 346e6, "rail": 50e6}, {"vb": 7.2e-9 ** 2, "rail": 300e-9 ** 2},
                                       1e6)
    assert doubled["rail"] - base["rail"] == pytest.approx(6.02, abs=0.01)
    assert doubled["core"] == base["core"] and doubled["vb"] == base["vb"]


def test_source_parts_needs_every_source():
    with pytest.raises(MeasureError):
        phase_noise.source_parts(1e3, {"vb": 346e6}, {"vb": 7.2e-9 ** 2, "rail": 150e-9 ** 2}, 1e6)
    with pytest.raises(MeasureError):
        phase_noise.source_parts(1e3, {"vb": 346e6, "rail": 50e6}, {"vb": 7.2e-9 ** 2}, 1e6)
    with pytest.raises(MeasureError):
        phase_noise.source_parts(1e3, {"vb": 346e6, "rail": 50e6}, {"vb": 7.2e-9 ** 2, "rail": 0.0}, 1e6)


# WINDOW LEVELS

def levels_wave(frequency, vb, rail, cycles=60, points=64):
    time = np.arange(cycles * points) / (frequency * points)
    wave = np.sin(2 * math.pi * frequency * time)
    return {"time": time, "v(cp)": wave / 2, "v(cn)": -wave / 2, "v(vb)": np.full_like(time, vb),
            "v(vdco)": np.full_like(time, rail)}


def test_window_levels_known_answer():
    frequency, vb, rail = phase_noise.window_levels(levels_wave(4.79e9, 0.958, 0.891), 2e-9, 10e-9)
    assert frequency == pytest.approx(4.79e9, rel=1e-6)
    assert vb == pytest.approx(0.958) and rail == pytest.approx(0.891)


def test_window_levels_without_the_rail_fails():
    wave = levels_wave(4.79e9, 0.958, 0.891)
    del wave["v(vdco)"]
    with pytest.raises(MeasureError):
        phase_noise.window_levels(wave, 2e-9, 10e-9)
    with pytest.raises(MeasureError):
        phase_noise.window_levels(levels_wave(4.79e9, 0.958, 0.891), 12.2e-9, 12.5e-9)


# THE MODEL'S USE OF THE ESTIMATE

def test_model_reads_the_locked_rail_pushing():
    from tidra import blocks
    estimate = {"pushing_mhz_per_v": 342.5, "rail_pushing_mhz_per_v": -3.49}
    assert blocks.locked_pushing(estimate, "rail_pushing_mhz_per_v") == pytest.approx(-3.49e6, rel=1e-12)
    assert blocks.locked_pushing(estimate) == pytest.approx(342.5e6, rel=1e-12)
    with pytest.raises(MeasureError):
        blocks.locked_pushing({"pushing_mhz_per_v": 342.5}, "rail_pushing_mhz_per_v")
