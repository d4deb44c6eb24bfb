import math

import numpy as np
import pytest

from tidra import blocks, measure, spice


def test_subckt_ports_follow_continuation_lines():
    text = ".subckt bias_dac VDD VSS IB CODE3 CODE2\n+ CODE1 CODE0 VB HOLD\n.param w=1u\n.ends\n"
    assert blocks.subckt_ports(text, "bias_dac") == ["VDD", "VSS", "IB", "CODE3", "CODE2", "CODE1", "CODE0", "VB",
                                                     "HOLD"]
    with pytest.raises(spice.SimulationError):
        blocks.subckt_ports(text, "ldo")


def test_dac_instance_takes_the_hold_line_only_when_the_cell_has_it():
    old = ".subckt bias_dac VDD VSS IB CODE3 CODE2 CODE1 CODE0 VB\n"
    new = ".subckt bias_dac VDD VSS IB CODE3 CODE2 CODE1 CODE0 VB HOLD\n"
    assert blocks.dac_instance(old, "X", "vdd", "ib", "vb", "hold").split()[-2] == "vb"
    assert blocks.dac_instance(new, "X", "vdd", "ib", "vb", "hold").split()[-2] == "hold"
    with pytest.raises(spice.SimulationError):
        blocks.dac_instance(".subckt bias_dac A B C\n", "X", "vdd", "ib", "vb", "hold")


def test_line_levels_invert_the_bank_bits_only():
    levels = blocks.line_levels(0b00101, 0x23, 0b1001)
    assert [levels[f"con{bit}"] for bit in range(5)] == [False, True, False, True, True]
    # fine 0x23: two thermometer cells on, binary 3
    assert [levels[f"ton{bit}"] for bit in range(7)] == [False, False, True, True, True, True, True]
    assert [levels[f"bon{bit}"] for bit in range(4)] == [False, False, True, True]
    assert [levels[f"code{bit}"] for bit in range(4)] == [True, False, False, True]


def ideal_tank(coarse_cell, fine_cell, inductance=1.5e-9, fixed=0.5e-12, fine_share=0.1):
    """Windows and AC capacitances of an ideal LC tank with binary coarse and fine banks."""
    coarse_cells = {f"con{bit}": coarse_cell * 2 ** bit for bit in range(5)}
    fine_cells = {f"bon{bit}": fine_cell * 2 ** bit for bit in range(4)}
    fine_cells.update({f"ton{bit}": fine_cell * 16 for bit in range(7)})

    def frequency(coarse, fine):
        on = sum(value for name, value in coarse_cells.items() if not (coarse >> int(name[3:])) & 1)
        fine_on = sum(fine_cells.values()) - blocks.fine_capacitance(fine_cells, fine)
        return 1 / (2 * math.pi * math.sqrt(inductance * (fixed + on + fine_share * fine_on)))

    capacitance = {("coarse", "none"): sum(coarse_cells.values()) + 1e-15,
                   ("fine", "none"): sum(fine_cells.values()) + 1e-15}
    for name, value in coarse_cells.items():
        capacitance[("coarse", name)] = capacitance[("coarse", "none")] - value
    for name, value in fine_cells.items():
        capacitance[("fine", name)] = capacitance[("fine", "none")] - value
    windows = {"base": {"f": frequency(16, 0)}, "fine_top": {"f": frequency(16, 127)},
               "band_low": {"f": frequency(0, 0)}, "band_high": {"f": frequency(31, 0)}}
    return windows, capacitance, frequency


def test_tables_reproduce_an_ideal_tank():
    windows, capacitance, frequency = ideal_tank(8e-15, 1.1e-15)
    bands, fine, curvature = blocks.tables(windows, capacitance)
    for code in (0, 5, 16, 22, 31):
        assert bands[code] == pytest.approx(frequency(code, 0), rel=2e-4)
    assert bands[31] > bands[0]
    lsb = (fine[127] - fine[0]) / 127
    assert fine[64] == pytest.approx(frequency(16, 64) - frequency(16, 0), rel=0.02)
    assert fine[1] == pytest.approx(lsb, rel=0.05)
    assert curvature >= 0


