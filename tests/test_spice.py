from pathlib import Path

import pytest

from tidra import spice

CASES = Path(__file__).parent / "cases"


def test_wrdata_columns_by_name():
    data = spice.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(refb)", "v(div)"]
    assert data["v(div)"][2] == pytest.approx(0.7)
    assert data["time"][1] == pytest.approx(1e-12)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_garbled.txt", "missing.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / name)


def test_figures_from_a_log():
    text = "Circuit: x\nlocked = 1\n  power_mw = 2.5e+01\nnote = see above\n"
    assert spice.figures(text) == {"locked": 1.0, "power_mw": 25.0}


def test_include_reads_a_folder_with_a_space(tmp_path):
    folder = tmp_path / "project folder"
    folder.mkdir()
    (folder / "load.sp").write_text("R1 a 0 2k\n")
    deck = "\n".join(["include", spice.include(folder / "load.sp"), "V1 a 0 1", ".control", "op",
                      "print -i(V1)", ".endc", ".end"]) + "\n"
    text, _ = spice.run(deck, tmp_path / "run", "include")
    assert float(text.split("-i(v1) =")[1].split()[0]) == pytest.approx(0.5e-3, rel=1e-6)


def test_include_of_a_missing_file_fails(tmp_path):
    deck = "\n".join(["include", spice.include(tmp_path / "no such folder" / "load.sp"), "V1 a 0 1",
                      ".control", "op", ".endc", ".end"]) + "\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "run", "missing")
