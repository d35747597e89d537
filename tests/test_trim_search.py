#------------------------------------------------------------------------------
# test_trim_search.py   Decision, logs and record of the trim search
#------------------------------------------------------------------------------
import importlib.util
import math
import re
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
    assert ".tran 5n 0.0001 0 2.5e-08 uic\n" in deck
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


def test_corners_sharing_a_trimset_must_agree():
    results = [{"trimset": 0, "code": 1}, {"trimset": 0, "code": 2}]
    with pytest.raises(ValueError, match="disagree"):
        search.gather_codes(results)


def test_corners_of_the_configuration():
    assert search.read_corners() == [("tt", 0), ("ss_cold", 1), ("ff_hot", 2)]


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
                       "vth_high_trimmed": "2.762500"}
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
