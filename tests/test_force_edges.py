import re
from pathlib import Path

import numpy as np
import pytest

import force_edges

ROOT = Path(__file__).resolve().parent.parent
TCLK = 1953.125e-9
TFORCE0 = 2e-6


def corners(text):
    """The PWL's corner times in seconds, and its repeat time, from an include's text."""
    body = " ".join(line[1:] if line.startswith("+") else line
                    for line in text.splitlines() if not line.startswith("*"))
    match = re.search(r"pwl\((.*)\)\s*r=\{(.*)\}", body)
    assert match, "no PWL with a repeat time"

    def value(expression):
        expression = expression.replace("tforce0", repr(TFORCE0)).replace("tclk", repr(TCLK))
        expression = re.sub(r"(\d+(?:\.\d+)?)n", r"(\1e-9)", expression)
        return eval(expression, {"__builtins__": {}})

    times = [value(expression) for expression in re.findall(r"\{([^}]*)\}\s+0", match.group(1))]
    return np.array(times), value(match.group(2))


def extended(times, repeat, stop):
    """The corners of a PWL that repeats from `repeat` to its last corner, up to stop."""
    period = times[-1] - repeat
    assert period > 0, "the PWL must end after its repeat time"
    head = list(times)
    tail = times[times > repeat]
    shift = period
    while head[-1] < stop:
        head += list(tail + shift)
        shift += period
    return np.array(head)


def count_within(times, start, width):
    return int(np.sum((times >= start - 1e-15) & (times < start + width - 1e-15)))


@pytest.mark.parametrize("relative", sorted(force_edges.FILES))
def test_committed_files_are_the_generators(tmp_path, relative):
    (tmp_path / "benches").mkdir()
    force_edges.main(["--root", str(tmp_path)])
    assert (tmp_path / relative).read_text() == (ROOT / relative).read_text(), \
        f"{relative} differs from scripts/force_edges.py; run make force-edges"


@pytest.mark.parametrize("make", [force_edges.every_edge, force_edges.long_run])
def test_corners_rise_and_repeat_from_a_corner(make):
    times, repeat = corners(make())
    assert np.all(np.diff(times) > 0)
    assert np.any(np.isclose(times, repeat, rtol=0, atol=1e-15))
    assert np.isclose(times[-1] - repeat, TCLK, rtol=0, atol=1e-15)


def test_every_edge_is_dense():
    times, repeat = corners(force_edges.every_edge())
    times = extended(times, repeat, TFORCE0 + 40 * TCLK)
    for edge in (0, 5, 20, 39):
        rise = TFORCE0 + edge * TCLK
        assert count_within(times, rise, 2.05e-9) == 20
        assert count_within(times, rise + TCLK / 2, 6.05e-9) == 11


def test_long_run_dense_through_the_wake_up_only():
    times, repeat = corners(force_edges.long_run())
    times = extended(times, repeat, TFORCE0 + 40 * TCLK)
    wake = force_edges.WAKE_EDGES
    assert wake > 8, "READY rises at edge 8"
    for edge in range(40):
        rise = TFORCE0 + edge * TCLK
        fall = rise + TCLK / 2
        dense = edge < wake
        assert count_within(times, rise, 2.05e-9) == (20 if dense else 1), edge
        assert count_within(times, fall, 6.05e-9) == (11 if dense else 1), edge
        # the corners 20, 5 and 1 ns ahead of both edges stay at every edge
        for before in (20e-9, 5e-9, 1e-9):
            assert count_within(times, fall - before, 1e-12) == 1, (edge, before)
            assert count_within(times, rise + TCLK - before, 1e-12) == 1, (edge, before)
