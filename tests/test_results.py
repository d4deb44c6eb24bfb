from pathlib import Path

import pytest

from tidra import results

CASES = Path(__file__).parent / "cases" / "results"


def rendered():
    return results.table(CASES / "config.toml", CASES / "values.csv", CASES / "table.md", "a test run")


def test_each_corner_lands_in_its_own_column():
    line = next(line for line in rendered() if line.startswith("| swing "))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["0.809", "0.727", "0.79 to 1.004"]
    assert cells[6] == "met on the schematic"
    assert cells[8] == "schematic"


def test_model_row_is_tagged_model():
    line = next(line for line in rendered() if line.startswith("| jitter "))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["", "1.25", ""]
    assert cells[8] == "model"


def test_section_between_markers_is_replaced(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text(f"before\n{results.START}\nold\n{results.END}\nafter\n")
    results.replace_section(document, ["new"])
    assert document.read_text() == f"before\n{results.START}\nnew\n{results.END}\nafter\n"


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("no markers\n")
    with pytest.raises(ValueError):
        results.replace_section(document, ["new"])


def test_garbled_values_fail(tmp_path):
    broken = tmp_path / "values.csv"
    broken.write_text("row,where,value\nswing,typ,not-a-number\n")
    with pytest.raises(ValueError):
        results.read_values(broken)


def test_missing_values_fail(tmp_path):
    assert results.main([str(CASES / "config.toml"), str(tmp_path), str(tmp_path / "doc.md"), "--run", "x"]) == 1
