import numpy as np
import pytest

from tidra import measure


def square(frequency, delay, stop, step=1e-12, high=0.9):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    value = np.where((time >= delay) & (phase < 0.5), high, 0.0)
    return time, value


def sine(frequency, stop, step=1e-12, amplitude=0.4, offset=0.9):
    time = np.arange(0.0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


# EDGES AND FREQUENCY

def test_rising_edges_of_a_sine():
    time, value = sine(4.8e9, 5e-9)
    edges = measure.edge_times(time, value, 0.9, rising=True)
    assert edges[1] - edges[0] == pytest.approx(1 / 4.8e9, abs=0.05e-12)
    assert edges[0] == pytest.approx(1 / 4.8e9, abs=0.05e-12)
    assert measure.frequency(edges) == pytest.approx(4.8e9, rel=1e-5)


def test_falling_edges_sit_half_a_period_later():
    time, value = sine(4.8e9, 5e-9)
    rising = measure.edge_times(time, value, 0.9, rising=True)
    falling = measure.edge_times(time, value, 0.9, rising=False)
    assert falling[0] == pytest.approx(0.5 / 4.8e9, abs=0.05e-12)
    assert falling[1] - rising[0] == pytest.approx(0.5 / 4.8e9, abs=0.05e-12)


def test_frequency_is_not_doubled_by_both_edges():
    time, value = square(150e6, 1e-9, 60e-9)
    edges = measure.edge_times(time, value, 0.45)
    assert measure.frequency(edges) == pytest.approx(150e6, rel=1e-4)


def test_one_edge_gives_no_frequency():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0, 1, 2], [0, 1], 0.5)


# PHASE ERROR

def test_late_divider_gives_a_positive_error():
    ref = np.arange(10) * 6.667e-9
    div = ref + 40e-12
    _, error = measure.phase_errors(ref, div)
    assert np.allclose(error, 40e-12)


def test_early_divider_gives_a_negative_error():
    ref = np.arange(10) * 6.667e-9
    div = ref - 25e-12
    _, error = measure.phase_errors(ref, div)
    assert np.allclose(error, -25e-12)


def test_reference_edges_without_a_divider_edge_are_dropped():
    ref = np.arange(10) * 6.667e-9
    div = ref[4:] + 10e-12
    times, error = measure.phase_errors(ref, div)
    assert times[0] == pytest.approx(ref[4])
    assert error.size == 6


def test_phase_errors_need_ordered_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([2e-9, 1e-9, 3e-9], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [1e-9])


# LOCK FLAG

def flag(high_from, high_to, stop=1e-6, step=1e-10):
    time = np.arange(0.0, stop, step)
    return time, np.where((time >= high_from) & (time < high_to), 1.2, 0.0)


def test_flag_held_to_the_end_counts_its_cycles():
    ref = np.arange(1, 150) * 6.667e-9
    time, value = flag(500e-9, 2e-6)
    held = measure.held_cycles(ref, time, value, 0.6)
    assert held == np.count_nonzero(ref >= 500e-9)
    assert measure.locked(ref, time, value, 0.6, 64) == 1
    assert measure.locked(ref, time, value, 0.6, held + 1) == 0


def test_flag_lost_before_the_end_is_not_lock():
    ref = np.arange(1, 150) * 6.667e-9
    time, value = flag(100e-9, 900e-9)
    assert measure.held_cycles(ref, time, value, 0.6) == 0
    assert measure.locked(ref, time, value, 0.6, 64) == 0


def test_flag_that_dropped_once_counts_from_the_drop():
    ref = np.arange(1, 150) * 6.667e-9
    time, value = flag(100e-9, 2e-6)
    value[(time > 600e-9) & (time < 610e-9)] = 0.0
    assert measure.held_cycles(ref, time, value, 0.6) == np.count_nonzero(ref > 610e-9)


def test_lock_needs_reference_edges():
    time, value = flag(0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.held_cycles([], time, value, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.held_cycles([5e-6], time, value, 0.6)


# POWER

def test_power_of_a_steady_load():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -10e-3)
    assert measure.mean_power(time, current, 1.2, 20e-9, 80e-9) == pytest.approx(12e-3)


def test_power_counts_narrow_spikes():
    time = np.array([0, 10e-9, 10.001e-9, 10.002e-9, 20e-9])
    current = np.array([0, 0, -1.0, 0, 0])
    charge = 1.0 * 1e-12
    assert measure.mean_power(time, current, 1.0, 0, 20e-9) == pytest.approx(charge / 20e-9)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.zeros_like(time), 1.2, 50e-9, 200e-9)


# WANDER

def test_peak_to_peak_reads_only_the_window():
    times = np.arange(10) * 6.667e-9
    values = np.array([50, -40, 3, 7, -2, 5, 1, 4, -1, 6]) * 1e-12
    assert measure.window_peak_to_peak(times, values, times[4], times[-1]) == pytest.approx(8e-12)
    assert measure.window_peak_to_peak(times, values, times[0], times[-1]) == pytest.approx(90e-12)


