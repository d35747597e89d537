"""Tests of the ramp sweep's readers and its record's units."""
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

import sweep    # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_read_figures_known_answer(tmp_path):
    path = write(tmp_path, "vth_high            =  2.788072e+00\n"
                           "vth_low             =  2.250100e+00\nother = 3\n")
    assert sweep.read_figures(path, ("vth_high", "vth_low")) == \
        {"vth_high": 2.788072, "vth_low": 2.2501}


def test_read_figures_optional_failed_or_missing(tmp_path):
    path = write(tmp_path, "vth_high = 3.2996\nt_trip = failed\n")
    found = sweep.read_figures(path, ("vth_high", "t_trip", "vth_low"),
                               optional=("t_trip", "vth_low"))
    assert found == {"vth_high": 3.2996, "t_trip": None, "vth_low": None}


def test_read_figures_refusals(tmp_path):
    with pytest.raises(sweep.SweepError, match="no figure vth_low"):
        sweep.read_figures(write(tmp_path, "vth_high = 2.7\n"), ("vth_high", "vth_low"))
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.read_figures(write(tmp_path, "vth_high = failed\n"), ("vth_high",))
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.read_figures(write(tmp_path, "vth_high = 2.7.1\n"), ("vth_high",))
    with pytest.raises(sweep.SweepError, match="twice"):
        sweep.read_figures(write(tmp_path, "vth_high = 2.7\nvth_high = 2.8\n"), ("vth_high",))
    with pytest.raises(sweep.SweepError, match="no log"):
        sweep.read_figures(tmp_path / "none.log", ("vth_high",))


def test_folder_ramp():
    assert sweep.folder_ramp("tt_tramp_1e-09") == 1e-9
    assert sweep.folder_ramp("tt_tramp_0.0001_vdd_3.3") == 1e-4
    assert sweep.folder_ramp("tt_vdd_3.3") is None


def test_ramp_text_units():
    assert sweep.ramp_text(1e-9) == "1 ns"
    assert sweep.ramp_text(1e-7) == "100 ns"
    assert sweep.ramp_text(1e-5) == "10 us"
    assert sweep.ramp_text(0.1) == "100 ms"


def test_sweep_covers_the_ramps_and_codes():
    assert sweep.RAMPS[0] == 1e-9 and sweep.RAMPS[-1] == 0.1 and len(sweep.RAMPS) == 9
    assert set(sweep.CODES) == {-8, 0, 7}
    assert set(sweep.TRANSISTOR_RAMPS) == {1e-9, 1e-7, 1e-5, 1e-4, 1e-3}


def test_corners_of_the_sweep_are_the_locked_ones():
    locked = tomllib.loads((ROOT / "signoff" / "regard.limits.toml").read_text())["corner"]
    copied = tomllib.loads((ROOT / "model" / "sweep.toml").read_text())["corner"]
    assert copied == locked
    assert [corner["name"] for corner in sweep.read_corners()] == ["tt", "ss_cold", "ff_hot"]


def test_volts_and_micro():
    assert sweep.volts(2.78811) == "2.788"
    assert sweep.volts(-1e-7) == "0.000"
    assert sweep.volts(None) == "-"
    assert sweep.micro(1.7914e-6) == "1.791"
