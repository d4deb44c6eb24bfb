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


def pre_run(release, div, delay):
    return loop.PreRun(4.8e9, release + 0.2e-9, release, div, delay)


def test_reference_edges_lead_the_divider_by_the_preset_error():
    period = loop.NOMINAL_PERIOD
    release = loop.FIRST_RISE + 4 * period
    div = release + 7.1e-9 + period * np.arange(4)
    delay = 60e-12
    ref_period = period * 0.9999
    lead = loop.PHASE_ERROR_LSB * loop.TDC_LSB_S
    rises = loop.reference_edges(pre_run(release, div, delay), ref_period, 10, lead)
    before = rises[rises <= release + 1e-15]
    assert np.allclose(np.diff(before), period)
    after = rises[rises > release + 1e-15]
    assert after[0] + delay == pytest.approx(div[0] - lead, abs=1e-15)
    assert np.allclose(np.diff(after), ref_period)


def test_reference_edges_can_lag_the_divider():
    period = loop.NOMINAL_PERIOD
    release = loop.FIRST_RISE + 4 * period
    div = release + 7.1e-9 + period * np.arange(4)
    rises = loop.reference_edges(pre_run(release, div, 60e-12), period, 5, -20e-12)
    after = rises[rises > release + 1e-15]
    assert after[0] + 60e-12 == pytest.approx(div[0] + 20e-12, abs=1e-15)


def test_reference_edges_skip_a_divider_edge_too_close_to_release():
    period = loop.NOMINAL_PERIOD
    release = loop.FIRST_RISE + 4 * period
    div = release + 2.0e-9 + period * np.arange(4)
    lead = loop.PHASE_ERROR_LSB * loop.TDC_LSB_S
    rises = loop.reference_edges(pre_run(release, div, 50e-12), period, 5, lead)
    after = rises[rises > release + 1e-15]
    assert after[0] + 50e-12 == pytest.approx(div[1] - lead, abs=1e-15)


def test_reference_edges_continue_the_divider_past_a_short_pre_run():
    period = loop.NOMINAL_PERIOD
    release = loop.FIRST_RISE + 4 * period
    div = np.array([release + 2.0e-9])
    lead = loop.PHASE_ERROR_LSB * loop.TDC_LSB_S
    pre = loop.PreRun(4.79e9, release + 0.2e-9, release, div, 50e-12)
    rises = loop.reference_edges(pre, period, 5, lead)
    after = rises[rises > release + 1e-15]
    assert after[0] + 50e-12 == pytest.approx(div[0] + 32 / 4.79e9 - lead, abs=1e-15)


def test_start_lag_reads_the_last_three_edges():
    rises = loop.FIRST_RISE + loop.NOMINAL_PERIOD * np.arange(8)
    starts = rises + np.array([373, 377, 379, 380, 380, 378, 381, 382]) * 1e-12
    assert loop.start_lag(rises, starts) == pytest.approx(381e-12, abs=1e-16)
    assert loop.start_lag(rises, starts[:-1]) == pytest.approx(380e-12, abs=1e-16)


def test_start_lag_fails_without_its_edges():
    rises = loop.FIRST_RISE + loop.NOMINAL_PERIOD * np.arange(8)
    with pytest.raises(loop.spice.SimulationError):
        loop.start_lag(rises, rises[:5] + 380e-12)
    with pytest.raises(loop.spice.SimulationError):
        loop.start_lag(rises, rises - 20e-12)


def test_window_frequency_from_the_open_run():
    period = 32 / 4.801e9
    first = 70e-9
    edges = first + 40e-12 + period * np.arange(-3, 12)
    assert loop.window_frequency(edges, first, 10) == pytest.approx(4.801e9, rel=1e-9)
    slower = np.concatenate([edges[:8], edges[8:] + 10e-12])
    assert loop.window_frequency(slower, first, 10) < 4.801e9


def test_window_frequency_needs_the_whole_window():
    period = 32 / 4.8e9
    edges = 70e-9 + period * np.arange(8)
    with pytest.raises(loop.measure.MeasureError):
        loop.window_frequency(edges, 70e-9, 10)


def test_code_bits_are_binary_and_little_endian():
    assert loop.code_bits("fine", 0b1000101, 7) == {
        "fine0": 1, "fine1": 0, "fine2": 1, "fine3": 0, "fine4": 0, "fine5": 0, "fine6": 1}


# LOGIC TRACE

def test_trace_values_at_the_nearest_clock_edge():
    rows = [{"time_ns": "100.10", "fine": "48"}, {"time_ns": "106.77", "fine": "52"},
            {"time_ns": "113.44", "fine": "50"}]
    edges = np.array([106.70e-9, 100.05e-9, 113.50e-9])
    assert list(loop.trace_at(rows, edges, "fine")) == [52, 48, 50]


def test_trace_without_a_nearby_edge_fails():
    rows = [{"time_ns": "100.10", "fine": "48"}]
    with pytest.raises(loop.spice.SimulationError):
        loop.trace_at(rows, np.array([105e-9]), "fine")
    with pytest.raises(ValueError):
        loop.trace_at([{"time_ns": "100.10", "fine": "x"}], np.array([100.1e-9]), "fine")


