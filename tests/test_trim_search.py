#------------------------------------------------------------------------------
# test_trim_search.py   Decision, logs and record of the trim search
#------------------------------------------------------------------------------
import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("trim_search",
                                              ROOT / "trim" / "search.py")
search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search)

STEP   = 0.0375   # V a code, the design's step
TARGET = 2.78     # V, release target at the ramp's end


def rises_below(untrimmed, step=STEP, target=TARGET):
    """Release by the ramp's end for a threshold falling with the code."""
    return lambda code: untrimmed - step * code <= target


#------------------------------------------------------------------------------
# decision
#------------------------------------------------------------------------------
def test_known_answer():
    # 2.95 V untrimmed: code 4 gives 2.800 V, code 5 gives 2.7625 V
    assert search.TARGET == TARGET
    code, rises = search.find_code(rises_below(2.95))
    assert code == 5
    assert len(rises) == 4


def test_known_answer_refuses_other_step_and_direction():
    # twice the step would give 3; a reversed code would have no bracket
    assert search.find_code(rises_below(2.95, 2 * STEP))[0] == 3
    with pytest.raises(search.NoBracket):
        search.find_code(rises_below(2.95, -STEP))


@pytest.mark.parametrize("answer", range(-7, 8))
def test_every_bracket(answer):
    # release at the answer lies half a step below the target
    untrimmed = TARGET + STEP * (answer - 0.5)
    released = rises_below(untrimmed)
    code, rises = search.find_code(released)
    assert code == answer
    assert released(code) and not released(code - 1)
    assert 0 < TARGET - (untrimmed - STEP * code) < STEP
    assert len(rises) == (5 if answer == -7 else 4)
    assert all(outcome == released(tried) for tried, outcome in rises)


def test_lowest_code_brackets_after_a_fifth_rise():
    code, rises = search.find_code(rises_below(TARGET - 7.5 * STEP))
    assert code == -7
    assert rises[-1] == (-8, False)


def test_no_bracket_when_highest_code_holds():
    # even +7 leaves the threshold above the target
    untrimmed = TARGET + 7 * STEP + 0.01
    with pytest.raises(search.NoBracket, match=r"\+7 does not release"):
        search.find_code(rises_below(untrimmed))


def test_no_bracket_when_lowest_code_releases():
    # even -8 puts the threshold at or below the target
    untrimmed = TARGET - 8 * STEP - 0.01
    with pytest.raises(search.NoBracket, match=r"-8 releases"):
        search.find_code(rises_below(untrimmed))


def test_released_means_above_half_vdd():
    assert search.is_released({"por_end": 1.40, "half_end": 1.39})
    assert not search.is_released({"por_end": 1.38, "half_end": 1.39})


#------------------------------------------------------------------------------
# code to pins
#------------------------------------------------------------------------------
def pins_rule(code):
    """Bits as benches/trim_pins.spice computes them."""
    values = {"code": code, "floor": math.floor}
    for line in (ROOT / "benches" / "trim_pins.spice").read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*\{(.*)\}\s*$", line)
        if not match:
            continue
        expression = match.group(2)
        choice = re.fullmatch(r"(.*)\?(.*):(.*)", expression)
        if choice:
            expression = "(({1}) if ({0}) else ({2}))".format(*choice.groups())
        values[match.group(1)] = eval(expression, {}, values)
    return tuple(int(values[f"trim_b{bit}"]) for bit in (3, 2, 1, 0))


@pytest.mark.parametrize("code, bits", [(-8, (1, 0, 0, 0)), (-1, (1, 1, 1, 1)),
                                        (0, (0, 0, 0, 0)), (7, (0, 1, 1, 1))])
def test_code_bits(code, bits):
    assert search.code_bits(code) == bits
    assert pins_rule(code) == bits
    trim3, trim2, trim1, trim0 = bits
    assert -8 * trim3 + 4 * trim2 + 2 * trim1 + trim0 == code


def test_code_bits_outside_range():
    for code in (-9, 8):
        with pytest.raises(ValueError):
            search.code_bits(code)


#------------------------------------------------------------------------------
# logs
#------------------------------------------------------------------------------
SEARCH_NAMES = ("por_end", "half_end")


def test_log_released():
    measures = search.read_log(CASES / "trim_search_released.log", SEARCH_NAMES)
    assert search.is_released(measures)
    assert measures["half_end"] == pytest.approx(1.389992)


def test_log_held():
    measures = search.read_log(CASES / "trim_search_held.log", SEARCH_NAMES)
    assert not search.is_released(measures)


