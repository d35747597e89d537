#------------------------------------------------------------------------------
# test_mismatch.py   Statistics and trim reach of the mismatch runs
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "trim"))

import mismatch                                         # noqa: E402
import values                                           # noqa: E402

COUNTS = {"untrimmed_vth_high": 5, "untrimmed_vth_low": 5,
          "untrimmed_hysteresis": 5, "fast_ramp_hold_mismatch": 3}


def samples_of(tmp_path, counts=COUNTS):
    entries = values.read_values(CASES / "mismatch_values.csv")
    for entry in entries:
        bench = mismatch.FIGURES[entry["row"]][0]
        (tmp_path / "spec" / bench /
         entry["where"].replace(" ", "_").replace("=", "_")).mkdir(
            parents=True, exist_ok=True)
    return mismatch.gather_samples(entries, counts, tmp_path)


#------------------------------------------------------------------------------
# statistics
#------------------------------------------------------------------------------
def test_statistics_known_answer():
    # deviations -40, -20, 0, 20, 40 mV: 4000 mV^2 over n - 1 = 4
    figures = values.statistics([2.70, 2.72, 2.74, 2.76, 2.78])
    assert figures["mean"] == pytest.approx(2.74, abs=1e-12)
    assert figures["sigma"] == pytest.approx(math.sqrt(0.001), rel=1e-9)
    assert figures["least"] == 2.70 and figures["greatest"] == 2.78
    assert figures["count"] == 5


def test_statistics_of_the_samples(tmp_path):
    samples = samples_of(tmp_path)
    high = values.statistics(samples["untrimmed_vth_high"]["values"])
    assert high["sigma"] == pytest.approx(0.0316228, rel=1e-5)
    hold = values.statistics(samples["fast_ramp_hold_mismatch"]["values"])
    assert hold["mean"] == pytest.approx(1300)
    assert hold["sigma"] == pytest.approx(50)
    assert samples["fast_ramp_hold_mismatch"]["least_run"].endswith(
        "ff_hot_trise_1e-07_vdd_3.6_sample_2")
    assert samples["fast_ramp_hold_mismatch"]["greatest_run"].endswith(
        "ff_hot_trise_1e-07_vdd_3.6_sample_3")
    assert samples["untrimmed_vth_high"]["where"] == \
        "tt code=0 tramp=0.0001 vdd=3.3"


@pytest.mark.parametrize("values_given", [[2.7], [], [2.7, math.nan]])
def test_statistics_refuse_too_few_or_nan(values_given):
    with pytest.raises(values.ValuesError):
        values.statistics(values_given)


def test_sample_count_must_match(tmp_path):
    with pytest.raises(values.ValuesError, match="5 samples, the "
                       "configuration asks 200"):
        samples_of(tmp_path, COUNTS | {"untrimmed_vth_high": 200})


def test_counts_of_the_configuration():
    assert mismatch.sample_counts() == {"untrimmed_vth_high": 200,
                                        "untrimmed_vth_low": 200,
                                        "untrimmed_hysteresis": 200,
                                        "fast_ramp_hold_mismatch": 50,
                                        "bo_pulse_ss_hot_bcs": 50,
                                        "bo_pulse_ff_cold_wcs": 50}


def test_missing_samples_fail(tmp_path):
    with pytest.raises(values.ValuesError, match="missing"):
        values.read_values(tmp_path / "values.csv")


def test_garbled_samples_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text((CASES / "mismatch_values.csv").read_text()
                     .replace(",1350,", ",13 50,"))
    with pytest.raises(values.ValuesError, match="garbled"):
        values.read_values(table)


def test_nominal_run_among_samples_fails(tmp_path):
    entries = values.read_values(CASES / "mismatch_values.csv")
    entries[0] = dict(entries[0], where="tt code=0 tramp=0.0001 vdd=3.3")
    with pytest.raises(values.ValuesError, match="no sample"):
        mismatch.gather_samples(entries, COUNTS, tmp_path)


#------------------------------------------------------------------------------
# trim reach
#------------------------------------------------------------------------------
def test_pairings_from_the_crossing_record():
    pairings = mismatch.read_pairings(CASES / "crossings_report.md")
    assert list(pairings) == ["tt_typ", "ss_bcs", "ff_wcs"]
    assert pairings["ss_bcs"]["untrimmed"] == pytest.approx(3.105)
    assert pairings["ff_wcs"]["step"] == pytest.approx(0.0325)


def test_missing_crossing_record_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="make crossings"):
        mismatch.read_pairings(tmp_path / "crossings.md")


def test_garbled_crossing_record_fails():
    with pytest.raises(values.ValuesError, match="garbled figure '3.1O5'"):
        mismatch.read_pairings(CASES / "crossings_report_garbled.md")


