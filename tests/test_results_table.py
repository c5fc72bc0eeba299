# README results table

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")


def rendered():
    rows, corners = results_table.read_rows(os.path.join(CASES, "signoff", "demo.toml"))
    values, netlists = results_table.read_values(os.path.join(CASES, "values.csv"))
    return rows, corners, results_table.table(rows, corners, values, netlists)


def test_rows_come_from_the_limits_and_the_configuration():
    rows, corners, _ = rendered()
    assert [row["name"] for row in rows] == ["window_row", "stretch_row", "own_row"]
    assert corners == ["tt", "ss_cold"]


def test_worst_value_in_each_corner_either_order():
    _, _, text = rendered()
    line = next(line for line in text.splitlines() if line.startswith("| window_row"))
    assert "| 1.52 (1.41 to 1.52, 2 of 2 samples) | 1.55 (1.39 to 1.55, 2 of 2 samples, 1 missed) | extracted | missed |" in line


def test_status_of_stretch_and_unmeasured_rows():
    _, _, text = rendered()
    assert "| stretch_row | <= 5 | 3.8 |  | schematic | met, corners missing (stretch) |" in text
    assert "| own_row | <= 10 % |  |  |  | not measured |" in text


def test_void_samples_count_as_misses():
    rows, corners = results_table.read_rows(os.path.join(CASES, "signoff", "demo.toml"))
    values = {"window_row": {"tt": [1.45], "ss_cold": [1.46, 1.47]}}
    text = results_table.table(rows, corners, values, {"window_row": {"extracted"}})
    line = next(line for line in text.splitlines() if line.startswith("| window_row"))
    assert "| 1.45 (1.45 to 1.45, 1 of 2 samples, 1 void) |" in line
    assert line.endswith("| missed, 1 samples void |")


def test_a_corner_without_any_sample_is_void():
    rows, corners = results_table.read_rows(os.path.join(CASES, "signoff", "demo.toml"))
    text = results_table.table(rows, corners, {"window_row": {"tt": [1.45, 1.44]}}, {})
    line = next(line for line in text.splitlines() if line.startswith("| window_row"))
    assert "| none of 2 samples |" in line and line.endswith("| missed, 2 samples void, corners missing |")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nwindow_row,tt,abc,V,extracted\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text("row,where,value\nwindow_row,tt,1.4\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "values.csv"))


def test_readme_needs_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(results_table.TableError):
        results_table.update(str(readme), "table")
    readme.write_text(f"# Title\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n")
    results_table.update(str(readme), "new")
    assert readme.read_text() == f"# Title\n{results_table.BEGIN}\nnew\n{results_table.END}\nafter\n"


def test_extracted_cells_come_from_the_runs_cells():
    assert results_table.extracted_cells(CASES, "bench") == ["demo_core"]
    assert results_table.extracted_cells(CASES, "leaf") == []


def test_netlist_column_names_the_extracted_cell():
    rows, corners = results_table.read_rows(os.path.join(CASES, "signoff", "demo.toml"))
    values, netlists = results_table.read_values(os.path.join(CASES, "values.csv"))
    text = results_table.table(rows, corners, values, netlists, {"bench": ["demo_core"]})
    line = next(line for line in text.splitlines() if line.startswith("| window_row"))
    assert "| extracted demo_core, other blocks schematic |" in line


def test_a_bench_without_a_run_fails():
    with pytest.raises(results_table.TableError):
        results_table.extracted_cells(CASES, "none")