def test_log_threshold():
    measures = search.read_log(CASES / "trim_threshold.log", ("vth_high",))
    assert measures["vth_high"] == pytest.approx(2.776207)


def test_log_missing(tmp_path):
    with pytest.raises(search.SimulationError, match="no ngspice log"):
        search.read_log(tmp_path / "absent.log", SEARCH_NAMES)


def test_log_error_line():
    # both measures are there: the error line alone must fail it
    text = (CASES / "trim_search_error.log").read_text()
    assert search.read_measures(text, SEARCH_NAMES)
    with pytest.raises(search.SimulationError, match="Error: measure"):
        search.read_log(CASES / "trim_search_error.log", SEARCH_NAMES)


def test_log_garbled_measure():
    with pytest.raises(search.SimulationError, match="garbled"):
        search.read_log(CASES / "trim_search_garbled.log", SEARCH_NAMES)


def test_log_missing_measure():
    with pytest.raises(search.SimulationError, match="no measure half_end"):
        search.read_log(CASES / "trim_search_missing.log", SEARCH_NAMES)


@pytest.mark.parametrize("value", ["nan", "inf", "1_0", "2.7e", "failed"])
def test_measure_refuses_non_numbers(value):
    with pytest.raises(search.SimulationError):
        search.read_measures(f"vth_high = {value}\n", ("vth_high",))


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def test_search_deck_stops_at_the_ramp_end():
    deck = search.search_deck("/h/header.spice", "/h/cells.spice", -3)
    assert ".param code = -3\n" in deck
    assert f".include {search.HARNESS}\n" in deck
    assert "pwl(0 0 0.0001 2.78)\n" in deck
    assert ".tran 5n 0.0001 0 5e-08 uic\n" in deck
    assert "find v(por_n) at=0.0001\n" in deck
    assert deck.index(".include /h/header.spice") < deck.index(".param code")


def test_threshold_deck_measures_past_start():
    deck = search.threshold_deck("/h/header.spice", "/h/cells.spice", 2)
    assert "pwl(0 0 0.0001 {vdd} 0.00012 {vdd})" in deck
    assert "rise=1 from={0.1/vdd*0.0001}" in deck


#------------------------------------------------------------------------------
# trim record
#------------------------------------------------------------------------------
def test_record_keeps_its_format():
    case = CASES / "trim_codes_three.spice"
    codes = search.read_record(case)
    assert codes == {0: -1, 1: 1, 2: -2}
    assert search.record_text(codes) == case.read_text()


def test_record_round_trip(tmp_path):
    codes = {0: 7, 1: -8, 2: 0, 3: -1}
    path = tmp_path / "codes.spice"
    path.write_text(search.record_text(codes))
    assert search.read_record(path) == codes
    assert "written by trim/search.py" in path.read_text()


def test_merge_keeps_unsearched_codes():
    codes = {0: -1, 1: 1, 2: -2, 5: 4}
    rows = {5: "| 5 | ss, typ, typ | earlier run |"}
    found = {"trimset": 1, "code": 2, "corner": "ss_cold", "config": "c.toml",
             "process": "ss", "res": "wcs", "cap": "wcs",
             "vth_high_untrimmed": 2.8, "vth_high_trimmed": 2.77,
             "rises": [{}] * 4, "run": "build/x", "seconds": 1, "when": "now"}
    lost = dict(found, trimset=2, code=None, failure="no bracket")
    merged, table = search.merge([found, lost], codes, rows)
    assert merged == {0: -1, 1: 2, 5: 4}
    assert table[5] == rows[5]
    assert "| +2 |" in table[1] and "| none |" in table[2]


def write_config(folder, name, corners):
    """A configuration of the given corners, as (name, process, res, trimset)."""
    text = ""
    for corner, process, res, trimset in corners:
        text += (f'[[corner]]\nname = "{corner}"\nprocess = "{process}"\n'
                 f'vdd = 3.3\ntemp = 27\n')
        if res:
            text += f'res = "{res}"\ncap = "{res}"\n'
        text += f"params = {{trimset = {trimset}}}\n\n"
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("other", [("ss", None), ("tt", "wcs")],
                         ids=["process", "res"])
def test_trimset_of_unlike_corners_is_refused(tmp_path, other):
    first = write_config(tmp_path, "a.toml", [("tt", "tt", None, 0)])
    second = write_config(tmp_path, "b.toml", [("odd", *other, 0)])
    corners = search.read_corners(first) + search.read_corners(second)
    with pytest.raises(ValueError, match="trimset 0 joins tt"):
        search.plan_searches(corners)


