#------------------------------------------------------------------------------
# test_crossings.py   Figures and judgement of the crossing runs
#------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "trim"))

import crossings                                        # noqa: E402
import values                                           # noqa: E402


def run_folders(table, out):
    """The run folders that signoff would leave for a values.csv."""
    for entry in values.read_values(table):
        (out / "spec" / "thresholds" /
         entry["where"].replace(" ", "_").replace("=", "_")).mkdir(
            parents=True, exist_ok=True)


def points_of(tmp_path, case):
    table = tmp_path / "values.csv"
    shutil.copy(CASES / case, table)
    run_folders(CASES / "crossings_values.csv", tmp_path)
    return crossings.read_points(values.read_values(table), tmp_path)


#------------------------------------------------------------------------------
# values.csv
#------------------------------------------------------------------------------
def test_points_of_one_pairing(tmp_path):
    points = points_of(tmp_path, "crossings_values.csv")
    assert len(points) == 6
    point = points[(27.0, 3.6)]
    assert point["vth_high"] == pytest.approx(2.779)
    assert point["vth_low"] == pytest.approx(2.254)
    assert point["hysteresis"] == pytest.approx(0.525)
    assert point["run"].endswith("tt_typ_temp_27.0_tramp_0.0001_vdd_3.6")


def test_missing_values_fail(tmp_path):
    with pytest.raises(values.ValuesError, match="missing"):
        values.read_values(tmp_path / "values.csv")


def test_missing_point_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="no V_TH,LOW at 125 C, 3.6 V"):
        points_of(tmp_path, "crossings_values_missing.csv")


def test_garbled_value_fails():
    with pytest.raises(values.ValuesError, match="line .*garbled"):
        values.read_values(CASES / "crossings_values_garbled.csv")


def test_garbled_header_fails():
    with pytest.raises(values.ValuesError, match="header"):
        values.read_values(CASES / "crossings_values_header.csv")


def test_empty_values_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(values.ValuesError, match="no figures"):
        values.read_values(table)


def test_missing_run_folder_fails(tmp_path):
    # figures whose run folder is gone cannot be named
    with pytest.raises(values.ValuesError, match="no run folder"):
        crossings.read_points(
            values.read_values(CASES / "crossings_values.csv"), tmp_path)


@pytest.mark.parametrize("where", ["tt temp=hot vdd=3.3", "tt temp 27",
                                   "tt vdd=3.3 sample x", ""])
def test_garbled_place_fails(where):
    with pytest.raises(values.ValuesError):
        values.parse_where(where)


def test_place_of_a_run():
    assert values.parse_where("tt_typ code=-2.0 temp=27.0 vdd=3.6 sample 12") \
        == ("tt_typ", {"code": -2.0, "temp": 27.0, "vdd": 3.6}, 12)


#------------------------------------------------------------------------------
# windows
#------------------------------------------------------------------------------
@pytest.mark.parametrize("name, value, met", [
    ("vth_high", 2.600, True), ("vth_high", 2.599, False),
    ("vth_high", 2.950, True), ("vth_high", 2.951, False),
    ("vth_low", 2.000, True), ("vth_low", 1.999, False),
    ("vth_low", 2.450, True), ("vth_low", 2.451, False),
    ("hysteresis", 0.250, True), ("hysteresis", 0.249, False),
    ("hysteresis", 5.0, True)])
def test_window_edges(name, value, met):
    assert values.inside(value, crossings.WINDOWS[name]) is met


def test_point_just_outside_is_named():
    point = {"vth_high": 2.95, "vth_low": 2.451, "hysteresis": 0.249}
    failures = crossings.point_failures(point)
    assert len(failures) == 2
    assert failures[0].startswith("V_TH,LOW 2.451 V outside 2.00-2.45 V")
    assert failures[1].startswith("H 0.249 V outside at least 0.25 V")
    assert crossings.point_failures(
        {"vth_high": 2.95, "vth_low": 2.45, "hysteresis": 0.25}) == []


#------------------------------------------------------------------------------
# worst of several
#------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    window = crossings.WINDOWS["vth_high"]
    assert values.worst([2.61, 2.90][::order], window) == 2.61
    assert values.worst([2.70, 2.94][::order], window) == 2.94
    assert values.worst([2.50, 3.00][::order], window) == 2.50
    assert values.worst([0.40, 0.30][::order],
                        crossings.WINDOWS["hysteresis"]) == 0.30


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_of_a_pairing(order):
    entries = [{"vth_high": 2.62, "vth_low": 2.40, "hysteresis": 0.30},
               {"vth_high": 2.90, "vth_low": 2.05, "hysteresis": 0.60}][::order]
    points = dict(enumerate(entries))
    assert crossings.worst_figures(points) == {"vth_high": 2.62,
                                               "vth_low": 2.05,
                                               "hysteresis": 0.30}


def test_worst_of_nothing_fails():
    with pytest.raises(values.ValuesError):
        values.worst([], (2.6, 2.95))


#------------------------------------------------------------------------------
# report
#------------------------------------------------------------------------------
def pairing(tmp_path, **changes):
    return {"name": "tt_typ", "trimset": 0, "pairing": "tt, typ, typ",
            "code": -1, "step": 0.0365, "untrimmed": 2.735,
            "search_run": "build/trim/regard/tt/run",
            "points": points_of(tmp_path, "crossings_values.csv")} | changes


def test_report_of_met_and_failed_pairings(tmp_path):
    met = pairing(tmp_path)
    outside = pairing(tmp_path, name="ss_typ")
    outside["points"] = {key: dict(point) for key, point
                         in outside["points"].items()}
    outside["points"][(125.0, 3.6)]["vth_low"] = 1.95
    lost = pairing(tmp_path, name="ff_wcs", code=None, points={},
                   failure="no code: no bracket")
    text = crossings.report_text([met, outside, lost], "now")
    assert text.startswith("# Crossings\n\nGenerated by trim/crossings.py")
    assert "| tt_typ | tt, typ, typ | 0 | -1 | 2.735 | 36.5 | 2.739 | 2.128 " \
           "| 0.437 | met |" in text
    assert "failed, 1 of 6 points outside" in text
    assert "V_TH,LOW 1.950 V outside 2.00-2.45 V" in text
    assert "| ff_wcs | tt, typ, typ | 0 | none |" in text
    assert "1 of 3 pairings meet every window" in text
    assert [p["name"] for p in crossings.failed([met, outside, lost])] == \
        ["ss_typ", "ff_wcs"]


def test_sweep_options():
    assert crossings.sweep_options() == ["--at", "temp=-40,27,125",
                                         "--at", "vdd=3.0,3.6",
                                         "--samples", "0", "-j", "1"]


#------------------------------------------------------------------------------
# netlist named in the records
#------------------------------------------------------------------------------
def test_netlist_follows_the_layout_key(tmp_path):
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[library]\ncells = ["regard"]\nschematic = "ip/regard.spice"\n'
                     'layout = "build/layout/regard.gds"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text('[library]\ncells = ["regard"]\nschematic = "ip/regard.spice"\n')
    assert values.netlist_of(drawn) == "extracted layout"
    assert values.netlist_of(plain) == "schematic"


def test_netlist_of_a_missing_or_garbled_configuration(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = \n")
    for config in (tmp_path / "missing.toml", garbled):
        with pytest.raises(values.ValuesError):
            values.netlist_of(config)
