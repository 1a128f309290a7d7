import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURES = ROOT / "flow" / "irisum_figures.tcl"
DESIGN = "irisum_wake"


def make_run(tmp_path, slow=None, fast=None):
    """A run folder with a routed block and both corners' checks, newer than it."""
    results = tmp_path / "results" / "sky130hd" / DESIGN / "base"
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds"):
        (results / name).write_bytes(b"routed")
        os.utime(results / name, (1000, 1000))
    for corner, text in (("slow", slow), ("fast", fast)):
        if text is None:
            text = (CASES / f"flow_checks_{corner}.txt").read_text()
        (tmp_path / f"checks_{corner}.txt").write_text(text)
    return tmp_path


def case(which, **values):
    text = (CASES / f"flow_checks_{which}.txt").read_text()
    lines = []
    for line in text.splitlines():
        key = line.split()[0]
        if key in values:
            if values[key] is not None:
                lines.append(f"{key} {values[key]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run_figures(run, *options):
    print(f"running {FIGURES.name} on {run}")
    return subprocess.run(["tclsh", str(FIGURES), str(run), DESIGN, *options],
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


@pytest.fixture(autouse=True)
def need_tclsh():
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")


def test_worst_of_each_slack_and_its_corners(tmp_path):
    result = run_figures(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "violations": 0,
        "setup_slack_ns": 12.5,
        "hold_slack_ns": 0.125,
        "setup_slack_slow_ns": 12.5,
        "setup_slack_fast_ns": 14.25,
        "hold_slack_slow_ns": 0.9,
        "hold_slack_fast_ns": 0.125,
    }
    progress = [line for line in result.stdout.splitlines() if " = " not in line]
    assert progress == ["figures: irisum_wake has 36 cells on a 60 x 60 um die"]


def test_worst_taken_with_the_corners_the_other_way_round(tmp_path):
    slow = case("slow", setup_slack_ns="14.2500", hold_slack_ns="0.1250")
    fast = case("fast", setup_slack_ns="12.5000", hold_slack_ns="0.9000")
    result = run_figures(make_run(tmp_path, slow, fast))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_slack_ns"] == 12.5
    assert found["hold_slack_ns"] == 0.125
    assert found["setup_slack_fast_ns"] == 12.5
    assert found["hold_slack_slow_ns"] == 0.125


def test_negative_slack_is_the_worst(tmp_path):
    fast = case("fast", hold_slack_ns="-0.0400")
    found = figures(run_figures(make_run(tmp_path, fast=fast)).stdout)
    assert found["hold_slack_ns"] == -0.04


def test_violations_add_route_drc_and_antennas(tmp_path):
    slow = case("slow", route_drc="3", antenna_nets="2")
    fast = case("fast", route_drc="3", antenna_nets="2")
    result = run_figures(make_run(tmp_path, slow, fast))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == 5


@pytest.mark.parametrize("corner, values, message", [
    ("slow", {"setup_slack_ns": "nan"}, "no number for setup_slack_ns"),
    ("fast", {"hold_slack_ns": None}, "no number for hold_slack_ns"),
    ("slow", {"route_drc": "-1"}, "no count for route_drc"),
    ("fast", {"antenna_nets": "many nets"}, "cannot read"),
    ("slow", {"corner": "fast"}, "not the slow corner"),
])
def test_garbled_checks_fail(tmp_path, corner, values, message):
    text = case(corner, **values)
    run = make_run(tmp_path, **{corner: text})
    result = run_figures(run)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_missing_checks_fail(tmp_path):
    run = make_run(tmp_path)
    (run / "checks_fast.txt").unlink()
    result = run_figures(run)
    assert result.returncode != 0
    assert "checks_fast.txt is missing" in result.stderr
    assert result.stdout == ""


def test_empty_checks_fail(tmp_path):
    result = run_figures(make_run(tmp_path, slow=""))
    assert result.returncode != 0
    assert "not the slow corner" in result.stderr


def test_missing_database_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "results" / "sky130hd" / DESIGN / "base" / "6_final.odb").unlink()
    result = run_figures(run)
    assert result.returncode != 0
    assert "6_final.odb is missing" in result.stderr


def test_checks_older_than_the_database_fail(tmp_path):
    run = make_run(tmp_path)
    os.utime(run / "checks_slow.txt", (10, 10))
    result = run_figures(run)
    assert result.returncode != 0
    assert "older than the final database" in result.stderr


def test_layout_counts_must_agree_between_corners(tmp_path):
    result = run_figures(make_run(tmp_path, slow=case("slow", route_drc="1")))
    assert result.returncode != 0
    assert "route_drc differs" in result.stderr


def test_strict_fails_on_negative_slack_after_printing(tmp_path):
    run = make_run(tmp_path, fast=case("fast", hold_slack_ns="-0.0400"))
    result = run_figures(run, "--strict")
    assert result.returncode != 0
    assert "misses hold timing by 0.04 ns" in result.stderr
    assert figures(result.stdout)["hold_slack_ns"] == -0.04


def test_strict_fails_on_violations(tmp_path):
    slow = case("slow", antenna_nets="1")
    fast = case("fast", antenna_nets="1")
    result = run_figures(make_run(tmp_path, slow, fast), "--strict")
    assert result.returncode != 0
    assert "1 routing or antenna violations" in result.stderr


def test_strict_passes_a_clean_block(tmp_path):
    result = run_figures(make_run(tmp_path), "--strict")
    assert result.returncode == 0, result.stderr