def test_reach_known_answer():
    pairings = mismatch.read_pairings(CASES / "crossings_report.md")
    spread, need, rows = mismatch.reach_table(pairings, 0.005)
    # 3.105 - 2.439 V, plus 4 x 5 mV
    assert spread == pytest.approx(0.666)
    assert need == pytest.approx(0.686)
    rows = {row["name"]: row for row in rows}
    assert rows["ss_bcs"]["reach"] == pytest.approx(0.600)
    # ss_bcs: 3.125 - 2.78 V to lower against 7 x 40 mV
    assert rows["ss_bcs"]["down"] == pytest.approx(0.345)
    assert rows["ss_bcs"]["short"] == ["span", "code +7"]
    # ff_wcs: 2.78 - 2.419 V to raise against 8 x 32.5 mV
    assert rows["ff_wcs"]["up"] == pytest.approx(0.361)
    assert rows["ff_wcs"]["short"] == ["span", "code -8"]


def test_reach_met_with_a_wide_step():
    pairings = {"a": {"untrimmed": 2.70, "step": 0.05},
                "b": {"untrimmed": 2.90, "step": 0.05}}
    _, need, rows = mismatch.reach_table(pairings, 0.005)
    assert need == pytest.approx(0.22)
    assert all(not row["short"] for row in rows)


def test_reach_needs_every_untrimmed_threshold():
    with pytest.raises(values.ValuesError, match="spread"):
        mismatch.reach_table({"a": {"untrimmed": None, "step": 0.04}}, 0.005)


def test_report_names_its_generator(tmp_path):
    samples = samples_of(tmp_path)
    pairings = mismatch.read_pairings(CASES / "crossings_report.md")
    text = mismatch.report_text(samples, "now",
                                mismatch.reach_table(pairings, 0.0316))
    assert text.startswith("# Mismatch\n\nGenerated by trim/mismatch.py")
    assert "| V_TH,HIGH untrimmed | tt code=0 tramp=0.0001 vdd=3.3 | 5 " \
           "| 2.7400 | 0.0316 | 2.7000 | 2.7800 | V |" in text
    assert "| fast-ramp hold | ff_hot trise=1e-07 vdd=3.6 | 3 | 1300 | 50 " \
           "| 1250 | 1350 | ns |" in text
    assert "short: span, code -8" in text
    unmade = mismatch.report_text(samples, "now", reach_error="no pairings")
    assert "The calculation was not made: no pairings." in unmade


#------------------------------------------------------------------------------
# brown-out pulse
#------------------------------------------------------------------------------
PULSE_COUNTS = {"bo_pulse_ss_hot_bcs": 3, "bo_pulse_ff_cold_wcs": 3}
WINDOW = (20, 60)


def place(corner, vdd, code):
    return (corner, {"vdd": vdd, "code": code, "runs": 1.0})


PLACES = {"bo_pulse_ss_hot_bcs":
          {"window": WINDOW, "places": [place("ss_hot_bcs", 3.3, 6.0),
                                        place("ss_hot_bcs", 3.3, 5.0)]},
          "bo_pulse_ff_cold_wcs":
          {"window": WINDOW, "places": [place("ff_cold_wcs", 3.6, -7.0),
                                        place("ff_cold_wcs", 3.6, -8.0)]}}


def pulses_of(tmp_path, entries=None):
    entries = entries or values.read_values(CASES / "mismatch_pulses.csv")
    for entry in entries:
        (tmp_path / "spec" / "brownout" /
         entry["where"].replace(" ", "_").replace("=", "_")).mkdir(
            parents=True, exist_ok=True)
    return mismatch.gather_pulses(entries, PULSE_COUNTS, PLACES, tmp_path)


def test_pulse_places_of_the_configuration():
    places = mismatch.pulse_places()
    assert list(places) == mismatch.PULSES
    short = places["bo_pulse_ss_hot_bcs"]
    assert short["window"] == (20, 60)
    assert short["places"] == [place("ss_hot_bcs", 3.3, 6.0),
                               place("ss_hot_bcs", 3.3, 5.0),
                               place("ss_hot_bcs", 3.6, 6.0),
                               place("ss_hot_bcs", 3.6, 5.0)]
    assert {conditions["code"] for _, conditions in
            places["bo_pulse_ff_cold_wcs"]["places"]} == {-7.0, -8.0}


def test_codes_of_a_trim_record():
    codes = mismatch.record_codes(record=CASES / "trim_codes_three.spice")
    assert codes == {"tt": -1, "ff_hot": -2, "ss_hot_bcs": None,
                     "ff_cold_wcs": None}


def test_pulse_verdict_known_answer():
    # deviations -2, 0, +2 us: 8 us^2 over n - 1 = 2
    figures = mismatch.pulse_verdict([40.0, 42.0, 44.0], WINDOW)
    assert figures["mean"] == pytest.approx(42.0)
    assert figures["sigma"] == pytest.approx(2.0)
    assert figures["low_end"] == pytest.approx(36.0)
    assert figures["high_end"] == pytest.approx(48.0)
    assert figures["failures"] == []


@pytest.mark.parametrize("samples, ends", [([54.0, 56.0, 58.0], "50.00-62.00"),
                                           ([26.0, 24.0, 22.0], "18.00-30.00")])
