from pathlib import Path

import numpy as np
import pytest

from tidra import bank

CASES = Path(__file__).parent / "cases"


def ladder(steps, start=500e-15):
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def steps_with(off, codes=32, mean=20e-15):
    """Steps of a ladder whose mean step is exactly mean, with the steps in off set apart."""
    steps = np.empty(codes - 1)
    rest = [index for index in range(codes - 1) if index not in off]
    for index, share in off.items():
        steps[index] = mean * (1 + share)
    steps[rest] = (mean * (codes - 1) - sum(steps[index] for index in off)) / len(rest)
    return steps


# KNOWN LADDERS

def test_one_step_six_percent_high():
    spread, mean, worst = bank.step_spread(ladder(steps_with({9: 0.06})))
    assert spread == pytest.approx(0.06, rel=1e-6)
    assert mean == pytest.approx(20e-15, rel=1e-9)
    assert worst == 9


def test_one_step_twelve_percent_low():
    spread, _, worst = bank.step_spread(ladder(steps_with({20: -0.12})))
    assert spread == pytest.approx(0.12, rel=1e-6)
    assert worst == 20


def test_falling_ladder_has_the_same_spread_and_a_negative_mean():
    capacitance = ladder(steps_with({9: 0.06}))[::-1]
    spread, mean, worst = bank.step_spread(capacitance)
    assert spread == pytest.approx(0.06, rel=1e-6)
    assert mean == pytest.approx(-20e-15, rel=1e-9)
    assert worst == 21


def test_even_ladder_has_no_spread():
    spread, mean, _ = bank.step_spread(ladder(np.full(127, 1.5e-15)))
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert mean == pytest.approx(1.5e-15, rel=1e-9)


# WORST STEP IN BOTH ORDERS

@pytest.mark.parametrize("early, late, worst", [(0.08, -0.03, 2), (0.03, -0.08, 28)])
def test_worst_step_is_picked_early_or_late(early, late, worst):
    spread, _, code = bank.step_spread(ladder(steps_with({2: early, 28: late})))
    assert spread == pytest.approx(0.08, rel=1e-6)
    assert code == worst


def test_flat_bank_fails():
    with pytest.raises(bank.BankError):
        bank.step_spread(np.full(32, 500e-15))


# DATA FILES

def test_data_file_reads_back():
    capacitance = bank.read_codes(CASES / "bank_ladder_good.txt", 32)
    assert capacitance[0] == pytest.approx(500e-15)
    assert bank.step_spread(capacitance)[0] == pytest.approx(0.06, rel=1e-4)


def test_command_prints_the_figures(capsys):
    assert bank.main([str(CASES / "bank_ladder_good.txt"), "--codes", "32"]) == 0
    out = capsys.readouterr().out
    assert "step_spread_pct = 6\n" in out
    assert "mean_step_ff = 20\n" in out


@pytest.mark.parametrize("name, codes", [("missing.txt", 32), ("bank_ladder_short.txt", 32),
                                         ("bank_ladder_garbled.txt", 32), ("bank_ladder_good.txt", 128)])
def test_bad_data_file_fails(name, codes, capsys):
    assert bank.main([str(CASES / name), "--codes", str(codes)]) != 0
    assert "error:" in capsys.readouterr().err


def test_codes_out_of_order_fail(tmp_path):
    lines = (CASES / "bank_ladder_good.txt").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bank.BankError):
        bank.read_codes(path, 32)