def test_tables_refuse_a_dead_cell():
    windows, capacitance, _ = ideal_tank(8e-15, 1.1e-15)
    capacitance[("fine", "ton3")] = capacitance[("fine", "none")]
    with pytest.raises(measure.MeasureError):
        blocks.tables(windows, capacitance)


def tdc_figures(**changes):
    found = {"threshold0": 2e-12, "threshold1": 16e-12, "threshold4": 58e-12, "threshold5": -12e-12,
             "threshold8": -54e-12, "sign_after_high": -1e-12, "sign_after_low": 5e-12,
             "low_after_high": -3.2e-12, "high_after_high": -3e-12, "low_after_low": 3e-12, "high_after_low": 3.2e-12,
             "lock_after_high": 140e-12, "lock_rail": 139.5e-12, "sign_rail": -0.5e-12,
             "low_rail": -2.6e-12, "high_rail": -2.4e-12}
    for bit in blocks.TDC_SEARCHED:
        found[f"edge_lo{bit}"] = found[f"threshold{bit}"] - 0.5e-12
        found[f"edge_hi{bit}"] = found[f"threshold{bit}"] + 0.5e-12
    found.update(changes)
    return found


def test_read_tdc_places_the_inner_thresholds_evenly_and_signs_the_hysteresis():
    tdc = blocks.read_tdc(tdc_figures())
    assert tdc["lead_s"] == pytest.approx([16e-12, 30e-12, 44e-12, 58e-12])
    assert tdc["lag_s"] == pytest.approx([-12e-12, -26e-12, -40e-12, -54e-12])
    assert tdc["hysteresis_s"] == pytest.approx(6e-12)
    assert tdc["sign_centre_s"] == pytest.approx(2e-12)
    assert tdc["lock_clock_s_per_v"] == pytest.approx(-0.5e-12 / blocks.PUSH_VOLTS)
    swapped = blocks.read_tdc(tdc_figures(sign_after_high=5e-12, sign_after_low=-1e-12))
    assert swapped["hysteresis_s"] == pytest.approx(-6e-12)
    assert swapped["sign_centre_s"] == pytest.approx(2e-12)


def test_read_tdc_takes_the_rail_shift_against_refb_not_the_pins():
    tdc = blocks.read_tdc(tdc_figures(lock_rail=141e-12, sign_rail=-3e-12))
    assert tdc["lock_clock_s_per_v"] == pytest.approx(1e-12 / blocks.PUSH_VOLTS)


def test_read_tdc_fails_on_a_threshold_at_the_search_edge_or_missing():
    with pytest.raises(measure.MeasureError):
        blocks.read_tdc(tdc_figures(edge_hi4=blocks.TDC_BRACKET))
    with pytest.raises(measure.MeasureError):
        blocks.read_tdc(tdc_figures(edge_lo5=-blocks.TDC_BRACKET))
    with pytest.raises(measure.MeasureError):
        blocks.read_tdc(tdc_figures(low_after_low=-blocks.SIGN_BRACKET))
    with pytest.raises(measure.MeasureError):
        blocks.read_tdc(tdc_figures(high_rail=blocks.SIGN_BRACKET))
    found = tdc_figures()
    del found["threshold5"]
    with pytest.raises(spice.SimulationError):
        blocks.read_tdc(found)
    found = tdc_figures()
    del found["lock_rail"]
    with pytest.raises(spice.SimulationError):
        blocks.read_tdc(found)
    with pytest.raises(spice.SimulationError):
        blocks.read_tdc(tdc_figures(threshold1=math.nan))


