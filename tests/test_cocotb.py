import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))

import harness  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXPECTED = ["cold_start_calibrated_150", "cold_start_calibrated_153", "cold_start_fallback_150", "drift_handover"]


def passed(**figures):
    return {"passed": True, **figures}


# RESULT SUMMARY

def test_worst_lock_time_is_the_largest_in_either_order():
    for first, second in ((9.5, 12.25), (12.25, 9.5)):
        records = {"cold_start_calibrated_150": passed(lock_us=first),
                   "cold_start_calibrated_153": passed(lock_us=second),
                   "cold_start_fallback_150": passed(lock_us=7.0),
                   "drift_handover": passed(handover_error_ps=18.5)}
        results = run.summarise(records, EXPECTED, [])
        assert results["lock_us"] == 12.25
        assert results["lock_fallback_us"] == 7.0
        assert results["handover_error_ps"] == 18.5
        assert results["failures"] == 0


def test_a_missing_case_or_figure_fails():
    records = {"cold_start_calibrated_150": passed(lock_us=9.5),
               "cold_start_calibrated_153": {"passed": False, "reason": "no lock within the limit"},
               "drift_handover": passed(handover_error_ps=18.5)}
    results = run.summarise(records, EXPECTED, [])
    assert results["failures"] == 2
    assert results["lock_us"] is None
    assert results["lock_fallback_us"] is None
    assert results["cases"]["cold_start_fallback_150"]["reason"] == "no result logged"


def test_a_crashed_test_fails_whatever_it_logged():
    records = {name: passed(lock_us=9.0, handover_error_ps=10.0) for name in EXPECTED}
    results = run.summarise(records, EXPECTED, ["test_closed_loop.drift_handover", "test_filter_copy: build failed"])
    assert results["cases"]["drift_handover"]["passed"] is False
    assert results["failures"] == 2


def test_failed_tests_read_from_the_results_file():
    assert run.failed_tests(CASES / "cocotb_results_failed.xml") == ["drift_handover"]
    with pytest.raises(ValueError):
        run.failed_tests(CASES / "cocotb_results_empty.xml")
    with pytest.raises(Exception):
        run.failed_tests(CASES / "cocotb_params_garbled.json")
    with pytest.raises(OSError):
        run.failed_tests(CASES / "absent.xml")


@pytest.mark.parametrize("params", [None, "absent.json", "cocotb_params_garbled.json"])
def test_a_missing_or_garbled_parameter_file_fails_before_any_simulation(params, tmp_path, monkeypatch):
    results_path = tmp_path / "results.json"
    monkeypatch.setenv("TIDRA_COCOTB_RESULTS", str(results_path))
    if params is None:
        monkeypatch.delenv("TIDRA_MODEL_PARAMS", raising=False)
    else:
        monkeypatch.setenv("TIDRA_MODEL_PARAMS", str(CASES / params))
    monkeypatch.setattr(run, "simulate", lambda *arguments: pytest.fail("simulated without parameters"))
    assert run.main() == 1
    results = json.loads(results_path.read_text())
    assert results["failures"] >= 1
    assert results["cases"]["parameters"]["passed"] is False
    assert results["lock_us"] is None


# PLANT HELPERS

class LinearPlant:
    """Bands 90 steps of 250 kHz apart and 250 kHz a fine code, 5 % steeper in band 1."""

    def dco_hz(self, coarse, fine, t):
        return 4.7e9 + coarse * 90 * 250e3 + fine * 250e3 * (1.05 if coarse == 1 else 1.0)


def test_frequency_at_extends_the_band_past_its_ends():
    plant = LinearPlant()
    assert harness.frequency_at(plant, 0, 40) == pytest.approx(4.7e9 + 40 * 250e3)
    assert harness.frequency_at(plant, 0, 140) == pytest.approx(4.7e9 + 140 * 250e3)
    assert harness.frequency_at(plant, 0, -12) == pytest.approx(4.7e9 - 12 * 250e3)
    assert harness.fine_lsb_hz(plant, 1) == pytest.approx(262.5e3)


def test_band_steps_are_in_the_lower_band_lsb():
    steps = harness.band_steps(LinearPlant())
    assert len(steps) == 31
    assert steps[0] == pytest.approx(90.0)
    assert steps[1] == pytest.approx(90.0 / 1.05)


class RunningPlant:
    """A plant at 4.8 GHz, 10 DCO cycles past its last divider edge."""

    def __init__(self, counting=True, frequency=4.8e9):
        self.frequency = frequency
        self.counting = counting
        self.phase = 10.0
        self.total = 1000.0
        self.time = 1e-6


def test_the_plant_runs_on_while_the_reference_is_stopped():
    plant = RunningPlant()
    harness.run_on(plant, 1e-9)
    assert plant.phase == pytest.approx(14.8)
    assert plant.total == pytest.approx(1004.8)
    assert plant.time == pytest.approx(1.001e-6)
    harness.run_on(plant, 5e-9)
    assert plant.phase == pytest.approx(14.8 + 24.0 - 32.0)


def test_a_divider_in_reset_keeps_its_phase():
    plant = RunningPlant(counting=False)
    harness.run_on(plant, 2e-9)
    assert plant.phase == 10.0
    assert plant.total == pytest.approx(1009.6)
    unstarted = RunningPlant(frequency=None)
    harness.run_on(unstarted, 2e-9)
    assert unstarted.phase == 10.0 and unstarted.total == 1000.0