def test_peak_to_peak_takes_the_extremes_in_either_order():
    times = np.arange(4) * 1e-9
    rising = np.array([0, -3, 9, 2]) * 1e-12
    assert measure.window_peak_to_peak(times, rising, 0, 3e-9) == pytest.approx(12e-12)
    assert measure.window_peak_to_peak(times, rising[::-1], 0, 3e-9) == pytest.approx(12e-12)


def test_peak_to_peak_needs_two_values_and_clean_input():
    times = np.arange(4) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.window_peak_to_peak(times, np.zeros(4), 2.5e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_peak_to_peak(times, [0, 1, float("nan"), 2], 0, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_peak_to_peak(times, [0, 1], 0, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_peak_to_peak(times, np.zeros(4), 3e-9, 1e-9)


# CORRECTION AND MODEL AGREEMENT

def test_correction_removes_the_open_loop_drift():
    drift = 5e-12
    cycles = np.arange(8)
    held = 40e-12 + drift * cycles
    assert np.allclose(measure.correction(held, drift), 0)
    pulled = held - 2e-12 * cycles
    assert np.allclose(measure.correction(pulled, drift), -2e-12 * cycles)


def test_correction_keeps_the_sign_of_the_drift():
    errors = np.array([0, 5, 10, 15]) * 1e-12
    assert np.allclose(measure.correction(errors, -5e-12), [0, 10e-12, 20e-12, 30e-12])
    assert np.allclose(measure.correction(errors, 10e-12), [0, -5e-12, -10e-12, -15e-12])


def test_correction_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.correction([1e-12], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.correction([1e-12, float("nan")], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.correction([1e-12, 2e-12], float("inf"))


def test_model_error_is_a_share_of_the_final_correction():
    transistor = np.array([0, -10, -20, -30, -40]) * 1e-12
    model = np.array([0, -12, -21, -31, -38]) * 1e-12
    assert measure.model_error_pct(transistor, model) == pytest.approx(5.0)
    assert measure.model_error_pct(transistor, 2 * transistor) == pytest.approx(100.0)
    assert measure.model_error_pct(transistor, -transistor) == pytest.approx(200.0)


def test_model_error_takes_the_worst_cycle_in_either_order():
    transistor = np.array([0, -10, -20, -30, -40]) * 1e-12
    early = np.array([0, -16, -20, -31, -40]) * 1e-12
    late = np.array([0, -11, -20, -30, -46]) * 1e-12
    assert measure.model_error_pct(transistor, early) == pytest.approx(15.0)
    assert measure.model_error_pct(transistor, late) == pytest.approx(15.0)


def test_model_error_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([0, -1e-12], [0])
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([0, 0], [0, 1e-12])
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([0, -1e-12], [0, float("nan")])


# DIVIDER COUNT

def test_cycle_counts_of_a_divide_by_32():
    clock = np.arange(400) / 4.8e9 + 1e-12
    div = clock[5::32][:10] + 30e-12
    assert list(measure.cycle_counts(clock, div)) == [32] * 9


def test_cycle_counts_show_a_slip_either_way():
    clock = np.arange(400) / 4.8e9
    picks = np.array([5, 37, 70, 101, 133]) + 0.5
    div = picks / 4.8e9
    assert list(measure.cycle_counts(clock, div)) == [32, 33, 31, 32]


def test_cycle_counts_refuse_garbled_input():
    clock = np.arange(100) / 4.8e9
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(clock, [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(clock, [5e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(clock[:10], [1e-9, 8e-9])


# EDGE RATE

def ramps(rise, period=1e-9, count=4, step=1e-12):
    time = np.arange(0.0, count * period, step)
    phase = time % period
    value = np.clip(phase / rise, 0, 1) * np.where(phase < period / 2, 1.0, 0.0)
    return time, value


def test_rise_time_of_a_linear_ramp():
    time, value = ramps(100e-12)
    assert np.allclose(measure.rise_times(time, value, 0.1, 0.9), 80e-12, atol=0.5e-12)
    time, value = ramps(200e-12)
    assert np.allclose(measure.rise_times(time, value, 0.1, 0.9), 160e-12, atol=0.5e-12)


def test_rise_time_ignores_falling_edges():
    time, value = ramps(100e-12)
    assert measure.rise_times(time, value, 0.1, 0.9).size == 4


def test_rise_time_refuses_levels_it_cannot_read():
    time, value = ramps(100e-12)
    with pytest.raises(measure.MeasureError):
        measure.rise_times(time, value, 0.9, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.rise_times(time, value, 0.1, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.rise_times(time[:10], value[:9], 0.1, 0.9)
