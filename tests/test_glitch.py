#------------------------------------------------------------------------------
# test_glitch.py   Bisection and readers of the dip search
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import glitch                                           # noqa: E402


def synthetic(boundary):
    """A dip trips from boundary on, and the widths run are kept."""
    widths = []

    def run(width):
        widths.append(width)
        return {"trip": width >= boundary}
    return run, widths


#------------------------------------------------------------------------------
# bisection
#------------------------------------------------------------------------------
@pytest.mark.parametrize("boundary", [7e-9, 3e-7, 1.234e-6, 9e-6])
def test_bisection_finds_a_known_boundary(boundary):
    run, widths = synthetic(boundary)
    status, trials = glitch.bisect(run)
    assert status == "bisected"
    assert len(trials) == len(widths) == 2 + glitch.STEPS
    trip = glitch.shortest_trip(trials)["width"]
    clear = glitch.longest_clear(trials)["width"]
    assert clear < boundary <= trip
    assert trip / clear < 1.07
    assert trip / boundary < 2 ** 0.1


def test_bisection_runs_the_ends_first_on_a_log_scale():
    run, widths = synthetic(3e-7)
    glitch.bisect(run)
    assert widths[:2] == [glitch.LONGEST, glitch.SHORTEST]
    assert widths[2] == pytest.approx(math.sqrt(glitch.LONGEST * glitch.SHORTEST))


def test_bisection_records_the_ends_of_the_range():
    run, widths = synthetic(20e-6)
    status, trials = glitch.bisect(run)
    assert status == "longest clear" and len(trials) == 2
    assert glitch.shortest_trip(trials) is None
    assert glitch.longest_clear(trials)["width"] == glitch.LONGEST

    run, widths = synthetic(1e-9)
    status, trials = glitch.bisect(run)
    assert status == "shortest trips" and len(trials) == 2
    assert glitch.shortest_trip(trials)["width"] == glitch.SHORTEST
    assert glitch.longest_clear(trials) is None

    status, trials = glitch.bisect(lambda width: {"trip": width < 1e-6})
    assert status == "inverted" and len(trials) == 2


def test_bisection_keeps_the_trials_before_a_failure():
    def run(width):
        if width < glitch.LONGEST:
            raise glitch.GlitchError("ngspice exited with 1")
        return {"trip": True}
    trials = []
    with pytest.raises(glitch.GlitchError):
        glitch.bisect(run, trials=trials)
    assert [trial["step"] for trial in trials] == ["longest"]


def test_depths_from_below_the_threshold_to_zero():
    depths = glitch.depths_below(2.248)
    assert len(depths) == glitch.DEPTHS
    assert depths[0] == pytest.approx(2.148) and depths[-1] == 0.0
    assert all(a > b for a, b in zip(depths, depths[1:]))
    with pytest.raises(glitch.GlitchError):
        glitch.depths_below(0.05)


#------------------------------------------------------------------------------
# shortest and worst
#------------------------------------------------------------------------------
def trial(width, trip, pulse=30e-6, ended=True):
    return {"width": width, "trip": trip, "pulse": pulse, "ended": ended}


def test_shortest_trip_and_longest_clear_in_both_orders():
    trials = [trial(1e-6, True), trial(4e-7, True), trial(2e-7, False), trial(3e-7, False)]
    for order in (trials, trials[::-1]):
        assert glitch.shortest_trip(order)["width"] == 4e-7
        assert glitch.longest_clear(order)["width"] == 3e-7


def test_pulse_range_in_both_orders():
    short, long = trial(1e-6, True, 21e-6), trial(2e-6, True, 48e-6)
    for order in ([short, long], [long, short]):
        least, greatest = glitch.pulse_range(order)
        assert least["pulse"] == 21e-6 and greatest["pulse"] == 48e-6


def test_pulse_that_never_ends_is_the_greatest():
    held = trial(1e-6, True, 100.5e-6, ended=False)
    longer = trial(1e-6, True, 120e-6)
    for order in ([held, longer, None], [None, longer, held]):
        assert glitch.pulse_range(order)[1] is held
    assert glitch.pulse_range([None]) is None


#------------------------------------------------------------------------------
# ngspice logs
#------------------------------------------------------------------------------
def test_read_trial_known_answer():
    figures = glitch.read_trial(CASES / "glitch_trip.log")
    assert figures["trip"] is True and figures["ended"] is True
    assert figures["pulse"] == pytest.approx(33.546e-6)
    assert figures["trip_s"] == pytest.approx(33.5437e-6)


def test_read_trial_short_low_is_no_trip():
    figures = glitch.read_trial(CASES / "glitch_clear.log")
    assert figures["trip"] is False
    assert figures["trip_s"] == pytest.approx(30e-9)


