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