def test_pulse_spread_leaves_the_window(samples, ends):
    # every sample inside, the mean with 3 sigma either side not
    figures = mismatch.pulse_verdict(samples, WINDOW)
    assert figures["failures"] == [f"the mean with 3 sigma either side, {ends} us, "
                                   "leaves 20.00-60.00 us"]


@pytest.mark.parametrize("samples, outside", [([58.0, 60.5, 59.0], "60.50"),
                                              ([19.5, 21.0, 20.5], "19.50")])
def test_pulse_sample_leaves_the_window(samples, outside):
    figures = mismatch.pulse_verdict(samples, WINDOW)
    assert figures["failures"][0] == \
        f"1 of 3 samples outside 20.00-60.00 us ({outside})"
    assert len(figures["failures"]) == 2


def test_pulse_on_the_window_edge_is_inside():
    assert mismatch.pulse_verdict([20.0, 20.0, 20.0], WINDOW)["failures"] == []


@pytest.mark.parametrize("samples", [[55.0, math.nan, 56.0], [55.0]])
def test_pulse_nan_or_single_sample_fails(samples):
    with pytest.raises(values.ValuesError):
        mismatch.pulse_verdict(samples, WINDOW)


def test_pulse_sets_in_the_configuration_order(tmp_path):
    pulses = pulses_of(tmp_path)
    long = pulses["bo_pulse_ff_cold_wcs"]
    assert [sample["where"] for sample in long] == \
        ["ff_cold_wcs code=-7 runs=1 vdd=3.6", "ff_cold_wcs code=-8 runs=1 vdd=3.6"]
    # the greatest comes first in the file at code -8, last at code -7
    assert long[1]["least_run"].endswith("code_-8_runs_1_vdd_3.6_sample_2")
    assert long[1]["greatest_run"].endswith("code_-8_runs_1_vdd_3.6_sample_1")
    assert long[0]["least_run"].endswith("code_-7_runs_1_vdd_3.6_sample_1")
    assert long[0]["greatest_run"].endswith("code_-7_runs_1_vdd_3.6_sample_2")


def test_pulse_missing_sample_fails(tmp_path):
    entries = values.read_values(CASES / "mismatch_pulses.csv")
    with pytest.raises(values.ValuesError, match="2 samples, the configuration asks 3"):
        pulses_of(tmp_path, entries[:-1])


def test_pulse_missing_set_fails(tmp_path):
    entries = values.read_values(CASES / "mismatch_pulses.csv")
    with pytest.raises(values.ValuesError,
                       match="no samples at ss_hot_bcs code=5 runs=1 vdd=3.3"):
        pulses_of(tmp_path, entries[:3] + entries[6:])


def test_pulse_set_not_asked_fails(tmp_path):
    entries = values.read_values(CASES / "mismatch_pulses.csv")
    entries[0] = dict(entries[0], where="ss_hot_bcs code=7 runs=1 vdd=3.3 sample 1")
    with pytest.raises(values.ValuesError, match="does not ask"):
        pulses_of(tmp_path, entries)


def test_pulse_garbled_value_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text((CASES / "mismatch_pulses.csv").read_text()
                     .replace(",57.5,", ",57.5us,"))
    with pytest.raises(values.ValuesError, match="garbled"):
        values.read_values(table)


def test_pulse_table_and_report(tmp_path):
    pulses = pulses_of(tmp_path)
    lines, failures = mismatch.pulse_table(
        pulses, PLACES, {"ss_hot_bcs": 6, "ff_cold_wcs": -7})
    # only code -8 at ff_cold_wcs: mean 57.5 us, sigma 1 us, so 60.5 us at 3 sigma
    assert failures == ["bo_pulse at ff_cold_wcs, 3.6 V, code -8: the mean with "
                        "3 sigma either side, 54.50-60.50 us, leaves 20.00-60.00 us"]
    text = mismatch.report_text(samples_of(tmp_path), "now", reach_error="none",
                                pulse_lines=lines)
    assert "## 3 Brown-out pulse" in text
    assert "| ss_hot_bcs | 3.3 | +6 (trim record) | 3 | 24.20 | 0.20 | 24.00 " \
           "| 24.40 | 23.60 | 24.80 | met |" in text
    assert "| ff_cold_wcs | 3.6 | -8 | 3 | 57.50 | 1.00 | 56.50 | 58.50 | 54.50 " \
           "| 60.50 | the mean with 3 sigma either side" in text
    assert "within 20.00-60.00 us." in text


def test_pulse_without_the_recorded_code_fails(tmp_path):
    _, failures = mismatch.pulse_table(
        pulses_of(tmp_path), PLACES, {"ss_hot_bcs": 6, "ff_cold_wcs": -6})
    assert "bo_pulse_ff_cold_wcs: no samples at ff_cold_wcs's code in the trim " \
           "record (-6)" in failures
    assert not any("ss_hot_bcs" in failure for failure in failures)