def test_trimset_of_like_corners_is_searched_once(tmp_path):
    config = write_config(tmp_path, "a.toml", [("tt", "tt", None, 0),
                                               ("tt_hot", "tt", "typ", 0),
                                               ("ss_wcs", "ss", "wcs", 1)])
    planned = search.plan_searches(search.read_corners(config))
    assert [(corner["corner"], corner["trimset"]) for corner in planned] == \
        [("tt", 0), ("ss_wcs", 1)]


def test_corner_without_trimset_is_refused(tmp_path):
    path = tmp_path / "a.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n'
                    'temp = 27\n')
    with pytest.raises(ValueError, match="no trimset"):
        search.read_corners(path)


def test_corners_of_the_configurations():
    corners = [corner for config in search.signoff_configs()
               for corner in search.read_corners(config)]
    found = {(corner["corner"], corner["trimset"]) for corner in corners}
    assert {("tt", 0), ("ss_cold", 1), ("ff_hot", 2),
            ("ff_cold_wcs", 8)} <= found
    assert all(not config.name.endswith(".limits.toml")
               for config in search.signoff_configs())


def test_pairings_have_their_trimsets():
    pairings = {(corner["process"], corner["res"], corner["cap"]):
                corner["trimset"] for corner in
                search.read_corners(ROOT / "trim" / "pairings.toml")}
    assert pairings == {("tt", "typ", "typ"): 0, ("ss", "wcs", "wcs"): 1,
                        ("ff", "bcs", "bcs"): 2, ("tt", "wcs", "wcs"): 3,
                        ("tt", "bcs", "bcs"): 4, ("ss", "typ", "typ"): 5,
                        ("ss", "bcs", "bcs"): 6, ("ff", "typ", "typ"): 7,
                        ("ff", "wcs", "wcs"): 8}
    # every configuration agrees with the pairings' trimsets
    corners = [corner for config in search.signoff_configs()
               for corner in search.read_corners(config)]
    search.plan_searches(corners + search.read_corners(
        ROOT / "trim" / "pairings.toml"))


#------------------------------------------------------------------------------
# every trimset, with a stand-in signoff
#------------------------------------------------------------------------------
def test_search_writes_found_codes_and_keeps_the_rest(tmp_path, monkeypatch):
    record, table = tmp_path / "codes.spice", tmp_path / "record.md"
    record.write_text(search.record_text({0: -1, 5: 4, 8: 2}))
    table.write_text(search.table_text({5: "| 5 | ss, typ, typ | kept |"},
                                       {5: 4}))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(search, "RECORD", record)
    monkeypatch.setattr(search, "TABLE", table)
    monkeypatch.setattr(search, "ROOT", tmp_path)
    config = write_config(tmp_path, "c.toml", [("tt", "tt", None, 0),
                                               ("ss_cold", "ss", "wcs", 1),
                                               ("ff_cold_wcs", "ff", "wcs", 8)])
    fake = f"{CASES / 'trim_fake_signoff.py'}"
    wrapper = tmp_path / "signoff"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {fake} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setattr(search, "signoff_configs", lambda: [config])

    assert search.run_all(str(wrapper), 2) == 1
    # found codes written, the unsearched trimset kept, no code where none brackets
    assert search.read_record(record) == {0: 3, 1: 2, 5: 4}
    rows = search.read_table(table)
    assert set(rows) == {0, 1, 5, 8}
    assert "kept" in rows[5] and "none" in rows[8]
    assert "trimset == 8" not in record.read_text()


def test_search_refuses_unlike_corners_and_keeps_the_record(tmp_path,
                                                            monkeypatch):
    record = tmp_path / "codes.spice"
    record.write_text(search.record_text({0: -1}))
    before = record.read_text()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(search, "RECORD", record)
    monkeypatch.setattr(search, "TABLE", tmp_path / "record.md")
    config = write_config(tmp_path, "c.toml", [("tt", "tt", None, 0),
                                               ("ss", "ss", None, 0)])
    monkeypatch.setattr(search, "signoff_configs", lambda: [config])
    assert search.run_all("false", 1) == 2
    assert record.read_text() == before
    assert not (tmp_path / "record.md").exists()


