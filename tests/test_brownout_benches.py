#------------------------------------------------------------------------------
# test_brownout_benches.py   Measures of the brown-out and power-up decks
#------------------------------------------------------------------------------
"""The brownout, runts, fastramp and function benches take their figures in
ngspice. Here each deck runs as it stands around a stand-in for the macro whose
por_n is VDD times a control waveform fixed in time, so every figure has a known
answer. The stand-in is written into the deck in place of the extracted macro,
as signoff does with the cell it simulates."""
import re

import pytest

from standin import PORTS, run as run_deck

US = 1e-6


#------------------------------------------------------------------------------
# stand-in macro
#------------------------------------------------------------------------------
def stand_in(control, trip=None):
    """A macro whose por_n is VDD while the control PWL is 1 and 0 while it
    is 0: (time, level) points. With trip, por_n is also 0 while VDD is below
    trip volts. Its core outputs sit at vss."""
    points = " ".join(f"{t:.12g} {v:g}" for t, v in control)
    gate = f" * u(v(vdd, vss) - {trip:g})" if trip else ""
    return ("* stand-in for the macro\n"
            f".subckt regard {PORTS}\n"
            f"VCTL ctl vss pwl({points})\n"
            f"BPOR por_n vss v = v(vdd, vss) * v(ctl, vss){gate}\n"
            "RVDD vdd vss 1meg\n"
            "RLVN por_n_lv vss 1meg\n"
            "RLVP por_lv vss 1meg\n"
            ".ends\n")


def run(tmp_path, bench, control, trip=None):
    """ngspice on the bench with the stand-in: the printed 'name = value'
    figures, and the whole output."""
    return run_deck(tmp_path, bench, stand_in(control, trip))


def released(pulses, start=10e-6, edge=1e-9):
    """Control that is 0 until start and then 1, but 0 over each (from, to)."""
    points = [(0.0, 0.0), (start, 0.0), (start + edge, 1.0)]
    for low, high in sorted(pulses):
        points += [(low, 1.0), (low + edge, 0.0), (high, 0.0), (high + edge, 1.0)]
    return points


#------------------------------------------------------------------------------
# brownout.sp
#------------------------------------------------------------------------------
def test_brownout_pulse_sag_and_threshold(tmp_path):
    # por_n low from 41 to 71 us: 30 us after the dip at 40 us; on run 1's fall
    # (140 to 240 us, 3.3 V to 0) it goes low at 200 us, where VDD is 1.32 V
    figures, output = run(tmp_path, "brownout.sp",
                          released([(41e-6, 71e-6), (200e-6, 300e-6)]))
    assert figures["bo_pulse_us"] == pytest.approx(30.0, abs=0.05), output[-2000:]
    assert figures["vth_low_v"] == pytest.approx(1.32, abs=0.005)
    assert figures["sag_v"] == pytest.approx(1.42, abs=0.005)
    # the sag reaches V_TH,LOW + 0.1 V (the supply's RC and the integration
    # leave some mV), and run 2 sees the same 30 us
    assert figures["sag_min_v"] == pytest.approx(1.42, abs=0.01)
    assert figures["bo_sag_us"] == pytest.approx(30.0, abs=0.05)


def test_brownout_pulse_that_never_ends(tmp_path):
    # low from 41 us on: the pulse is the rest of run 1 up to its fall at 140 us;
    # in run 3 the time from the last dip is the rest of the run, 100 us past
    # that dip's 1.01 us, and run 4 has no release time to start from
    figures, output = run(tmp_path, "brownout.sp", released([(41e-6, 1.0)]))
    assert figures["bo_pulse_us"] == pytest.approx(99.0, abs=0.05), output[-2000:]
    assert figures["bo_retrip_us"] == pytest.approx(101.01, abs=0.05)
    assert figures["bo_retrip_releases"] == 0
    assert "bo_rearm_us" not in figures


def test_brownout_without_a_release_fails(tmp_path):
    # por_n never rises, so run 1 finds no assertion on its fall: ngspice reports
    # the failed measure and the errors that follow from it, which void the run
    figures, output = run(tmp_path, "brownout.sp", [(0.0, 0.0), (1.0, 0.0)])
    assert "vth_low_v" not in figures
    assert "bo_rearm_us" not in figures
    assert re.search(r"^Error", output, re.M)


# Run 3 places its dips from run 1's pulse P: the first at 40 us, the second at
# 38 us + P (5.02 us, to 1.8 V), the third 0.7 P later (30 ns to 0 V) and the
# last 0.7 P after that (1 us to 1.0 V), and ends 101.01 us after the last dip's
# start. Run 4's second dip starts 1 us after run 1's release and its run ends
# 75.02 us later.
def test_brownout_chain_with_two_releases(tmp_path):
    # P = 6 + 6 + 33 us of the lows before run 1's fall at 140 us, released
    # first at 46 us: dips at 40, 83, 114.5 and 146 us in run 3. Its releases
    # are at 46 and 90 us, and the low from 107 us covers the last two dips and
    # ends 20 us after the last began. Run 4's dip is at 47 us and its run
    # ends at 122.02 us: 6 us from 84 us and 15.02 us from 107 us are low.
    # Run 1's fall finds V_TH,LOW at the stand-in's trip.
    lows = [(40 * US, 46 * US), (84 * US, 90 * US), (107 * US, 166 * US)]
    figures, output = run(tmp_path, "brownout.sp", released(lows), trip=1.5)
    assert figures["bo_pulse_us"] == pytest.approx(45.0, abs=0.05), output[-2000:]
    assert figures["vth_low_v"] == pytest.approx(1.5, abs=0.005)
    assert figures["bo_retrip_releases"] == 2
    assert figures["bo_retrip_us"] == pytest.approx(20.0, abs=0.05)
    assert figures["bo_rearm_us"] == pytest.approx(21.02, abs=0.05)
    assert not re.search(r"^Error", output, re.M)


