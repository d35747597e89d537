#------------------------------------------------------------------------------
# test_floor.py   Lowest valid VDD and release from the floor bench's data
#------------------------------------------------------------------------------
# The cases are written by tests/cases/floor_cases.py: VDD on a 10 mV grid, so
# a crossing interpolated across a step of por_n lies within 10 mV.
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import floor                                            # noqa: E402

GRID = 0.01     # V, the cases' VDD step


def figures(case):
    return floor.floor_and_release(floor.read_data(CASES / case))


#------------------------------------------------------------------------------
# known answers
#------------------------------------------------------------------------------
def test_follows_to_0v4_then_held():
    floor_v, vdd_release = figures("floor_follow.txt")
    assert floor_v == pytest.approx(0.4, abs=GRID)
    assert vdd_release == pytest.approx(2.7, abs=GRID)


def test_held_from_the_start_is_zero():
    floor_v, vdd_release = figures("floor_held.txt")
    assert floor_v == 0
    assert vdd_release == pytest.approx(2.7, abs=GRID)


@pytest.mark.parametrize("case", ["floor_high_last.txt", "floor_high_first.txt"])
def test_highest_stretch_in_either_order(case):
    # stretches end at 0.25 and 0.4 V; the floor is the higher in both orders
    floor_v, vdd_release = figures(case)
    assert floor_v == pytest.approx(0.4, abs=GRID)
    assert vdd_release == pytest.approx(2.7, abs=GRID)


def test_columns_found_by_name():
    assert figures("floor_swapped.txt") == figures("floor_follow.txt")


def test_crossing_interpolates():
    # por_n - VDD/2 goes from +0.1 at 1.0 V to -0.3 at 1.2 V: zero at 1.05 V
    assert floor.crossing((0, 1.0, 0.6), (1, 1.2, 0.3)) == pytest.approx(1.05)


#------------------------------------------------------------------------------
# no release
#------------------------------------------------------------------------------
def test_held_to_the_end_fails():
    with pytest.raises(floor.FloorError, match="below VDD/2 at the end"):
        figures("floor_no_release.txt")


def test_never_held_fails():
    with pytest.raises(floor.FloorError, match="never held"):
        figures("floor_never_held.txt")


#------------------------------------------------------------------------------
# unreadable data
#------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(floor.FloorError, match="no data file"):
        floor.read_data(tmp_path / "floor.txt")


@pytest.mark.parametrize("case, message", [
    ("floor_empty.txt", "empty"),
    ("floor_garbled.txt", "line 41: garbled"),
    ("floor_short_row.txt", "line 41: garbled"),
    ("floor_header.txt", "header garbled"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(floor.FloorError, match=message):
        floor.read_data(CASES / case)


def test_one_point_fails(tmp_path):
    data = tmp_path / "floor.txt"
    data.write_text(" time v(vddp) v(por_n)\n 1e-3 0.1 0.0\n")
    with pytest.raises(floor.FloorError, match="fewer than two"):
        floor.read_data(data)


def test_time_going_back_fails(tmp_path):
    data = tmp_path / "floor.txt"
    data.write_text(" time v(vddp) v(por_n)\n 2e-3 0.1 0.0\n 1e-3 0.2 0.0\n")
    with pytest.raises(floor.FloorError, match="time does not rise"):
        floor.read_data(data)


#------------------------------------------------------------------------------
# the script as signoff runs it
#------------------------------------------------------------------------------
def run(env, *args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "floor.py"), *args],
                          capture_output=True, text=True, env=env)


def test_prints_figures_from_signoff_dir(tmp_path):
    (tmp_path / "floor.txt").write_text((CASES / "floor_follow.txt").read_text())
    result = run({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["floor_v"]) == pytest.approx(0.4, abs=GRID)
    assert float(printed["vdd_release"]) == pytest.approx(2.7, abs=GRID)


@pytest.mark.parametrize("case", ["floor_garbled.txt", "floor_no_release.txt",
                                  "missing.txt"])
def test_exits_non_zero(case):
    result = run({}, str(CASES / case))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "floor.py:" in result.stderr


def test_no_folder_fails():
    result = run({})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