def test_read_paths_takes_delay_differences_and_checks_the_period():
    base = {"div_nominal": 10e-9, "div_vdd": 10e-9 - 4e-12, "div_clock": 10e-9 + 2e-12, "ref_nominal": 1.2e-9,
            "ref_clock": 1.2e-9 - 1e-12, "rst_nominal": 0.7e-9, "div2_nominal": 10e-9 + blocks.DIVIDE_PERIOD}
    paths = blocks.read_paths(base)
    assert paths["div_vdd_s_per_v"] == pytest.approx(-4e-12 / blocks.PUSH_VOLTS)
    assert paths["div_clock_s_per_v"] == pytest.approx(2e-12 / blocks.PUSH_VOLTS)
    assert paths["ref_clock_s_per_v"] == pytest.approx(-1e-12 / blocks.PUSH_VOLTS)
    assert "release_s" not in paths
    with pytest.raises(measure.MeasureError):
        blocks.read_paths(dict(base, div2_nominal=10e-9 + blocks.DIVIDE_PERIOD / 2))


def release_figures(latencies=(3.57e-9, 3.52e-9, 3.68e-9, 3.62e-9), logic=0.475e-9, replica=0.3e-9):
    found = {"rise": 1.0e-9, "start_track": 1.2e-9, "start_search": 1.2e-9 + replica}
    for index, latency in enumerate(latencies):
        fall = 2.0e-9 + index * 50e-12
        found.update({f"fall{index}": fall, f"rst{index}": fall + logic, f"div{index}": fall + latency})
    return found


def test_read_release_takes_the_mean_latency_and_the_replica_difference():
    release = blocks.read_release(release_figures())
    mean = 3.5975e-9
    assert release["release_s"] == pytest.approx(mean - blocks.RELEASE_CYCLES * blocks.PATH_PERIOD)
    assert release["release_cycles"] == blocks.RELEASE_CYCLES
    assert release["replica_s"] == pytest.approx(0.3e-9)
    assert release["release_logic_s"] == pytest.approx(0.475e-9)
    assert release["start_track_s"] == pytest.approx(0.2e-9)
    # the count pairs the DIV edge with half a period, 16 DCO cycles at 4.8 GHz
    assert release["residual_s"] == pytest.approx(mean - 16 / 4.8e9 - 0.3e-9)


def test_read_release_residual_follows_the_sign_of_the_mismatch():
    short = blocks.read_release(release_figures(replica=0.1e-9))["residual_s"]
    long = blocks.read_release(release_figures(replica=0.5e-9))["residual_s"]
    assert short > 0 > long
    assert short - long == pytest.approx(0.4e-9)


def test_read_release_fails_on_missing_or_broken_figures():
    found = release_figures()
    del found["div2"]
    with pytest.raises(spice.SimulationError):
        blocks.read_release(found)
    with pytest.raises(measure.MeasureError):
        blocks.read_release(release_figures(latencies=(3.5e-9, 3.5e-9, 3.5e-9, 3.5e-9 + 2 * blocks.PATH_PERIOD)))
    with pytest.raises(measure.MeasureError):
        blocks.read_release(release_figures(replica=-20e-12))
    with pytest.raises(spice.SimulationError):
        blocks.read_release(release_figures(logic=math.nan))


def test_rejection_is_the_least_inside_the_band():
    table = [[1e5, 0.01, 0.0], [1e6, 0.05, 30.0], [5e6, 0.02, 60.0], [2e7, 0.5, 90.0]]
    assert blocks.rejection_db(table) == pytest.approx(-20 * math.log10(0.05))
    assert blocks.rejection_db(table[::-1]) == pytest.approx(-20 * math.log10(0.05))