def test_read_trial_pulse_that_never_ends():
    figures = glitch.read_trial(CASES / "glitch_never_ends.log")
    assert figures["trip"] is True and figures["ended"] is False
    assert figures["pulse"] == pytest.approx(100.518e-6)
    assert glitch.pulse_text(figures) == "at least 100.52, not ended"


@pytest.mark.parametrize("case, message", [
    ("glitch_garbled.log", "garbled"),
    ("glitch_missing.log", "no measure half_end"),
    ("glitch_error.log", "out of interval"),
    ("glitch_held.log", "not released"),
    ("glitch_none.log", "no ngspice log"),
])
def test_read_trial_refuses(case, message):
    with pytest.raises(glitch.GlitchError, match=message):
        glitch.read_trial(CASES / case)


#------------------------------------------------------------------------------
# model output
#------------------------------------------------------------------------------
def test_read_model_known_answer():
    figures = glitch.read_model((CASES / "glitch_model_trip.txt").read_text())
    assert figures["trip"] is True and figures["ended"] is True
    assert figures["pulse"] == pytest.approx(1.716202e-6)


def test_read_model_refuses():
    with pytest.raises(glitch.GlitchError, match="garbled"):
        glitch.read_model((CASES / "glitch_model_garbled.txt").read_text())
    with pytest.raises(glitch.GlitchError, match="no output"):
        glitch.read_model("", returncode=1)
    with pytest.raises(glitch.GlitchError, match="no low_s"):
        glitch.read_model("released = 1\ntrip_s = 0\npor_end = 1\n")
    with pytest.raises(glitch.GlitchError, match="failed"):
        glitch.read_model("FATAL: tb_dip: por_n unknown\n", returncode=0)
    with pytest.raises(glitch.GlitchError, match="not released"):
        glitch.read_model("released = 0\nlow_s = 0\ntrip_s = 0\npor_end = 1\n")


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def test_trial_deck_widths_between_midpoints():
    deck = glitch.trial_deck("header.spice", "cells.spice", 1.8, 1e-6)
    source = next(line for line in deck.splitlines() if line.startswith("VSRC"))
    times = [float(word) for word in source.split("pwl(")[1].split()[::2]
             if not word.startswith("{")]
    assert times[:2] == [0.0, glitch.T_UP]
    fall, rise = times[3], times[4]
    assert fall - glitch.T_DIP == pytest.approx(glitch.EDGE)
    assert (rise + glitch.EDGE / 2) - (glitch.T_DIP + glitch.EDGE / 2) == pytest.approx(1e-6)
    assert ".include cells.spice" in deck and "codes.spice" in deck


def test_trial_deck_ends_on_a_whole_step_and_refines_on_request():
    deck = glitch.trial_deck("header.spice", "cells.spice", 0.665, 1.8464e-6)
    stop = float(next(line for line in deck.splitlines()
                      if line.startswith(".csparam t_stop")).split("=")[1])
    assert stop / 100e-9 == pytest.approx(round(stop / 100e-9), abs=1e-6)
    assert "tran 5n $&t_stop 0 50n uic" in deck
    fine = glitch.trial_deck("header.spice", "cells.spice", 0.665, 1.8464e-6, fine=True)
    assert "tran 1n $&t_stop 0 5n uic" in fine


def test_a_stalled_run_is_told_apart():
    assert glitch.stalled(glitch.GlitchError(
        "dip4_0.log: ngspice exited with 1: doAnalyses: TRAN:  Timestep too small; "
        "time = 5.00006e-05"))
    assert not glitch.stalled(glitch.GlitchError("dip3_7.log: no measure por_end"))


#------------------------------------------------------------------------------
# the record's ratio of the shortest tripping widths
#------------------------------------------------------------------------------
def point(status, width=None):
    trials = [{"width": width, "trip": True}] if width is not None else []
    return {"status": status, "trials": trials}


def test_ratio_is_the_model_over_the_transistors():
    real, model = point("bisected", 20e-9), point("bisected", 30e-9)
    assert glitch.ratio_text(real, model) == "1.50"
    assert glitch.ratio_text(model, real) == "0.67"


def test_ratio_at_the_ends_of_the_range_is_a_bound():
    bisected = point("bisected", 8e-9)
    assert glitch.ratio_text(point("shortest trips", glitch.SHORTEST), bisected) == "1.60 or more"
    assert glitch.ratio_text(bisected, point("shortest trips", glitch.SHORTEST)) == "0.62 or less"
    assert glitch.ratio_text(point("bisected", 1e-6), point("longest clear")) == "10.00 or more"
    assert glitch.ratio_text(point("longest clear"), point("bisected", 1e-6)) == "0.10 or less"
    both = point("shortest trips", glitch.SHORTEST)
    assert glitch.ratio_text(both, both) == "both 5 ns or less"


def test_ratio_of_a_failed_or_missing_point_is_not_given():
    assert glitch.ratio_text(point("failed"), point("bisected", 1e-6)) == "-"
    assert glitch.ratio_text(point("bisected", 1e-6), None) == "-"
