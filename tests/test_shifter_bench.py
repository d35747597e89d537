#------------------------------------------------------------------------------
# test_shifter_bench.py   Measures of the shifter deck
#------------------------------------------------------------------------------
"""The shifter bench takes its figures in ngspice. Here it runs as it stands
around a stand-in for the macro: por_n is VDD once VDD is above 2.5 V, and the
shifter's node rst follows that state after a set delay, made as an offset of
the threshold that follows the sign of VDD's slope, so that every figure has a
known answer."""
import re

import pytest

from standin import PORTS, run

# VDD crosses 2.5 V on the bench's 100 us ramps to 3.3 V: run 1 rises from
# 110 us and falls from 250 us, run 2 rises from 0
RUN1_UP   = 110e-6 + 100e-6 * 2.5 / 3.3
RUN1_DOWN = 250e-6 + 100e-6 * 0.8 / 3.3
RUN2_UP   = 100e-6 * 2.5 / 3.3


def stand_in(rise_ns=50, fall_ns=20, reset_na=20, released_na=50,
             remembers=False, output_on_vdd=False, releases=True, stuck=False):
    """The stand-in macro. por_n is VDD from VDD's crossing of 2.5 V on the
    rise to its crossing on the fall. The core side's state follows rise_ns
    later on the release and fall_ns later on the assertion. Both are steps
    placed by the deck's parameter run. rst settles toward vdd_lv (reset) or vss (released) in 1 ns and the
    outputs switch in a few ns. A shifter that remembers drives rst only
    while VDD is above 1 V. vdd_lv draws reset_na or released_na. A stuck
    shifter holds por_lv at vdd_lv."""
    hold = "(v(vdd,vss) > 1 ? 1 : 0)" if remembers else "1"
    top = "v(vdd,vss)" if output_on_vdd else "v(vdd_lv,vss)"
    # the states' steps, 1 ns long, at run 1's or run 2's crossings; never in
    # run 3. por_n's own state steps at the crossing, the core side's later.
    def steps(rise, fall):
        if not releases:
            return "pwl(0 0 1 0 2 0)"
        on = (f"run == 1 ? {RUN1_UP + rise:.9g} : "
              f"(run == 2 ? {RUN2_UP + rise:.9g} : 1)")
        off = f"run == 1 ? {RUN1_DOWN + fall:.9g} : 2"
        return f"pwl(0 0 {{{on}}} 0 {{({on}) + 1n}} 1 {{{off}}} 1 {{({off}) + 1n}} 0)"

    if stuck:
        por_lv = "BPL por_lv vss v = v(vdd_lv,vss)\n"
    else:
        por_lv = (f"BPL por_lv vss v = {top}"
                  "*(0.5 + 0.5*tanh((v(rst,vss) - 0.5*v(vdd_lv,vss))/100m))\n")
    return (
        "* stand-in for the macro\n"
        f".subckt regard {PORTS}\n"
        "RVDD vdd vss 1meg\n"
        f"VPOR up vss {steps(-0.5e-9, -0.5e-9)}\n"
        "BPOR por_n vss v = v(vdd,vss) * v(up,vss)\n"
        "XLS vdd vss vdd_lv por_n por_n_lv por_lv shifter\n"
        ".ends\n"
        ".subckt shifter vdd vss vdd_lv por_n por_n_lv por_lv\n"
        f"VREL rel vss {steps(rise_ns * 1e-9, fall_ns * 1e-9)}\n"
        "CRST rst vss 100f\n"
        f"BRST vss rst i = 1e-4*{hold}*(v(vdd_lv,vss)*(1 - v(rel,vss)) - v(rst,vss))\n"
        "BRSTB rstb vss v = v(vdd_lv,vss) - v(rst,vss)\n"
        "BPN por_n_lv vss v = v(vdd_lv,vss)*(0.5 - 0.5*tanh((v(rst,vss) - 0.5*v(vdd_lv,vss))/100m))\n"
        + por_lv
        + f"BLV vdd_lv vss i = {reset_na}n + ({released_na}n - {reset_na}n)"
        "*(0.5 - 0.5*tanh((v(rst,vss) - 0.5*v(vdd_lv,vss))/100m))\n"
        ".ends\n")


def test_delays_currents_and_a_clean_sequence(tmp_path):
    figures, output = run(tmp_path, "shifter.sp", stand_in())
    assert figures["ls_release_ns"] == pytest.approx(50, abs=3), output[-3000:]
    assert figures["ls_assertion_ns"] == pytest.approx(20, abs=3)
    assert figures["ls_delay_ns"] == pytest.approx(50, abs=3)
    assert figures["ls_current_reset_na"] == pytest.approx(20, rel=0.02)
    assert figures["ls_current_released_na"] == pytest.approx(50, rel=0.02)
    assert figures["ls_current_na"] == pytest.approx(50, rel=0.02)
    assert figures["ls_sequence"] == 0
    # every net of the core side stays between vss and vdd_lv, but for the
    # loads' outputs, which overshoot the rails by some tens of mV on the
    # stand-in's sub-nanosecond edges
    assert figures["lv_stress_v"] == pytest.approx(1.2, abs=0.06)


def test_the_later_edge_and_the_larger_current_win_in_the_other_order(tmp_path):
    figures, output = run(tmp_path, "shifter.sp",
                          stand_in(rise_ns=10, fall_ns=40, reset_na=60, released_na=30))
    assert figures["ls_release_ns"] == pytest.approx(10, abs=3), output[-3000:]
    assert figures["ls_assertion_ns"] == pytest.approx(40, abs=3)
    assert figures["ls_delay_ns"] == pytest.approx(40, abs=3)
    assert figures["ls_current_na"] == pytest.approx(60, rel=0.02)


def test_an_output_that_never_follows_reads_as_the_whole_window(tmp_path):
    figures, output = run(tmp_path, "shifter.sp", stand_in(stuck=True))
    assert figures["ls_release_ns"] == pytest.approx(1000, abs=3), output[-3000:]
    assert figures["ls_assertion_ns"] == pytest.approx(1000, abs=3)
    assert figures["ls_delay_ns"] == pytest.approx(1000, abs=3)


def test_a_current_pushed_back_into_vdd_lv_counts_by_its_size(tmp_path):
    figures, output = run(tmp_path, "shifter.sp", stand_in(reset_na=20, released_na=-70))
    assert figures["ls_current_released_na"] == pytest.approx(-70, rel=0.02), output[-3000:]
    assert figures["ls_current_na"] == pytest.approx(70, rel=0.02)


def test_a_shifter_that_remembers_its_state_fails_the_sequence(tmp_path):
    # with vdd at 0 V it keeps rst where it started: at vss (released) in run 1
    # while vdd_lv rises alone, and where the initial conditions put it in run 3;
    # two checkpoints in each of those runs show released while reset is due
    figures, output = run(tmp_path, "shifter.sp", stand_in(remembers=True))
    assert figures["ls_sequence"] == 4, output[-3000:]


def test_an_output_on_vdd_shows_in_the_stress(tmp_path):
    # por_lv swings to VDD, which reaches 2.5 V before the release
    figures, output = run(tmp_path, "shifter.sp", stand_in(output_on_vdd=True))
    assert figures["lv_stress_v"] == pytest.approx(2.5, abs=0.02), output[-3000:]


def test_a_macro_that_never_releases_fails(tmp_path):
    # no release, so the delay measures find nothing: ngspice reports the errors
    # that void the run, and no delay is printed
    figures, output = run(tmp_path, "shifter.sp", stand_in(releases=False))
    assert "ls_delay_ns" not in figures
    assert re.search(r"^Error", output, re.M)
