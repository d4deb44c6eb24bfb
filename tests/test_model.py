import json
from pathlib import Path

import numpy as np
import pytest

from tidra import model


def test_parameters_round_trip_through_json(tmp_path):
    parameters = model.Parameters(corner="slow", sign_s=1.5e-12)
    path = tmp_path / "p.json"
    parameters.to_json(path)
    back = model.Parameters.from_json(path)
    assert back == parameters
    assert model.Parameters.from_json(parameters.to_json()) == parameters


def test_parameters_refuse_a_missing_or_unknown_field(tmp_path):
    values = json.loads(model.Parameters().to_json())
    del values["lead_s"]
    with pytest.raises(ValueError, match="missing"):
        model.Parameters.from_json(json.dumps(values))
    values = json.loads(model.Parameters().to_json())
    values["fine_gain"] = 1
    with pytest.raises(ValueError, match="unknown"):
        model.Parameters.from_json(json.dumps(values))
    with pytest.raises(FileNotFoundError):
        model.Parameters.from_json(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{ corner: typ")
    with pytest.raises(json.JSONDecodeError):
        model.Parameters.from_json(tmp_path / "garbled.json")


def test_parameters_refuse_thresholds_out_of_order():
    with pytest.raises(ValueError, match="order"):
        model.Parameters(lead_s=[15e-12, 14e-12, 45e-12, 60e-12]).check()
    with pytest.raises(ValueError, match="order"):
        model.Parameters(sign_s=20e-12).check()


def test_tdc_error_matches_the_controller():
    assert model.tdc_error(0b000000001) == 1
    assert model.tdc_error(0b000011111) == 5
    assert model.tdc_error(0b000000000) == -1
    assert model.tdc_error(0b111100000) == -5
    assert model.tdc_error(0b000100000) == -2
    assert model.tdc_error(0b000000011) == 2


def test_therm_bin_splits_the_fine_code():
    assert model.therm_bin(0) == (0, 0)
    assert model.therm_bin(0x35) == (0b0000111, 5)
    assert model.therm_bin(127) == (0x7F, 15)


def quiet_plant(**changes):
    parameters = model.Parameters(**changes)
    plant = model.Plant(parameters, 150e6, seed=1, noise=False)
    return parameters, plant


def test_plant_reads_a_late_divider_as_a_positive_code():
    parameters, plant = quiet_plant(code_delay_s=0.0)
    coarse, fine = 16, 64
    plant.lock_in(coarse, fine)
    plant.offset_hz = 32 * 150e6 - plant.dco_hz(coarse, fine, 0.0)
    plant.lock_in(coarse, fine)
    errors = []
    for lead in (22e-12, -22e-12, 50e-12, -50e-12, 80e-12):
        plant.ref_offset_s = -lead
        word, _ = plant.cycle(coarse, fine, 15, 0, 0)
        errors.append(model.tdc_error(word))
    assert errors == [2, -2, 4, -4, 5]


def test_plant_frequency_offset_walks_the_phase_by_one_lsb_a_cycle():
    parameters, plant = quiet_plant(code_delay_s=0.0)
    coarse, fine = 16, 64
    plant.offset_hz = 32 * 150e6 - plant.dco_hz(coarse, fine, 0.0)
    plant.lock_in(coarse, fine)
    plant.cycle(coarse, fine, 15, 0, 0)
    before = plant.error
    plant.cycle(coarse, fine - 4, 15, 0, 0)
    plant.cycle(coarse, fine - 4, 15, 0, 0)
    # four fine LSB low for one period: the divider falls late by 4 * lsb * T / f
    expected = 4 * parameters.fine_lsb_hz / (32 * 150e6) ** 2 * 32
    assert plant.error - before == pytest.approx(expected, rel=0.02)


def test_plant_without_divider_edges_saturates_high():
    _, plant = quiet_plant()
    word, comparator = plant.cycle(16, 64, 15, 1, 0)
    assert model.tdc_error(word) == 5
    assert comparator == 0


def test_plant_search_subtracts_the_replica_delay():
    parameters, plant = quiet_plant(code_delay_s=0.0, replica_s=30e-12)
    plant.offset_hz = 32 * 150e6 - plant.dco_hz(16, 64, 0.0)
    plant.lock_in(16, 64)
    word, _ = plant.cycle(16, 64, 15, 0, 1)
    assert model.tdc_error(word) == -2


def released_plant(**changes):
    parameters, plant = quiet_plant(code_delay_s=0.0, **changes)
    plant.offset_hz = 32 * 150e6 - plant.dco_hz(16, 64, 0.0)
    plant.lock_in(16, 64)
    plant.cycle(16, 64, 15, 1, 0)
    plant.cycle(16, 64, 15, 0, 0)
    return parameters, plant


@pytest.mark.parametrize("lag, code", [(39e-12, 3), (-39e-12, -3)])
def test_plant_wraps_after_the_reference_is_placed_on_an_early_divider(lag, code):
    # first DIV edge 14.3 DCO cycles after release, as the transistor divider at fast
    parameters, plant = released_plant(release_s=-3.69e-9, release_cycles=32)
    plant.ref_offset_s = parameters.release_s - lag
    word, _ = plant.cycle(16, 64, 15, 0, 0)
    assert model.tdc_error(word) == code
    assert plant.error == pytest.approx(lag, abs=1e-15)


def test_plant_wraps_the_search_sign_after_the_replica_delay():
    period = 1 / 150e6
    parameters, plant = released_plant(release_s=-3.0e-9, release_cycles=32, replica_s=period - 3.0e-9 - 22e-12)
    word, _ = plant.cycle(16, 64, 15, 0, 1)
    assert model.tdc_error(word) == 2
    parameters, plant = released_plant(release_s=-3.0e-9, release_cycles=32, replica_s=period - 3.0e-9 + 22e-12)
    word, _ = plant.cycle(16, 64, 15, 0, 1)
    assert model.tdc_error(word) == -2


def test_plant_search_released_on_the_falling_edge_reads_only_the_circuit_delay():
    # release 16 DCO cycles and 264 ps after the falling edge, START replica 240 ps
    parameters, plant = quiet_plant(code_delay_s=0.0, release_s=264e-12, release_cycles=16, replica_s=240e-12)
    plant.offset_hz = 32 * 150e6 - plant.dco_hz(16, 64, 0.0)
    plant.lock_in(16, 64)
    plant.cycle(16, 64, 15, 1, 1)
    plant.cycle(16, 64, 15, 1, 1, div_rst_late=0)
    for _ in range(4):
        plant.cycle(16, 64, 15, 0, 1)
    assert plant.error == pytest.approx(24e-12, abs=1e-15)


def test_plant_search_count_scales_with_the_dco_period():
    # a DCO 0.1 % slow reads late by the half-period count, M - 1/2 periods
    parameters, plant = quiet_plant(code_delay_s=0.0, release_s=0.0, release_cycles=16, replica_s=0.0)
    plant.offset_hz = 32 * 150e6 * 0.999 - plant.dco_hz(16, 64, 0.0)
    plant.lock_in(16, 64)
    plant.cycle(16, 64, 15, 1, 1)
    plant.cycle(16, 64, 15, 1, 1, div_rst_late=0)
    cycles = 4
    for _ in range(cycles):
        plant.cycle(16, 64, 15, 0, 1)
    period = 1 / 150e6
    assert plant.error == pytest.approx((cycles - 0.5) * period * (1 / 0.999 - 1), rel=1e-6)


def test_plant_rising_release_keeps_the_loop_offset():
    parameters, plant = quiet_plant(code_delay_s=0.0, release_s=100e-12, release_cycles=28)
    plant.offset_hz = 32 * 150e6 - plant.dco_hz(16, 64, 0.0)
    plant.lock_in(16, 64)
    plant.cycle(16, 64, 15, 1, 0)
    plant.cycle(16, 64, 15, 0, 0)
    plant.cycle(16, 64, 15, 0, 0)
    assert plant.error == pytest.approx(parameters.release_offset_s(32 * 150e6), abs=1e-15)
    assert parameters.release_offset_s(32 * 150e6) == pytest.approx(100e-12 - 4 / 4.8e9)


def test_plant_reset_from_the_falling_edge_stops_the_divider():
    parameters, plant = quiet_plant(code_delay_s=0.0)
    plant.lock_in(16, 64)
    plant.cycle(16, 64, 15, 0, 1, div_rst_late=1)
    word, _ = plant.cycle(16, 64, 15, 1, 1)
    assert model.tdc_error(word) == 5


def test_plant_reads_the_nearest_divider_edge_either_side_of_half_a_period():
    period = 1 / 150e6
    _, plant = released_plant(release_s=-(period / 2 - 50e-12), release_cycles=32)
    plant.cycle(16, 64, 15, 0, 0)
    assert plant.error == pytest.approx(-(period / 2 - 50e-12), abs=1e-15)
    _, plant = released_plant(release_s=-(period / 2 + 50e-12), release_cycles=32)
    plant.cycle(16, 64, 15, 0, 0)
    assert plant.error == pytest.approx(period / 2 - 50e-12, abs=1e-15)


def test_comparator_trips_only_above_the_threshold():
    amplitude = [0.5 + 0.02 * code for code in range(16)]
    _, plant = quiet_plant(amplitude_v=amplitude, trip_v=0.71, amplitude_band_slope=0.0, detector_tau_s=1e-12,
                           vb_tau_s=1e-12)
    plant.lock_in(16, 64)
    bits = []
    for code in (12, 8, 12, 10, 11):
        plant.cycle(16, 64, code, 0, 0)
        bits.append(plant.cycle(16, 64, code, 0, 0)[1])
    assert bits == [1, 0, 1, 0, 1]


def test_filter_copy_tracking_gains():
    copy = model.FilterCopy()
    copy.load(10, 64, True)
    assert copy.step(1) == (10, 64)       # 13/128 LSB through the sigma-delta
    assert (copy.integ, copy.sd_acc) == ((64 << 10) + 1, 105)
    assert copy.step(3) == (10, 80)       # 16 LSB, and 3/8 into the integrator
    assert copy.integ == (64 << 10) + 385
    assert copy.step(-5) == (10, 32)      # -32 LSB, and still 3/8
    assert (copy.integ, copy.sd_acc) == ((64 << 10) + 1, 491)
    assert copy.step(-4) == (10, 40)      # -24 LSB, and the modulator carries
    assert (copy.integ, copy.sd_acc) == ((64 << 10) - 383, 108)


def test_filter_copy_acquisition_enters_tracking_after_sixteen_sign_flips():
    copy = model.FilterCopy()
    copy.load(10, 64, False)
    copy.step(3)
    assert copy.fine == 64 + 24           # 8 LSB a code, integrator 3/8
    assert copy.integ == (64 << 10) + 384
    for _ in range(20):
        copy.step(1)                      # one sign only: not counted
    assert not copy.tracking and copy.settle_count == 0
    for index in range(15):
        copy.step(-1 if index % 2 == 0 else 1)
        assert not copy.tracking
    copy.step(1)
    assert copy.tracking


def flip(copy):
    copy.step(1 if copy.last_negative else -1)


def settle_after_handover(copy, integer, after=127):
    for _ in range(16):
        flip(copy)
    assert copy.tracking
    for _ in range(after):
        flip(copy)
        assert copy.band_step == 84
    copy.integ = integer << 10
    copy.step(1)


def test_filter_copy_hands_over_and_refines_the_band_step():
    copy = model.FilterCopy()
    copy.load(10, 119, True)
    copy.integ = (120 << 10) - 1
    coarse, _ = copy.step(1)
    assert coarse == 11 and copy.handover and not copy.tracking
    assert copy.integ == (120 << 10) - (84 << 10)
    assert copy.landing == 36 and copy.refine_up
    settle_after_handover(copy, 41)       # the loop settled 5 LSB above the landing point
    assert copy.band_step == 84 - 5 and not copy.refine_pending


def test_filter_copy_hands_over_downward_and_clamps_the_step():
    copy = model.FilterCopy()
    copy.load(10, 8, True)
    copy.integ = 8 << 10
    coarse, _ = copy.step(-5)
    assert coarse == 9 and not copy.refine_up
    assert copy.landing == 91
    settle_after_handover(copy, 115)     # 24 LSB past the landing point, beyond STEP_MAX
    assert copy.band_step == 104


def test_filter_copy_holds_when_disabled():
    copy = model.FilterCopy()
    copy.load(3, 50, True)
    assert copy.step(5, enable=False) == (3, 50)
    assert copy.integ == 50 << 10


def test_filter_copy_refuses_an_error_wider_than_its_port():
    with pytest.raises(ValueError):
        model.FilterCopy().step(9)


def test_locked_loop_holds_and_a_phase_step_is_corrected():
    parameters = model.Parameters()
    errors, fine = model.step_response(parameters, "phase", 40e-12, 80, settle=600)
    assert abs(np.mean(errors[:10])) < 3e-12
    assert errors[10] == pytest.approx(40e-12, abs=4e-12)
    assert abs(np.mean(errors[-20:])) < 20e-12
    assert fine[12] > fine[5]


def test_frequency_step_raises_the_fine_code_by_its_size():
    parameters = model.Parameters(tdc_noise_s=0.3e-12)
    errors, fine = model.step_response(parameters, "frequency", 16, 400, settle=600)
    assert np.mean(fine[-100:]) - np.mean(fine[:10]) == pytest.approx(16, abs=2)


def test_step_response_refuses_an_unknown_kind():
    with pytest.raises(ValueError):
        model.step_response(model.Parameters(), "ramp", 1, 10)


def test_lock_in_reads_amplitude_and_phase():
    f_ref = 150e6
    index = np.arange(4096)
    frequency = model.coherent(1e6, f_ref, index.size)
    series = 2e-12 * np.sin(2 * np.pi * frequency / f_ref * index + 0.3) + 5e-12
    value = model.lock_in(series, frequency, f_ref)
    assert abs(value) == pytest.approx(2e-12, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.3 - np.pi / 2, abs=1e-6)
    with pytest.raises(ValueError):
        model.lock_in([1.0, np.nan, 2.0], frequency, f_ref)


def test_tone_gain_reads_a_known_transfer_through_noise_its_twin_shares():
    rng = np.random.default_rng(11)
    f_ref = 150e6
    index = np.arange(1 << 14)
    frequency = model.coherent(0.7e6, f_ref, index.size)
    phase = 2 * np.pi * frequency / f_ref * index
    reference = 0.5e-12 * np.sin(phase)
    free = np.cumsum(rng.standard_normal(index.size)) * 0.2e-12 + rng.standard_normal(index.size) * 1e-12
    gain = 1.25 * np.exp(-0.4j)
    output = free + 0.5e-12 * abs(gain) * np.sin(phase + np.angle(gain))
    assert model.tone_gain(output, free, reference, frequency, f_ref) == pytest.approx(gain, rel=1e-9)
    assert model.tone_gain(free - (output - free), free, reference, frequency, f_ref) == pytest.approx(-gain, rel=1e-9)
    # Read without its twin, the same output is far off.
    alone = model.lock_in(output, frequency, f_ref) / model.lock_in(reference, frequency, f_ref)
    assert abs(alone - gain) > 0.1


def test_tone_gain_refuses_garbled_input():
    f_ref = 150e6
    index = np.arange(4096)
    frequency = model.coherent(1e6, f_ref, index.size)
    reference = 0.5e-12 * np.sin(2 * np.pi * frequency / f_ref * index)
    with pytest.raises(ValueError):
        model.tone_gain(reference, reference[:-1], reference, frequency, f_ref)
    with pytest.raises(ValueError):
        model.tone_gain(np.where(index == 7, np.nan, reference), reference, reference, frequency, f_ref)
    with pytest.raises(ValueError):
        model.tone_gain(reference, reference, np.zeros(index.size), frequency, f_ref)


def test_tone_run_is_the_twin_of_a_longer_run_with_its_seed():
    parameters = model.Parameters()
    frequency = model.coherent(1e6, 150e6, 4096)
    longer = model.run_locked(parameters, 150e6, 7, 6000, settle=model.SETTLE_CYCLES)["output_s"]
    own = model.tone_transfer(parameters, 150e6, frequency, 7, cycles=4096)
    shared = model.tone_transfer(parameters, 150e6, frequency, 7, cycles=4096, free=longer[:4096])
    assert shared == own
    assert 0.5 < abs(own) < 1.5


def test_integrated_jitter_of_white_noise_follows_its_band():
    rng = np.random.default_rng(3)
    f_ref = 150e6
    series = rng.standard_normal(1 << 17) * 1e-12
    full = model.integrated_jitter(series, f_ref, band=(10e3, 75e6))
    half = model.integrated_jitter(series, f_ref, band=(10e3, 37.5e6))
    assert full == pytest.approx(1e-12, rel=0.03)
    assert half == pytest.approx(1e-12 / np.sqrt(2), rel=0.03)
    with pytest.raises(ValueError):
        model.integrated_jitter(series[:1000], f_ref)


def test_bandwidth_and_peaking_of_a_known_transfer():
    frequencies = np.geomspace(0.1e6, 16e6, 20)
    corner = 2e6
    first_order = 1 / (1 + 1j * frequencies / corner)
    bandwidth, peaking = model.bandwidth_and_peaking(frequencies, first_order)
    assert bandwidth == pytest.approx(corner, rel=0.03)
    assert peaking == 0.0
    peaked = first_order * np.where(frequencies < 1e6, 1.0, 1.5)
    bandwidth, peaking = model.bandwidth_and_peaking(frequencies, peaked)
    assert peaking == pytest.approx(20 * np.log10(1.5 * abs(first_order[frequencies >= 1e6][0])), rel=1e-6)
    assert bandwidth > corner
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(frequencies[::-1], first_order[::-1])
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(frequencies, first_order * 0.5)


def test_wider_fine_gain_widens_the_bandwidth():
    base = model.Parameters()
    doubled = model.Parameters(fine_hz=[2 * value for value in base.fine_hz])
    tones = [model.coherent(frequency, 150e6, 4096) for frequency in (0.5e6, 2e6, 6e6)]
    gains = [[abs(model.tone_transfer(parameters, 150e6, frequency, 7, cycles=4096)) for frequency in tones]
             for parameters in (base, doubled)]
    assert gains[1][2] > gains[0][2]


def test_supply_path_with_no_gain_gives_no_jitter():
    silent = model.Parameters(push_vdco_hz_per_v=0.0, push_vb_hz_per_v=0.0, push_vdd_hz_per_v=0.0,
                              div_vdd_s_per_v=0.0, div_clock_s_per_v=0.0, ref_clock_s_per_v=0.0)
    loud = model.Parameters(push_vdco_hz_per_v=0.0, push_vb_hz_per_v=0.0, push_vdd_hz_per_v=50e6,
                            div_vdd_s_per_v=0.0, div_clock_s_per_v=0.0, ref_clock_s_per_v=0.0)
    frequency = model.coherent(0.5e6, 150e6, 4096)
    assert model.supply_pp(silent, 150e6, frequency, 5, cycles=4096) < 0.1e-12
    assert model.supply_pp(loud, 150e6, frequency, 5, cycles=4096) > 0.5e-12


def test_worst_bandwidth_is_the_one_nearest_either_bound():
    assert model.worst_bandwidth([2.0, 2.9, 1.5]) == 2.9
    assert model.worst_bandwidth([2.9, 2.0, 0.85]) == 0.85
    assert model.worst_bandwidth([0.85, 2.0, 2.9]) == 0.85
    assert model.worst_bandwidth([3.4, 1.0]) == 3.4
    with pytest.raises(ValueError):
        model.worst_bandwidth([])


def test_settled_codes_use_the_fine_step_of_the_band():
    parameters = model.Parameters()
    parameters.band_hz = [4.2e9 + code * 24e6 for code in range(32)]
    parameters.fine_hz = [code * 240e3 for code in range(128)]
    parameters.fine_band = 0
    scale = (parameters.band_hz[20] / parameters.band_hz[0]) ** 3
    target = parameters.band_hz[20] + 64 * 240e3 * scale
    coarse, fine = model.settled_codes(parameters, target / model.DIVIDE)
    assert (coarse, fine) == (20, 64)
    plant = model.Plant(parameters, target / model.DIVIDE, seed=1, noise=False)
    assert plant.dco_hz(coarse, fine, 0.0) == pytest.approx(target, abs=1e3)
    with pytest.raises(ValueError):
        model.settled_codes(parameters, 3.9e9 / model.DIVIDE)


def test_parameters_refuse_a_supply_code_outside_the_dac():
    assert model.Parameters.from_json(model.Parameters(supply_code=9).to_json()).supply_code == 9
    for code in (16, -1, 9.0, True, None):
        with pytest.raises(ValueError, match="supply code"):
            model.Parameters(supply_code=code).check()


def test_vb_supply_gain_is_the_pushing_times_the_dac_gain():
    parameters = model.Parameters(push_vdco_hz_per_v=0.0, push_vdd_hz_per_v=0.0, push_vb_hz_per_v=344e6,
                                  dac_supply=[[1e5, 0.01, 180.0], [2e7, 0.01, 180.0]])
    plant = model.Plant(parameters, 150e6, 1, noise=False)
    plant.supply_tone = (0.01, 5e5)
    rail = plant._gains()[0]
    assert rail.real == pytest.approx(-3.44e6, rel=1e-6)
    assert abs(rail.imag) < 1e-3 * abs(rail.real)
    flipped = model.Parameters(push_vdco_hz_per_v=0.0, push_vdd_hz_per_v=0.0, push_vb_hz_per_v=-344e6,
                               dac_supply=[[1e5, 0.01, 180.0], [2e7, 0.01, 180.0]])
    plant = model.Plant(flipped, 150e6, 1, noise=False)
    plant.supply_tone = (0.01, 5e5)
    assert plant._gains()[0].real == pytest.approx(3.44e6, rel=1e-6)


def test_cocotb_runs_of_two_corners_build_in_their_own_folders(tmp_path, monkeypatch):
    seen = []

    def fake_run(command, cwd, env, stdout, stderr):
        seen.append(env["TIDRA_COCOTB_BUILD"])
        results = {"failures": 0, "lock_us": 1.0, "lock_fallback_us": 1.0, "handover_error_ps": 1.0, "cases": {}}
        Path(env["TIDRA_COCOTB_RESULTS"]).write_text(json.dumps(results))

        class Completed:
            returncode = 0
        return Completed()

    monkeypatch.setattr(model.subprocess, "run", fake_run)
    for corner in ("typ", "slow"):
        (tmp_path / corner).mkdir()
        model.run_cocotb(tmp_path / corner / "p.json", tmp_path / corner)
    assert seen == [str((tmp_path / "typ" / "cocotb").resolve()), str((tmp_path / "slow" / "cocotb").resolve())]