#------------------------------------------------------------------------------
# selector, on ngspice
#------------------------------------------------------------------------------
def select(folder, codes, trimset):
    """ngspice on a deck that sets trimset as signoff does; (exit, log)."""
    (folder / "codes.spice").write_text(search.record_text(codes))
    # signoff sets the corner's parameters before and after the deck's defaults
    deck = folder / "select.sp"
    deck.write_text("* selector\n"
                    f".param trimset={trimset}\n"
                    ".param vdd=3.3 trimset=0\n"
                    ".include codes.spice\n"
                    "VCODE code 0 {code}\n"
                    "RCODE code 0 1k\n"
                    ".tran 1n 2n\n"
                    ".meas tran code_value find v(code) at=1n\n"
                    f".param trimset={trimset}\n"
                    ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("trimset, code", [(0, -1), (1, 1), (2, -2), (8, 7)])
def test_selector_gives_the_trimsets_code(tmp_path, trimset, code):
    status, log = select(tmp_path, {0: -1, 1: 1, 2: -2, 8: 7}, trimset)
    assert status == 0, log
    value = re.search(r"^code_value\s*=\s*(\S+)", log, re.MULTILINE)
    assert value and float(value.group(1)) == code


@pytest.mark.parametrize("trimset", [3, 9, 1.5])
def test_selector_fails_on_an_unknown_trimset(tmp_path, trimset):
    status, log = select(tmp_path, {0: -1, 1: 1, 2: -2, 8: 7}, trimset)
    assert status != 0
    assert "trimset_has_no_code_in_trim_codes_spice" in log
    assert "code_value" not in log


def test_selector_fails_with_no_codes(tmp_path):
    status, log = select(tmp_path, {}, 0)
    assert status != 0
    assert "trimset_has_no_code_in_trim_codes_spice" in log


def test_committed_record_guards_its_own_trimsets():
    text = search.RECORD.read_text()
    codes = search.read_record(search.RECORD)
    guarded = {int(trimset) for trimset in
               re.findall(r"^\.(?:if|elseif) \(trimset == (\d+)\)$", text,
                          re.MULTILINE)}
    assert guarded == set(codes)
    assert text == search.record_text(codes)


#------------------------------------------------------------------------------
# command bench, with a stand-in ngspice
#------------------------------------------------------------------------------
@pytest.fixture
def bench(tmp_path, monkeypatch):
    record = tmp_path / "codes.spice"
    record.write_text(search.record_text({0: 3, 1: 5}))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(search, "RECORD", record)
    monkeypatch.setattr(search, "SPICE",
                        [sys.executable, str(CASES / "trim_fake_ngspice.py")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TRIMSET", "0")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_check_prints_figures(bench, capsys):
    assert search.main(["--check"]) == 0
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE))
    assert figures == {"code": "5", "code_drift": "2",
                       "vth_high_untrimmed": "2.950000",
                       "vth_high_trimmed": "2.762500",
                       "trim_step_mv": "37.500"}
    assert (bench / search.RESULT).is_file()


def test_check_fails_on_a_simulation_error(bench, capsys, monkeypatch):
    monkeypatch.setenv("TRIM_FAKE_ERROR", "1")
    assert search.main(["--check"]) != 0
    assert " = " not in capsys.readouterr().out
    assert not (bench / search.RESULT).exists()


def test_check_fails_without_a_recorded_code(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRIMSET", "2")
    assert search.main(["--check"]) != 0
    assert "code_drift" not in capsys.readouterr().out


def test_check_fails_without_a_trimset(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIMSET")
    assert search.main(["--check"]) != 0
    assert " = " not in capsys.readouterr().out


def test_check_records_no_bracket(bench, capsys, monkeypatch):
    # even +7 leaves 3.50 - 0.2625 V above the target
    monkeypatch.setenv("TRIM_FAKE_UNTRIMMED", "3.5")
    assert search.main(["--check"]) != 0
    assert " = " not in capsys.readouterr().out
    result = json.loads((bench / search.RESULT).read_text())
    assert result["code"] is None and "+7 does not release" in result["failure"]
    assert result["vth_high_untrimmed"] == pytest.approx(3.5)
    assert result["step"] == pytest.approx(0.0375)
    assert result["step_codes"] == [6, 7]


def test_step_codes_at_the_range_ends():
    assert search.step_codes(0) == (-1, 0)
    assert search.step_codes(7) == (6, 7)
    assert search.step_codes(-8) == (-8, -7)


def test_code_names_of_the_sweep():
    assert search.code_name(-8) == "vth_high_code_m8"
    assert search.code_name(0) == "vth_high_code_0"
    assert search.code_name(7) == "vth_high_code_p7"
    assert len({search.code_name(code) for code in range(-8, 8)}) == 16
