import numpy as np
import pytest

from tidra import loop, measure


def test_reference_source_has_one_rising_edge_per_time():
    rises = [2e-9, 8.7e-9, 15.3e-9]
    line = loop.reference_source(rises, 6.6e-9, 1.2)[0]
    numbers = [float(word) for word in line[line.index("(") + 1:-1].split()]
    time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
    edges = measure.edge_times(time, level, 0.6)
    assert np.allclose(edges, np.array(rises) + 50e-12)
    falling = measure.edge_times(time, level, 0.6, rising=False)
    assert np.allclose(falling - edges, [3.35e-9, 3.3e-9, 3.3e-9])


def test_reference_edges_lead_the_divider_by_the_preset_error():
    period = loop.NOMINAL_PERIOD
    release = loop.FIRST_RISE + 4 * period
    div = release + 7.1e-9 + period * np.arange(4)
    delay = 60e-12
    ref_period = period * 0.9999
    rises = loop.reference_edges(release, div, delay, ref_period, 10)
    before = rises[rises <= release + 1e-15]
    assert np.allclose(np.diff(before), period)
    after = rises[rises > release + 1e-15]
    lead = loop.PHASE_ERROR_LSB * loop.TDC_LSB_S
    assert after[0] + delay == pytest.approx(div[0] - lead, abs=1e-15)
    assert np.allclose(np.diff(after), ref_period)


def test_reference_edges_skip_a_divider_edge_too_close_to_release():
    period = loop.NOMINAL_PERIOD
    release = loop.FIRST_RISE + 4 * period
    div = release + 2.0e-9 + period * np.arange(4)
    rises = loop.reference_edges(release, div, 50e-12, period, 5)
    after = rises[rises > release + 1e-15]
    assert after[0] + 50e-12 == pytest.approx(div[1] - loop.PHASE_ERROR_LSB * loop.TDC_LSB_S, abs=1e-15)


def test_code_bits_are_binary_and_little_endian():
    assert loop.code_bits("fine", 0b1000101, 7) == {
        "fine0": 1, "fine1": 0, "fine2": 1, "fine3": 0, "fine4": 0, "fine5": 0, "fine6": 1}
