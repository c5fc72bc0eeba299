# Counts read from logic bench logs

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "logic_figures.py")
BENCH = ("failures", "logic bench finished")
RESET = ("unknown_outputs", "reset test finished")


def case(name):
    with open(os.path.join(CASES, name)) as log:
        return log.read()


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_bench_count_is_read():
    assert logic_figures.figure(case("bench_three_failures.log"), *BENCH) == 3


def test_reset_count_is_read():
    assert logic_figures.figure(case("reset_two_unknown.log"), *RESET) == 2


@pytest.mark.parametrize("name, figure", [
    ("bench_no_finish.log", BENCH),
    ("bench_stopped.log", BENCH),
    ("bench_garbled.log", BENCH),
    ("reset_void.log", RESET),
])
def test_unfinished_or_garbled_log_fails(name, figure):
    with pytest.raises(ValueError):
        logic_figures.figure(case(name), *figure)


def test_count_printed_twice_fails():
    text = case("reset_one_unknown.log") + case("reset_two_unknown.log")
    with pytest.raises(ValueError):
        logic_figures.figure(text, *RESET)


def test_finish_line_before_the_count_fails():
    text = "logic bench finished after 206 checks\nfailures = 0\n"
    with pytest.raises(ValueError):
        logic_figures.figure(text, *BENCH)


def test_negative_count_fails():
    with pytest.raises(ValueError):
        logic_figures.figure("failures = -3\nlogic bench finished after 206 checks\n", *BENCH)


def test_script_adds_the_counts_of_both_logs():
    done = run(*RESET, os.path.join(CASES, "reset_two_unknown.log"), os.path.join(CASES, "reset_one_unknown.log"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().splitlines()[-1] == "unknown_outputs = 3"


def test_script_fails_on_an_unfinished_log_and_prints_no_count():
    done = run(*BENCH, os.path.join(CASES, "bench_no_finish.log"))
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_script_fails_on_a_missing_log():
    done = run(*RESET, os.path.join(CASES, "reset_two_unknown.log"), os.path.join(CASES, "absent.log"))
    assert done.returncode != 0
    assert "unknown_outputs =" not in done.stdout
