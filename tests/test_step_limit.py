# Time-step limit source

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import step_limit  # noqa: E402


def test_corners_cover_the_window_at_the_spacing():
    points = step_limit.corners(130.0, 131.0, 20.0)
    assert len(points) == 51
    assert points[0] == (130.0, 0) and points[-1][0] == pytest.approx(131.0)
    assert points[1][0] - points[0][0] == pytest.approx(0.02)


def test_deck_lines_form_one_source_and_its_load():
    text = step_limit.deck_lines("step_limit", 10.0, 10.1, 20.0)
    assert text.count("PWL(") == 1 and text.count(")") == 1
    assert "vstep_limit step_limit 0 PWL(0.0000u 0" in text
    assert text.rstrip().endswith("rstep_limit step_limit 0 1meg")


def test_a_reversed_window_fails():
    with pytest.raises(ValueError):
        step_limit.corners(131.0, 130.0, 20.0)
