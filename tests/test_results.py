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


SHARED_CONFIG = """
[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.0
about = "Integrated jitter"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.5
stretch = true
about = "Integrated jitter"
"""


def shared_statuses(tmp_path, first, second):
    (tmp_path / "config.toml").write_text(SHARED_CONFIG)
    (tmp_path / "values.csv").write_text("row,where,value\njitter,typ,1.6\njitter_stretch,typ,1.6\n")
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        f"| Integrated jitter | at most 2 | 1.6 | ps | typ | 1.6 | 1.6 | {first} |\n"
        f"| Integrated jitter | at most 1.5 | 1.6 | ps | typ | 1.6 | 1.6 | {second} |\n")
    lines = results.table(tmp_path / "config.toml", tmp_path / "values.csv", tmp_path / "table.md", "a test run")
    return {line.split("|")[1].strip(): line.split("|")[7].strip() for line in lines[4:]}


def test_rows_sharing_a_description_keep_their_own_status(tmp_path):
    found = shared_statuses(tmp_path, "met on the schematic", "missed on the schematic (stretch)")
    assert found == {"jitter": "met on the schematic", "jitter_stretch": "missed on the schematic (stretch)"}


def test_shared_description_follows_table_order(tmp_path):
    found = shared_statuses(tmp_path, "missed on the schematic", "met on the schematic")
    assert found == {"jitter": "missed on the schematic", "jitter_stretch": "met on the schematic (stretch)"}


DRAWN_CONFIG = """
[library]
cells = ["core", "bank", "divider"]

[[cell]]
name = "core"
layout = "build/layout/core.mag"

[[bench]]
name = "tune"
deck = "{deck}"

[[bench]]
name = "count"
deck = "{plain}"

[[bench]]
name = "whole"
command = "python3 -m whole"
cell = ["divider", "core"]

[[bench]]
name = "rest"
command = "python3 -m rest"
cell = ["divider"]
"""


def drawn_sources(tmp_path):
    (tmp_path / "level.sp").write_text(".subckt level a b\nXcore a\n+ b core size=2\n.ends level\n")
    (tmp_path / "tune.sp").write_text(f"tune\n.include {tmp_path / 'level.sp'}\nXdut 1 2 level\n")
    (tmp_path / "count.sp").write_text("count\nXdiv 1 2 divider ratio=32\n")
    config = tmp_path / "config.toml"
    config.write_text(DRAWN_CONFIG.format(deck=tmp_path / "tune.sp", plain=tmp_path / "count.sp"))
    data = results.load(config)
    return {name: results.source_of(name, data) for name in ("tune", "count", "whole", "rest", "model")}


def test_benches_of_drawn_cells_are_tagged_extracted(tmp_path):
    assert drawn_sources(tmp_path) == {"tune": "extracted layout", "count": "schematic",
                                       "whole": "extracted layout", "rest": "schematic", "model": "model"}


def test_missing_deck_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(DRAWN_CONFIG.format(deck=tmp_path / "absent.sp", plain=tmp_path / "absent.sp"))
    with pytest.raises(OSError):
        results.source_of("tune", results.load(config))