# MODEL HARNESS

CODES = loop.Codes(18, 48, 9)


def parameters():
    result = loop.model.Parameters()
    result.bias_reference = CODES.bias
    return result


def test_model_run_starts_at_the_first_error_and_holds_the_presets():
    errors = loop.model_errors(parameters(), 4.8e9 / 32, 4.8e9, CODES, 52e-12, 6)
    assert errors[0] == pytest.approx(52e-12, abs=1e-15)
    assert errors[1] == pytest.approx(52e-12, abs=1e-15)
    assert errors[2] == pytest.approx(52e-12, abs=1e-15)
    assert errors[3] < 50e-12


def test_model_run_drifts_with_a_slow_dco_until_the_loop_acts():
    f_dco = 4.8e9
    f_ref = (f_dco + 15 * 306.2e3) / 32
    errors = loop.model_errors(parameters(), f_ref, f_dco, CODES, 0.0, 4)
    drift = 32 / f_dco - 1 / f_ref
    assert errors[1] - errors[0] == pytest.approx(drift, rel=1e-3)
    assert errors[2] - errors[1] == pytest.approx(drift, rel=1e-3)


def test_model_comparison_of_the_model_with_itself_is_zero():
    f_dco = 4.8e9
    f_ref = (f_dco + 2 * 257e3) / 32
    errors = loop.model_errors(parameters(), f_ref, f_dco, CODES, 39e-12, 40)
    assert loop.model_comparison(parameters(), f_ref, f_dco, CODES, errors) == pytest.approx(0.0, abs=1e-9)
    drift = 32 / f_dco - 1 / f_ref
    held = errors[0] + drift * np.arange(errors.size)
    correction = errors - held
    assert loop.model_comparison(parameters(), f_ref, f_dco, CODES, held + 2 * correction) == pytest.approx(50)
    assert loop.model_comparison(parameters(), f_ref, f_dco, CODES, held - correction) == pytest.approx(200)


# BEHAVIOURAL DIVIDER FIT

def test_edge_gain_gives_the_rise_time_back():
    f_dco = 4.78e9
    gain = loop.edge_gain(112e-12, f_dco)
    time = np.linspace(-200e-12, 200e-12, 40001)
    value = 0.5 * (1 + np.tanh(gain * np.sin(2 * np.pi * f_dco * time / 32)))
    rise = loop.measure.rise_times(time, value, 0.1, 0.9)
    assert rise[0] == pytest.approx(112e-12, rel=1e-3)
    assert loop.edge_gain(56e-12, f_dco) == pytest.approx(2 * gain)


def test_edge_gain_needs_a_rise_time():
    with pytest.raises(loop.measure.MeasureError):
        loop.edge_gain(0.0, 4.8e9)


def test_presets_leave_room_for_the_corrections():
    assert set(loop.PRESETS) == {"typ", "slow", "fast"}
    for codes in loop.PRESETS.values():
        assert 0 <= codes.coarse <= 31
        assert 0 <= codes.bias <= 15
        assert 24 <= codes.fine <= 127 - 24


def test_whole_loop_deck_starts_at_the_preset_bias_code():
    text = (loop.spice.ROOT / "benches/loop_full.sp").read_text().lower()
    starts = [line for line in text.splitlines() if line.startswith(".ic")]
    for bit in range(4):
        assert any(f"v(code{bit})={{bias{bit}*vdd}}" in line for line in starts)


def test_whole_decks_restore_trtol_and_the_behavioural_settle_does_not():
    env = loop.Environment.__new__(loop.Environment)
    env.header, env.netlist = loop.Path("header.spice"), loop.Path("cells.spice")
    whole = env.deck("title", "loop_full.sp", {"track": 1}, ["tran 1p 10n"])
    behavioural = env.deck("title", "loop_full.sp", {"track": 1}, ["tran 1p 10n"], behavioural=loop.BEHAVIOURAL)
    assert whole.index("set xtrtol=7") < whole.index("tran 1p 10n")
    assert "xtrtol" not in behavioural
    assert "benches/behavioural/dco.sp" in behavioural and "benches/behavioural/dco.sp" not in whole


def test_open_run_ends_after_the_last_start_edge():
    rises = np.array([60e-9, 66.7e-9, 73.4e-9])
    assert loop.open_end(rises, 0.28e-9) == pytest.approx(73.4e-9 + 0.28e-9 + loop.READ_MARGIN, abs=1e-15)


def test_step_run_ends_after_the_trace_row_of_its_last_read_edge():
    period = 6.67e-9
    rises = 72.2e-9 + period * np.arange(loop.STEP_CYCLES + 1)
    end = loop.step_end(rises, period)
    assert end == pytest.approx(rises[-2] + period / 2 + loop.READ_MARGIN, abs=1e-15)
    assert rises[-2] + period / 2 < end < rises[-1]


def test_step_run_needs_an_unread_edge():
    with pytest.raises(ValueError):
        loop.step_end(np.array([72.2e-9]), 6.67e-9)