def test_brownout_chain_release_inside_a_dip(tmp_path):
    # P = 98 + 1 us: dips at 40, 137, 206.3 and 275.6 us in run 3. The release
    # at 138 us falls inside the second dip, while VDD is 1.8 V, and por_n is
    # low again at 139 us before VDD returns, so it is no release; por_n is
    # then low until 30 us after the last dip began. Run 4's dip starts at
    # 139 us, after which por_n stays low to its end. Run 1 finds no V_TH,LOW.
    lows = [(40 * US, 138 * US), (139 * US, 305.6 * US)]
    figures, output = run(tmp_path, "brownout.sp", released(lows), trip=1.5)
    assert figures["bo_pulse_us"] == pytest.approx(99.0, abs=0.05), output[-2000:]
    assert figures["bo_retrip_releases"] == 0
    assert figures["bo_retrip_us"] == pytest.approx(30.0, abs=0.05)
    assert figures["bo_rearm_us"] == pytest.approx(75.02, abs=0.05)


#------------------------------------------------------------------------------
# runts.sp
#------------------------------------------------------------------------------
# Run 1 rises over 100 us, holds 20 us and falls to 0 V at 220 us; the
# control's drop at 170 us puts V_TH,LOW at 1.65 V. Run 2's dip k starts at
# 40 + 80 k us: k 0-6 to 1.35 V, 7-13 to 1.0 V, 14-20 to 0 V, each 10 ns, 30 ns,
# 100 ns, 300 ns, 1 us, 3 us and 10 us wide.
def dip_start(k):
    return 40e-6 + 80e-6 * k


RUNT_PULSES = [
    (170e-6, 175e-6),                              # V_TH,LOW, and late in window 1
    (dip_start(4) + 1e-6, dip_start(4) + 6e-6),    # a runt, released at 6 us
    (dip_start(10) + 1e-6, dip_start(10) + 36e-6), # a whole pulse
    (dip_start(16) + 3e-9, dip_start(16) + 106e-9),  # only while VDD is below 2.0 V
]


def dip_area(vth, depth, width, top=3.3, edge=5e-9):
    """Area below vth of a dip from top to depth, held width, with edges."""
    below = vth - depth
    return below * width + below * below / (top - depth) * edge


def test_runts_count_and_glitch_area(tmp_path):
    figures, output = run(tmp_path, "runts.sp", released(RUNT_PULSES))
    assert figures["vth_low_v"] == pytest.approx(1.65, abs=0.005), output[-2000:]
    assert figures["bo_runts"] == 1
    # the largest clear dip is the 10 us one to 0 V
    vth = figures["vth_low_v"]
    assert figures["glitch_area_nvs"] == pytest.approx(dip_area(vth, 0.0, 10e-6) * 1e9, rel=0.01)


def test_runts_counts_two_runts(tmp_path):
    # early releases after the 3 us and 10 us dips to 1.0 V (judged only once VDD
    # is back above 2.0 V), and window 4's pulse made whole
    pulses = [RUNT_PULSES[0], (dip_start(4) + 1e-6, dip_start(4) + 30e-6),
              (dip_start(12) + 2e-6, dip_start(12) + 19e-6),
              (dip_start(13) + 11e-6, dip_start(13) + 15e-6)]
    figures, output = run(tmp_path, "runts.sp", released(pulses))
    assert figures["bo_runts"] == 2, output[-2000:]
    # with the 10 us dip to 0 V tripping too, the largest clear dip is the 3 us one
    # to 0 V
    pulses.append((dip_start(20) + 1e-6, dip_start(20) + 30e-6))
    figures, _ = run(tmp_path, "runts.sp", released(pulses))
    vth = figures["vth_low_v"]
    assert figures["glitch_area_nvs"] == pytest.approx(dip_area(vth, 0.0, 3e-6) * 1e9, rel=0.01)


def test_runts_without_a_release_fails(tmp_path):
    # no release in run 1, so no V_TH,LOW: the errors void the run
    figures, output = run(tmp_path, "runts.sp", [(0.0, 0.0), (1.0, 0.0)])
    assert "vth_low_v" not in figures
    assert re.search(r"^Error", output, re.M)


#------------------------------------------------------------------------------
# fastramp.sp and function.sp
#------------------------------------------------------------------------------
# Falls of por_n after the first release: fastramp to the end of its 30 us,
# function from the release to its first dip at 142 us. In the function cases
# por_n also falls at the tripping dip (161 us), after that window.
@pytest.mark.parametrize("bench, start, lows, falls", [
    ("fastramp.sp", 2 * US, [], 0),
    ("fastramp.sp", 2 * US, [(10 * US, 15 * US)], 1),
    ("fastramp.sp", 2 * US, [(10 * US, 15 * US), (20 * US, 1.0)], 2),
    ("function.sp", 80 * US, [(161 * US, 200 * US)], 0),
    ("function.sp", 80 * US, [(100 * US, 110 * US), (161 * US, 200 * US)], 1),
    ("function.sp", 80 * US, [(100 * US, 110 * US), (120 * US, 1.0)], 2),
])
def test_powerup_falls_after_the_release(tmp_path, bench, start, lows, falls):
    figures, output = run(tmp_path, bench, released(lows, start=start))
    assert figures["powerup_single_release"] == falls, output[-2000:]


@pytest.mark.parametrize("bench", ["fastramp.sp", "function.sp"])
def test_powerup_without_a_release_fails(tmp_path, bench):
    figures, output = run(tmp_path, bench, [(0.0, 0.0), (1.0, 0.0)])
    assert "powerup_single_release" not in figures
    assert re.search(r"^Error", output, re.M)