def test_edge_jitter_of_a_flat_density():
    frequency = np.geomspace(1e8, 2e11, 40)
    density = np.full(frequency.size, 1e-9)
    edge_time = 50e-12
    low = 1 / (2 * math.pi * edge_time)
    expected = 1e-9 * math.sqrt(2e11 - low) / 1e10
    assert blocks.edge_jitter(frequency, density, 1e10, edge_time) == pytest.approx(expected, rel=0.01)
    assert blocks.edge_jitter(frequency, 2 * density, 1e10, edge_time) == pytest.approx(2 * expected, rel=0.01)
    with pytest.raises(measure.MeasureError):
        blocks.edge_jitter(frequency, density, 0.0, edge_time)
    with pytest.raises(measure.MeasureError):
        blocks.edge_jitter(frequency[20:], density[20:], 1e10, edge_time)


def test_read_spectrum_refuses_missing_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n 1e8 2e-9\n 1e9 1e-9\n")
    frequency, density = blocks.read_spectrum(good)
    assert list(frequency) == [1e8, 1e9] and list(density) == [2e-9, 1e-9]
    with pytest.raises(spice.SimulationError):
        blocks.read_spectrum(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency onoise_spectrum\n 1e8 x\n")
    with pytest.raises(spice.SimulationError):
        blocks.read_spectrum(bad)


def test_environment_refuses_missing_variables(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        blocks.Environment()
    with pytest.raises(spice.SimulationError):
        blocks.Environment(header=tmp_path / "none.spice", netlist=tmp_path / "none.spice", folder=tmp_path,
                           vdd=1.2, corner="typ")


def test_rest_value_interpolates_inside_and_continues_past_the_rest_windows():
    windows = {"again": {"t": 10.0, "f": 100.0}, "again2": {"t": 20.0, "f": 110.0},
               "again3": {"t": 30.0, "f": 130.0}, "vdd": {"t": 25.0}, "vb": {"t": 35.0}}
    assert blocks.rest_value(windows, "vdd", "f") == pytest.approx(120.0)
    assert blocks.rest_value(windows, "vb", "f") == pytest.approx(140.0)


def read_times(control):
    return [float(line.split("at=")[1]) for line in control if "find v(q0) at=" in line]


def test_tdc_deck_reads_the_sign_when_the_logic_captures_the_test_pair():
    _, control = blocks.tdc_deck(None)
    search, *signs = read_times(control)
    assert search == pytest.approx(blocks.TDC_SEARCH_EDGE + blocks.TDC_SEARCH_READ, abs=1e-12)
    assert signs == pytest.approx([blocks.TDC_FIRST + 1.5 * blocks.TDC_PERIOD] * 3, abs=1e-12)
    assert blocks.TDC_PERIOD == pytest.approx(6.667e-9, rel=1e-3)


def test_reference_pwl_holds_each_pair_high_for_half_a_period():
    text = blocks.reference_pwl([0.5e-9, 7.2e-9]).strip("[] ")
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rises = [times[index] for index in range(1, len(times)) if levels[index] > levels[index - 1]]
    falls = [times[index] for index in range(1, len(times)) if levels[index] < levels[index - 1]]
    assert rises == pytest.approx([0.6e-9, 7.3e-9])
    assert np.array(falls) - np.array(rises) == pytest.approx([blocks.TDC_PERIOD / 2] * 2)


def evaluate_lets(lines, values):
    for line in lines:
        if line.startswith("let "):
            name, expression = line[4:].split(" = ")
            values[name] = eval(expression, {}, values)
    return values


def test_stop_alters_put_the_test_pair_at_x_after_its_start_edge():
    quarter = blocks.TDC_PERIOD / 4
    lines = blocks.stop_alters("mid + 1e-11", "")
    values = evaluate_lets(lines, {"mid": 5e-12, "x": -7e-12})
    assert values["e0"] == pytest.approx(blocks.TDC_FIRST + 15e-12)
    assert values["e1"] == pytest.approx(blocks.TDC_FIRST + blocks.TDC_PERIOD - 7e-12)
    edges = sorted(values[f"c{index}"] for index in range(len(blocks.clock_edges("mid"))))
    assert edges[0] == pytest.approx(values["e0"])
    assert max(np.diff(edges)) == pytest.approx(quarter, abs=30e-12)
    assert min(np.diff(edges)) == pytest.approx(quarter, abs=30e-12)
    search = evaluate_lets(blocks.stop_alters(None, ""), {"x": 3e-12})
    assert search["c1"] == pytest.approx(blocks.TDC_SEARCH_EDGE + 3e-12)
    assert search["c0"] > 0.3e-9


def test_clock_edges_raise_stop_for_half_a_period_of_the_test_pair():
    for prior in (None, "mid"):
        edges = blocks.clock_edges(prior)
        test = [(quarters, level) for pair, quarters, level in edges if pair == 1]
        assert test == [(-1, 0), (0, 1), (1, 1), (2, 0)]
    assert [level for pair, _, level in blocks.clock_edges("mid") if pair == 0] == [1, 1, 0]


def test_stop_alters_move_d_only_after_a_clock_edge():
    lines = blocks.stop_alters("0", "")
    values = evaluate_lets(lines, {"x": 0.0})
    edges = [values[f"c{index}"] for index in range(7)]
    moves = sorted(value for name, value in values.items() if name.startswith("d") and name.endswith("a"))
    assert len(moves) == 3
    for move in moves:
        since = [move - edge for edge in edges if edge < move]
        assert min(since) == pytest.approx(250e-12)


def test_line_levels_refuse_codes_outside_their_range():
    for coarse, fine, code in ((32, 0, 9), (-1, 0, 9), (16, 128, 9), (16, 0, 16), (16, 0, -1), (16, 0, 9.0)):
        with pytest.raises(ValueError):
            blocks.line_levels(coarse, fine, code)


def test_bank_codes_connect_the_units_that_dco_pn_connects():
    assert blocks.bank_codes(13, 64) == (18, 63)
    assert blocks.bank_codes(4, 64) == (27, 63)
    levels = blocks.line_levels(*blocks.bank_codes(13, 64), 9)
    # dco_pn drives a line high for each connected unit: coarse 13 is 0b01101
    assert [levels[f"con{bit}"] for bit in range(5)] == [True, False, True, True, False]
    assert sum(levels[f"ton{bit}"] for bit in range(7)) == 4
    assert not any(levels[f"bon{bit}"] for bit in range(4))
    with pytest.raises(ValueError):
        blocks.bank_codes(32, 64)
    with pytest.raises(ValueError):
        blocks.bank_codes(13, -1)


DAC_CELL = ".subckt bias_dac VDD VSS IB CODE3 CODE2 CODE1 CODE0 VB HOLD\n"


@pytest.mark.parametrize("deck", [blocks.rails_deck, blocks.noise_deck])
def test_supply_decks_hold_the_given_bias_code(deck):
    _, control = deck(None, DAC_CELL, 18, 63, 9)
    assert control[:40] == blocks.line_alters(blocks.line_levels(18, 63, 9))
    assert "alter Rhcode0 = 10" in control and "alter Rhcode3 = 10" in control
    assert "alter Rhcode1 = 1000000000.0" in control and "alter Rhcode2 = 1000000000.0" in control
    _, full_scale = deck(None, DAC_CELL, 18, 63, 15)
    assert full_scale != control


def test_locked_pushing_keeps_the_sign_and_the_unit():
    assert blocks.locked_pushing({"pushing_mhz_per_v": 344.0}) == pytest.approx(344e6, rel=1e-12)
    assert blocks.locked_pushing({"pushing_mhz_per_v": -48.5}) == pytest.approx(-48.5e6, rel=1e-12)
    for estimate in ({}, {"pushing_mhz_per_v": float("nan")}, {"pushing_mhz_per_v": 0.0},
                     {"pushing_mhz_per_v": "344"}, None):
        with pytest.raises(measure.MeasureError):
            blocks.locked_pushing(estimate)


@pytest.mark.parametrize("parts", [("rails",), ("noise",), ("dco", "rails", "noise")])
def test_measure_refuses_supply_paths_without_the_calibrated_code(parts):
    with pytest.raises(ValueError, match="phase_noise"):
        blocks.measure(None, parts=parts)


def test_path_phase_reads_the_measured_row():
    table = [[1e5, 0.01, -3.0], [5e5, 0.012, -170.5], [2e7, 0.2, 95.0]]
    assert blocks.path_phase(table, 5e5) == -170.5
    assert blocks.path_phase(table, 2e7) == 95.0
    with pytest.raises(ValueError):
        blocks.path_phase(table, 1e6)


LOG = """Note: Starting dynamic gmin stepping

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xtdc.xsign.held                       0.457644
div                                8.88408e-08
vdd#branch                        -4.04628e-05

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.3
"""


def test_nodesets_take_every_node_of_the_first_solution_and_no_branch():
    assert blocks.nodesets(LOG) == [".nodeset v(vdd)=1.2", ".nodeset v(xtdc.xsign.held)=0.457644",
                                    ".nodeset v(div)=8.88408e-08"]


def test_nodesets_refuse_a_log_without_a_solution_or_with_a_garbled_one():
    with pytest.raises(spice.SimulationError):
        blocks.nodesets("Note: Simulation executed from .control section\n")
    with pytest.raises(spice.SimulationError):
        blocks.nodesets(LOG.replace("0.457644", "nan", 1))
    with pytest.raises(spice.SimulationError):
        blocks.nodesets(LOG.replace("0.457644", "0.45x", 1))


def test_release_deck_runs_only_the_given_phases_and_stops_after_div_rises():
    _, control = blocks.release_deck(None, 1.2, phases=range(1, blocks.RELEASE_PHASES))
    shifts = [float(line.split("=")[1]) for line in control if line.startswith("alterparam shift")]
    assert shifts == pytest.approx([blocks.PATH_PERIOD * index / 4 for index in (1, 2, 3)], rel=1e-3)
    stops = [line for line in control if line.startswith("stop when")]
    assert stops == ["stop when v(div) > 0.675 when time > 2.500e-09"] * 3
    assert control.count("delete all") == 3
    assert not any(line.startswith("meas tran div0 ") for line in control)


def test_tdc_deck_searches_the_sign_over_the_given_bracket():
    _, narrow = blocks.tdc_deck(None, blocks.SIGN_NARROW)
    _, wide = blocks.tdc_deck(None)
    assert narrow.count("let a = mid - 2.000e-12") == 3 and narrow.count("let b = mid + 2.000e-12") == 3
    assert wide.count("let a = mid - 4.000e-12") == 3


def test_sign_outside_names_each_search_at_an_edge_of_its_bracket():
    found = tdc_figures(low_after_high=1.0e-12, high_after_high=1.25e-12, low_after_low=-1.25e-12,
                        high_after_low=-1.0e-12, low_rail=0.5e-12, high_rail=0.75e-12)
    assert blocks.sign_outside(found, blocks.SIGN_NARROW) == []
    assert blocks.sign_outside(dict(found, high_after_high=blocks.SIGN_NARROW), blocks.SIGN_NARROW) == ["after_high"]
    assert blocks.sign_outside(dict(found, low_after_low=-blocks.SIGN_NARROW), blocks.SIGN_NARROW) == ["after_low"]
    rail = dict(found, low_rail=-2.25e-12, high_rail=-2.0e-12)
    assert blocks.sign_outside(rail, blocks.SIGN_NARROW) == ["rail"]
    assert blocks.sign_outside(rail, blocks.SIGN_BRACKET) == []
    with pytest.raises(measure.MeasureError):
        blocks.read_tdc(rail, blocks.SIGN_NARROW)
    del found["high_rail"]
    with pytest.raises(spice.SimulationError):
        blocks.sign_outside(found, blocks.SIGN_NARROW)


class ScriptedDecks:
    """An Environment stand-in that returns a prepared log for each deck and keeps the decks it ran."""

    def __init__(self, logs, tmp_path):
        self.logs = logs
        self.cpu = {}
        self.runs = []
        self.corner = "typ"
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text(".subckt bias_dac VDD VSS IB CODE3 CODE2 CODE1 CODE0 VB HOLD\n.ends\n")

    def simulate(self, name, title, body, control, options=()):
        self.runs.append((name, list(body)))
        if name not in self.logs:
            raise spice.SimulationError(f"{name} was not expected")
        return self.logs[name]


def figure_log(found):
    return "\n".join(f"{name} = {value!r}" for name, value in found.items()) + "\n"


def narrow_sign(**changes):
    values = dict(low_after_high=-1.25e-12, high_after_high=-1.0e-12, low_after_low=1.0e-12, high_after_low=1.25e-12,
                  low_rail=-0.25e-12, high_rail=0.0)
    values.update(changes)
    return tdc_figures(**values)


def test_measure_starts_every_tdc_run_from_the_short_run_and_keeps_the_narrow_sign_search(tmp_path):
    env = ScriptedDecks({"tdc_start": LOG, "tdc": figure_log(narrow_sign())}, tmp_path)
    parameters = blocks.measure(env, parts=("tdc",))
    assert [name for name, _ in env.runs] == ["tdc_start", "tdc"]
    assert ".nodeset v(xtdc.xsign.held)=0.457644" in env.runs[1][1]
    assert parameters.sign_s == pytest.approx(2e-12)
    assert parameters.hysteresis_s == pytest.approx(6e-12)


def test_measure_searches_the_sign_again_over_the_wide_bracket_when_the_narrow_one_ends_at_its_edge(tmp_path):
    edge = narrow_sign(low_rail=-blocks.SIGN_NARROW, high_rail=-1.75e-12)
    wide = tdc_figures(sign_after_high=-2e-12, sign_after_low=4e-12)
    env = ScriptedDecks({"tdc_start": LOG, "tdc": figure_log(edge), "tdc_wide": figure_log(wide)}, tmp_path)
    parameters = blocks.measure(env, parts=("tdc",))
    assert [name for name, _ in env.runs] == ["tdc_start", "tdc", "tdc_wide"]
    assert parameters.hysteresis_s == pytest.approx(6e-12)
    assert parameters.sign_s == pytest.approx(1e-12)
    outside = dict(wide, high_rail=blocks.SIGN_BRACKET)
    env = ScriptedDecks({"tdc_start": LOG, "tdc": figure_log(edge), "tdc_wide": figure_log(outside)}, tmp_path)
    with pytest.raises(measure.MeasureError):
        blocks.measure(env, parts=("tdc",))
    env = ScriptedDecks({"tdc_start": "no solution\n", "tdc": figure_log(narrow_sign())}, tmp_path)
    with pytest.raises(spice.SimulationError):
        blocks.measure(env, parts=("tdc",))


def amplitude_windows(low, middle, high):
    return {"band_low": {"amp": low}, "base": {"amp": middle}, "band_high": {"amp": high}}


def test_band_slope_from_the_end_bands():
    # 0.5 V at the bottom and 1.1 V at the top around 0.75 V in the middle: 0.6 / (31 * 0.75)
    assert blocks.band_slope(amplitude_windows(0.5, 0.75, 1.1)) == pytest.approx(0.025806, rel=1e-4)


def test_band_slope_sign_follows_the_bands():
    assert blocks.band_slope(amplitude_windows(1.1, 0.75, 0.5)) == pytest.approx(-0.025806, rel=1e-4)


@pytest.mark.parametrize("amplitudes", [(0.5, 0.0, 1.1), (float("nan"), 0.75, 1.1), (0.5, 0.75, -1.0)])
def test_band_slope_without_amplitude_fails(amplitudes):
    with pytest.raises(blocks.measurement.MeasureError):
        blocks.band_slope(amplitude_windows(*amplitudes))
