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
                                        "fast_ramp_hold_mismatch": 50}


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
