# Datasheet plots

import os
import shutil
import subprocess
import sys

import matplotlib.image
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
SPEC = os.path.join(CASES, "spec")
RUNS = os.path.join(CASES, "runs")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "datasheet_plots.py")


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


# Rows and corners of values.csv

def test_pick_known_answer():
    values = datasheet_plots.pick(os.path.join(SPEC, "values.csv"), "threshold_fall", ("tt", "ss_cold", "ff_hot"))
    assert values == {"tt": [1.461, 1.466, 1.470], "ss_cold": [1.458, 1.452], "ff_hot": [1.428]}


def test_pick_another_row_and_a_row_without_samples():
    path = os.path.join(SPEC, "values.csv")
    assert datasheet_plots.pick(path, "hysteresis", ("tt",)) == {"tt": [44.3]}
    assert datasheet_plots.pick(path, "brownout_response", ("tt",)) == {"tt": [0.754]}


@pytest.mark.parametrize("name, message", [
    ("garbled_values.csv", "no number"),
    ("corner_missing_values.csv", "no threshold_fall at ff_hot"),
    ("columns_missing_values.csv", "lacks the columns"),
    ("absent_values.csv", "missing"),
])
def test_pick_refuses_a_bad_values_file(name, message):
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.pick(os.path.join(CASES, name), "threshold_fall", ("tt", "ss_cold", "ff_hot"))


def test_limits_are_the_specification():
    assert datasheet_plots.limits("threshold_fall") == (1.385, 1.535)


def test_netlist_named_from_cells_spice():
    assert datasheet_plots.netlist(SPEC, "threshold") == "extracted threshold core"


# Whole script

def test_script_writes_four_small_plots(tmp_path):
    done = run_script(SPEC, RUNS, str(tmp_path))
    assert done.returncode == 0, done.stderr
    for name in ("threshold_fall", "power_up", "brownout", "supply_current"):
        height, width = matplotlib.image.imread(tmp_path / f"{name}.png").shape[:2]
        assert (width, height) == (700, 320)
    print(done.stdout)


def test_script_fails_on_a_missing_wave(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    os.remove(spec / "brownout" / "tt" / "wave.txt")
    done = run_script(str(spec), RUNS, str(tmp_path))
    assert done.returncode != 0
    assert "wave.txt is missing" in done.stderr


def test_script_fails_on_a_garbled_values_file(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    shutil.copy(os.path.join(CASES, "garbled_values.csv"), spec / "values.csv")
    done = run_script(str(spec), RUNS, str(tmp_path))
    assert done.returncode != 0
    assert "no number in value" in done.stderr


def test_script_fails_on_a_missing_column(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    wave = spec / "ramp_1ms" / "tt" / "wave.txt"
    lines = wave.read_text().split("\n")
    wave.write_text("\n".join(" ".join(line.split()[:2]) for line in lines))
    done = run_script(str(spec), RUNS, str(tmp_path))
    assert done.returncode != 0
    assert "no column rst_n" in done.stderr


def test_script_fails_without_the_current_table_and_writes_nothing(tmp_path):
    done = run_script(SPEC, str(tmp_path), str(tmp_path))
    assert done.returncode != 0
    assert "supply_current.csv is missing" in done.stderr
    assert not list(tmp_path.glob("*.png"))
