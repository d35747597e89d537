"""Tests of the model's block-run decks, its fits, the bench's readers, and
the model itself in Icarus (known answers and planted bugs)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import math

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

import bench    # noqa: E402
import blocks   # noqa: E402
import fit      # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
KNOWN = CASES / "model_params_known.txt"
SOURCES = ["model/regard_model.sv"]


#------------------------------------------------------------------------------
# netlist with inner nets as ports
#------------------------------------------------------------------------------
NETLIST = """* regard, extracted
.subckt regard vdd vss trim0 trim1 trim2 trim3
+ por_n
X0 detb det tail vss sg13_hv_nmos w=1u l=1u
X1 filt detb vss vss sg13_hv_nmos w=1u l=4u
X2 vdd por_n tmr vss sg13_hv_nmos w=0.3u l=2u
C0 filt vss 1p
.ends
"""

# the schematic's form: tmr inside a block that regard instantiates
HIERARCHY = """* regard, schematic
.subckt regard_stretch vdd vss filt por_n
XMA vdd por_n tmr vss sg13_hv_nmos w=0.3u l=2u
XMC1 filt tmr vss vss sg13_hv_nmos w=2u l=0.5u
.ends
.subckt regard vdd vss trim0 trim1 trim2 trim3 por_n
X0 detb det tail vss sg13_hv_nmos w=1u l=1u
X1 filt detb vss vss sg13_hv_nmos w=1u l=4u
XBO vdd vss filt por_n regard_stretch
.ends
"""


def subckt_head(text, name):
    return next(line.split() for line in text.splitlines()
                if line.startswith(f".subckt {name} "))


def test_open_netlist_adds_ports():
    text = blocks.open_netlist(NETLIST)
    head = subckt_head(text, "regard_open")
    assert head[2:] == ["vdd", "vss", "trim0", "trim1", "trim2", "trim3",
                        "por_n", "detb", "filt", "tmr"]
    assert "X1 filt detb vss vss" in text and text.rstrip().endswith(".ends")


def test_open_netlist_brings_a_net_out_of_a_block():
    text = blocks.open_netlist(HIERARCHY)
    assert subckt_head(text, "regard_open")[-3:] == ["detb", "filt", "tmr"]
    assert subckt_head(text, "regard_stretch_open")[2:] == \
        ["vdd", "vss", "filt", "por_n", "tmr"]
    assert "XBO vdd vss filt por_n tmr regard_stretch_open" in text
    # the original block stays for any other user
    assert subckt_head(text, "regard_stretch")[2:] == ["vdd", "vss", "filt", "por_n"]


def test_open_netlist_takes_a_flattened_block_net():
    flat = NETLIST.replace("tmr", "xbo_tmr")
    text = blocks.open_netlist(flat)
    assert subckt_head(text, "regard_open")[-3:] == ["detb", "filt", "xbo_tmr"]
    assert "X2 vdd por_n xbo_tmr vss" in text


def test_open_netlist_refuses_two_flattened_names():
    twice = NETLIST.replace("tmr", "xbo_tmr").replace(
        "C0 filt vss 1p", "C0 filt vss 1p\nC1 xst_tmr vss 1p")
    with pytest.raises(blocks.BlockError, match="xbo_tmr, xst_tmr"):
        blocks.open_netlist(twice)


def test_open_netlist_refuses_a_net_in_two_blocks():
    twice = HIERARCHY.replace("XBO vdd vss filt por_n regard_stretch",
                              "XBO vdd vss filt por_n regard_stretch\n"
                              "XB2 vdd vss filt por_n regard_stretch")
    with pytest.raises(blocks.BlockError, match="more than one block"):
        blocks.open_netlist(twice)


def test_open_netlist_refuses_a_missing_net():
    with pytest.raises(blocks.BlockError, match="no net filt"):
        blocks.open_netlist(NETLIST.replace("filt", "out"))


def test_open_netlist_refuses_a_net_that_is_a_port():
    with pytest.raises(blocks.BlockError, match="already a port"):
        blocks.open_netlist(NETLIST.replace("+ por_n", "+ por_n detb"))


def test_open_netlist_refuses_no_subcircuit():
    with pytest.raises(blocks.BlockError, match="no subcircuit"):
        blocks.open_netlist(NETLIST.replace("regard", "other"))


def test_code_bits_twos_complement():
    assert blocks.code_bits(-1) == [1, 1, 1, 1]
    assert blocks.code_bits(-8) == [1, 0, 0, 0]
    assert blocks.code_bits(6) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        blocks.code_bits(8)


def test_trip_deck_measures_release_on_the_rise_and_assertion_on_the_fall():
    deck = blocks.trip_deck("h.spice", "n.spice", -40, 7, 1e-3)
    assert ".temp -40" in deck
    release = next(line for line in deck.splitlines() if "v_release" in line)
    assertion = next(line for line in deck.splitlines() if "v_assert" in line)
    assert "v(detb)=v(half) fall=last" in release and "to=0.00105" in release
    assert "v(detb)=v(half) rise=1 from=0.00105" in assertion
    # code 7 = 0111: trim3 low, the others high
    instance = next(line for line in deck.splitlines() if line.startswith("XT"))
    assert instance.split()[3:8] == ["vdd", "vdd", "vdd", "0", "por"]


def test_every_deck_once_at_each_temperature(tmp_path):
    stems = [stem for stem, _ in blocks.decks("h", "n", tmp_path)]
    assert len(stems) == len(set(stems))
    for tag in ("-40C", "+27C", "+125C"):
        assert f"trip_code-8_{tag}" in stems and f"lag_code+0_{tag}" in stems
        assert f"filter_{tag}" in stems and f"cap_{tag}" in stems
        assert f"schmitt2_{tag}" in stems
        for kind in ("clamp", "arm", "rundown", "letgo", "timercap", "shifter"):
            assert f"{kind}_{tag}" in stems


def instance(deck):
    return next(line.split() for line in deck.splitlines() if line.startswith("X"))


def test_timer_decks_hold_the_right_nets():
    # ports: vdd vss trim0..3 por_n vdd_lv por_n_lv por_lv detb filt tmr
    arm = blocks.arm_deck("h", "n", 27, "a.txt")
    assert "EPOR pa 0 vdd 0 1" in arm and instance(arm)[7] == "pa"
    assert instance(arm)[8:11] == ["0", "por_n_lv_A", "por_lv_A"]
    assert ".dc VDD 1.8 3.6 0.15" in arm and "wrdata a.txt v(vdd) v(ta)" in arm
    rundown = blocks.rundown_deck("h", "n", 27, "r.txt")
    assert "VPR pr 0 0" in rundown and instance(rundown)[7] == "pr"
    assert instance(rundown)[13] == "tr" and "i(vtr)" in rundown
    letgo = blocks.letgo_deck("h", "n", 27, "l.txt")
    assert instance(letgo)[11] == "0" and instance(letgo)[13] == "tl"
    assert ".dc VTL 0 1.5 0.005 VDD 2 3.6 0.4" in letgo
    clamp = blocks.clamp_deck("h", "n", 27, "c.txt")
    assert "VJ fj vdd dc 0" in clamp and instance(clamp)[12] == "fj"
    assert instance(clamp)[11] == "0" and instance(clamp)[13] == "tm"
    cap = blocks.timer_cap_deck("h", "n", 27)
    assert "VTC tc 0 dc 1.4 ac 1" in cap and "print c_bo" in cap


def test_dip_points_and_deck():
    assert blocks.dip_points(1e-6, 3.3, 1.0, 20e-9) == [
        (1e-6, 3.3), (1e-6 + 5e-9, 1.0), (1e-6 + 25e-9, 1.0), (1e-6 + 30e-9, 3.3)]
    with pytest.raises(ValueError):
        blocks.dip_points(0, 3.3, 1.0, -1e-9)
    deck = blocks.dip_deck("h", "n", 125, 1.0, 20e-9)
    assert ".temp 125" in deck and "VTM tm 0 0" in deck and instance(deck)[13] == "tm"
    assert "pwl(0 0 5e-06 3.3 1.5e-05 3.3 1.5005e-05 1 1.5025e-05 1 1.503e-05 3.3" in deck
    assert "(v(por) lt v(half)) * (v(vdd) gt 2)" in deck
    assert "integ low from=1.5e-05 to=2.003e-05" in deck


def test_shifter_deck_drives_the_core_side():
    deck = blocks.shifter_deck("h", "n", -40)
    # ports: vdd vss trim0..3 por_n vdd_lv por_n_lv por_lv detb filt tmr
    assert instance(deck)[7:14] == ["p", "vlv", "por_n_lv_S", "por_lv_S", "detb_S", "f", "tm"]
    assert "VLV vlv 0 pwl(0 0 1u {vdd_lv})" in deck and ".temp -40" in deck
    assert "VDD vdd 0 pwl(0 0 1u {vdd} 1.3e-05 {vdd} 2.3e-05 0)" in deck
    assert "print ls_rel_n ls_rel_p ls_ast_n ls_ast_p ls_vdd" in deck


#------------------------------------------------------------------------------
# the shifter's deck in ngspice, around a stand-in with known edges
#------------------------------------------------------------------------------
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def control(edges, level=0, edge=1e-9):
    """A 0/1 PWL that starts at level and switches at each time given."""
    points = [(0.0, level)]
    for time in edges:
        points += [(time, level), (time + edge, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{t:.12g} {v}" for t, v in points) + ")"


def shifter_run(tmp_path, por_n, por_n_lv, por_lv):
    """blocks.shifter_deck on a regard_open whose por_n is vdd, and whose
    outputs are vdd_lv, while a control is 1: the figures it prints."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    osdi = "\n".join(f"osdi {PDK / 'osdi' / name}" for name in
                      ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi + "\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {PDK / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
                      f".lib {PDK / 'models' / 'cornerMOShv.lib'} mos_tt\n"
                      ".param vdd=3.3 vdd_lv=1.2\n")
    netlist = tmp_path / "open.spice"
    netlist.write_text(
        "* stand-in for the macro with its inner nets as ports\n"
        ".subckt regard_open vdd vss trim0 trim1 trim2 trim3 por_n vdd_lv por_n_lv por_lv"
        " detb filt tmr\n"
        f"VC c vss {control(por_n)}\n"
        f"VCN cn vss {control(por_n_lv)}\n"
        f"VCP cp vss {control(por_lv, 1)}\n"
        "BP por_n vss v = v(vdd, vss) * v(c, vss)\n"
        "BN por_n_lv vss v = v(vdd_lv, vss) * v(cn, vss)\n"
        "BL por_lv vss v = v(vdd_lv, vss) * v(cp, vss)\n"
        "RF filt vss 1meg\n"
        ".ends\n")
    deck = tmp_path / "shifter.sp"
    deck.write_text(blocks.shifter_deck(header, netlist, 27))
    log = tmp_path / "shifter.log"
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=stream,
                       stderr=subprocess.STDOUT, timeout=300)
    return log


# por_n rises at 4 us, falls at 7.2 us and rises again at 10 us; the run-down
# takes vdd from 3.3 V at 13 us to 0 at 23 us, so 19 us is 1.32 V and 20 us
# 0.99 V
RISE, FALL, AGAIN = 4e-6, 7.2e-6, 10e-6


def test_shifter_deck_known_delays(tmp_path):
    log = shifter_run(tmp_path, [RISE, FALL, AGAIN],
                      [RISE - 2e-9, FALL + 5e-9, AGAIN, 19e-6],
                      [RISE + 3e-9, FALL + 7e-9, AGAIN, 20e-6])
    found = fit.shifter(bench.search.read_log(log, fit.SHIFTER))
    assert found["ls_rel_n"] == pytest.approx(-2e-9, abs=0.01e-9)
    assert found["ls_rel_p"] == pytest.approx(3e-9, abs=0.01e-9)
    assert found["ls_ast_n"] == pytest.approx(5e-9, abs=0.01e-9)
    assert found["ls_ast_p"] == pytest.approx(7e-9, abs=0.01e-9)
    # the higher of the two outputs' levels on the run-down
    assert found["ls_vdd"] == pytest.approx(1.32, abs=0.002)


def test_shifter_deck_picks_the_first_output_to_give_up(tmp_path):
    # por_lv gives up first this time, at 19 us
    log = shifter_run(tmp_path, [RISE, FALL, AGAIN],
                      [RISE - 2e-9, FALL + 5e-9, AGAIN, 20e-6],
                      [RISE + 3e-9, FALL + 7e-9, AGAIN, 19e-6])
    found = bench.search.read_log(log, fit.SHIFTER)
    assert found["ls_vdd"] == pytest.approx(1.32, abs=0.002)


def test_shifter_deck_fails_without_an_edge(tmp_path):
    # por_lv never shows reset on the run-down: the measure fails
    log = shifter_run(tmp_path, [RISE, FALL, AGAIN],
                      [RISE - 2e-9, FALL + 5e-9, AGAIN, 19e-6],
                      [RISE + 3e-9, FALL + 7e-9, AGAIN])
    with pytest.raises(bench.search.SimulationError):
        bench.search.read_log(log, fit.SHIFTER)


#------------------------------------------------------------------------------
# fits
#------------------------------------------------------------------------------
def test_line_known_answer():
    assert fit.line([0, 1, 2], [1, 3, 5]) == pytest.approx((1, 2))
    with pytest.raises(fit.FitError):
        fit.line([1, 1], [0, 1])


SLOW_RATE = blocks.VMAX / blocks.SLOW_RAMP
LAG_RATE = blocks.VMAX / blocks.LAG_RAMP


def slow_runs(tau_rel, tau_ast):
    """Slow trips of DC lines 2.6 - 0.05 code and 2.2 - 0.04 code, each moved
    by its lag at the slow ramp."""
    return {code: (2.6 - 0.05 * code + SLOW_RATE * tau_rel,
                   2.2 - 0.04 * code - SLOW_RATE * tau_ast)
            for code in blocks.TRIP_CODES}


def test_trips_known_answer():
    tau_rel, tau_ast = 300e-9, 700e-9
    lag = (2.6 + LAG_RATE * tau_rel, 2.2 - LAG_RATE * tau_ast)
    found = fit.trips(slow_runs(tau_rel, tau_ast), lag)
    assert found["v_rel0"] == pytest.approx(2.6, abs=1e-9)
    assert found["v_rel_step"] == pytest.approx(0.05, abs=1e-9)
    assert found["v_ast0"] == pytest.approx(2.2, abs=1e-9)
    assert found["v_ast_step"] == pytest.approx(0.04, abs=1e-9)
    assert found["tau_rel"] == pytest.approx(tau_rel, rel=1e-6)
    assert found["tau_ast"] == pytest.approx(tau_ast, rel=1e-6)


def test_trips_refuse_swapped_edges():
    # a lag run that releases earlier and asserts later than the slow one
    tau_rel, tau_ast = 300e-9, 700e-9
    lag = (2.6 - LAG_RATE * tau_rel, 2.2 + LAG_RATE * tau_ast)
    with pytest.raises(fit.FitError, match="leads"):
        fit.trips(slow_runs(0, 0), lag)


def test_trips_refuse_release_below_assertion():
    slow = {code: (2.0 - 0.05 * code, 2.2 - 0.04 * code) for code in blocks.TRIP_CODES}
    with pytest.raises(fit.FitError, match="hysteresis"):
        fit.trips(slow, (2.01, 2.19))


def test_schmitt_known_answer_and_order():
    levels = {vdd: (0.2 + 0.44 * vdd, -0.3 + 0.42 * vdd) for vdd in (1.8, 2.4, 3.0, 3.6)}
    found = fit.schmitt(levels)
    assert found["v_sh0"] == pytest.approx(0.2) and found["v_sh1"] == pytest.approx(0.44)
    assert found["v_sl0"] == pytest.approx(-0.3) and found["v_sl1"] == pytest.approx(0.42)
    swapped = {vdd: (down, up) for vdd, (up, down) in levels.items()}
    with pytest.raises(fit.FitError, match="out of order"):
        fit.schmitt(swapped)


def filter_table(g_up=0.5e-6, v_up0=0.7, k_dn=10e-6, v_dn0=0.4):
    """Currents flat in filt: the effective ones are the currents themselves."""
    table = {}
    for vdd in fit_supplies():
        table[vdd] = [(filt, g_up * (vdd - v_up0), k_dn * (vdd - v_dn0) ** 2)
                      for filt in [round(0.05 * i, 6) for i in range(73)]]
    return table


def fit_supplies():
    return [round(1.8 + 0.15 * i, 6) for i in range(13)]


SHAPE = {"v_sh0": 0.17, "v_sh1": 0.44, "v_sl0": -0.33, "v_sl1": 0.42}


def test_currents_known_answer():
    found, points = fit.currents(filter_table(), SHAPE)
    assert found["g_up"] == pytest.approx(0.5e-6, rel=1e-6)
    assert found["v_up0"] == pytest.approx(0.7, abs=1e-6)
    assert found["k_dn"] == pytest.approx(10e-6, rel=1e-6)
    assert found["v_dn0"] == pytest.approx(0.4, abs=1e-6)
    assert all(vdd >= fit.FIT_LOW for vdd, _, _ in points)


def test_currents_double_with_double_current():
    single, _ = fit.currents(filter_table(), SHAPE)
    double, _ = fit.currents(filter_table(g_up=1e-6, k_dn=20e-6), SHAPE)
    assert double["g_up"] == pytest.approx(2 * single["g_up"], rel=1e-6)
    assert double["k_dn"] == pytest.approx(2 * single["k_dn"], rel=1e-6)


def test_charge_time_of_a_current_that_halves():
    # 1 uA up to 1 V, 0.5 uA above: 1 V at 1 uA plus 1 V at 0.5 uA = 3e6 s/F
    points = [(0.0, 1e-6), (0.999999, 1e-6), (1.000001, 0.5e-6), (2.0, 0.5e-6)]
    assert fit.charge_time_per_farad(points, 0.0, 2.0) == pytest.approx(3e6, rel=1e-4)
    assert fit.charge_time_per_farad(points, 2.0, 0.0) == pytest.approx(3e6, rel=1e-4)


def test_charge_time_refuses_no_current():
    with pytest.raises(fit.FitError, match="no current"):
        fit.charge_time_per_farad([(0.0, 1e-6), (1.0, 0.0)], 0.0, 1.0)


def test_read_filter(tmp_path):
    path = tmp_path / "filter.txt"
    path.write_text(" 0.0 1.8 0.0 0.0 0.0 5e-07 0.0 -5e-14\n"
                    " 0.5 1.8 0.5 0.5 0.5 4.9e-07 0.5 1.4e-05\n")
    assert fit.read_filter(path) == {1.8: [(0.0, 5e-07, -5e-14), (0.5, 4.9e-07, 1.4e-05)]}
    path.write_text(" 0.0 1.8 0.0 0.0 0.0 5e-07 0.0\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_filter(path)
    path.write_text(" 0.0 1.8 0.0 0.0 0.0 nan 0.0 -5e-14\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_filter(path)
    with pytest.raises(fit.FitError, match="no filter data"):
        fit.read_filter(tmp_path / "none.txt")


def test_parameter_file_round_trip_and_refusals(tmp_path):
    sets = fit.read_params(KNOWN)
    assert sets[27.0]["v_rel0"] == 2.5 and sets[125.0]["v_rel0"] == 2.7
    path = tmp_path / "p.txt"
    path.write_text(fit.params_text(sets, "title\nsecond line"))
    assert fit.read_params(path) == sets
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("g_up 27")))
    with pytest.raises(fit.FitError, match="three temperatures"):
        fit.read_params(path)
    path.write_text("\n".join(lines + ["g_up 27 x"]))
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_params(path)


def test_read_wrdata(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text(" 1.8 1.8 1.8 0.9\n 2.0 2.0 2.0 1.1\n")
    assert fit.read_wrdata(path, 2) == [(1.8, 0.9), (2.0, 1.1)]
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_wrdata(path, 3)
    path.write_text(" 1.8 1.8 1.8 nan\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_wrdata(path, 2)
    path.write_text("\n")
    with pytest.raises(fit.FitError, match="no points"):
        fit.read_wrdata(path, 2)
    with pytest.raises(fit.FitError, match="no data"):
        fit.read_wrdata(tmp_path / "none.txt", 2)


def test_crossing_both_ways():
    assert fit.crossing([(0, 0), (1, 2)], 0.5) == pytest.approx(0.25)
    assert fit.crossing([(0, 2), (1, 0)], 0.5) == pytest.approx(0.75)
    with pytest.raises(fit.FitError, match="never"):
        fit.crossing([(0, 0), (1, 0.4)], 0.5)


def clamp_rows(v_j=0.3, v_s=0.2, r_j=3e3, unit=1e-6, top=3.0):
    """A diode of e-fold v_s with unit current at v_j, and the series line
    of r_j beyond the knee where their slopes meet."""
    i_k = v_s / r_j
    u_k = v_j + v_s * math.log(i_k / unit)
    rows = []
    for k in range(int(round(top / 0.01)) + 1):
        u = 0.01 * k
        rows.append((u, unit * math.exp((u - v_j) / v_s) if u <= u_k
                     else i_k + (u - u_k) / r_j))
    return rows


def test_junction_known_answer():
    found = fit.junction(clamp_rows(), 1e-12)
    assert found["v_junction"] == pytest.approx(0.3, abs=2e-3)
    assert found["v_junction_slope"] == pytest.approx(0.2, rel=1e-6)
    assert found["r_junction"] == pytest.approx(3e3, rel=1e-6)
    # twice the capacitance needs twice the current: 0.2 ln 2 V further up
    assert fit.junction(clamp_rows(), 2e-12)["v_junction"] == \
        pytest.approx(0.3 + 0.2 * math.log(2), abs=2e-3)
    steeper = fit.junction(clamp_rows(v_s=0.1, r_j=1.5e3), 1e-12)
    assert steeper["v_junction_slope"] == pytest.approx(0.1, rel=1e-6)
    assert steeper["r_junction"] == pytest.approx(1.5e3, rel=1e-6)
    assert fit.junction(list(reversed(clamp_rows())), 1e-12)["r_junction"] == \
        pytest.approx(3e3, rel=1e-6)


def test_junction_refusals():
    rows = clamp_rows()
    with pytest.raises(fit.FitError, match="out of filt"):
        fit.junction([(v, -i) for v, i in rows[1:]], 1e-12)
    with pytest.raises(fit.FitError, match="too few"):
        fit.junction([(v, i * 1e-6) for v, i in rows], 1e-12)
    with pytest.raises(fit.FitError, match="series resistance"):
        fit.junction([row for row in rows if row[0] <= 0.6], 1e-12)


def timer_rows(g_bo=20e-9, v_bo0=0.5, v_let=0.6):
    arm_rows = [(1.8 + 0.15 * k, -0.5 + 0.8 * (1.8 + 0.15 * k)) for k in range(13)]
    letgo_rows = [(vdd, 0.005 * k, vdd if 0.005 * k < v_let + 0.01 * vdd else 0.0)
                  for vdd in (2.0, 2.4, 2.8, 3.2, 3.6) for k in range(301)]
    rundown_rows = [(1.8 + 0.15 * j, 0.05 * k, g_bo * (1.8 + 0.15 * j - v_bo0))
                    for j in range(13) for k in range(73)]
    return arm_rows, letgo_rows, rundown_rows


def test_timer_known_answer():
    found = fit.timer(*timer_rows(), 1.1e-12)
    assert found["v_arm0"] == pytest.approx(-0.5) and found["v_arm1"] == pytest.approx(0.8)
    # filt falls between two tmr points 5 mV apart: V_LET within half a step
    assert found["v_let0"] == pytest.approx(0.6, abs=0.01)
    assert found["v_let1"] == pytest.approx(0.01, abs=0.003)
    assert found["g_bo"] == pytest.approx(20e-9, rel=1e-6)
    assert found["v_bo0"] == pytest.approx(0.5, abs=1e-6)
    assert found["c_bo"] == 1.1e-12
    double = fit.timer(*timer_rows(g_bo=40e-9), 1.1e-12)
    assert double["g_bo"] == pytest.approx(2 * found["g_bo"], rel=1e-6)


def test_timer_refusals():
    arm_rows, letgo_rows, rundown_rows = timer_rows()
    with pytest.raises(fit.FitError, match="capacitance on tmr"):
        fit.timer(arm_rows, letgo_rows, rundown_rows, 0.0)
    with pytest.raises(fit.FitError, match="outside 0..vdd"):
        fit.timer([(vdd, vdd + 0.1) for vdd, _ in arm_rows], letgo_rows, rundown_rows, 1e-12)
    # filt rising with tmr: a clamp that holds filt only when tmr is low
    swapped = [(vdd, tmr, vdd - filt) for vdd, tmr, filt in letgo_rows]
    with pytest.raises(fit.FitError, match="below vdd/2"):
        fit.timer(arm_rows, swapped, rundown_rows, 1e-12)
    # V_LET above V_ARM
    with pytest.raises(fit.FitError, match="not below V_ARM"):
        fit.timer(arm_rows, timer_rows(v_let=1.3)[1], rundown_rows, 1e-12)
    with pytest.raises(fit.FitError, match="grow with the supply"):
        fit.timer(arm_rows, letgo_rows,
                  [(vdd, tmr, 1e-7 - i) for vdd, tmr, i in rundown_rows], 1e-12)


SHIFTER_FIGURES = {"ls_rel_n": -2.6e-9, "ls_rel_p": -2.64e-9, "ls_ast_n": 2.4e-9,
                   "ls_ast_p": 2.6e-9, "ls_vdd": 0.58}


def test_shifter_fit_known_answer():
    assert fit.shifter(SHIFTER_FIGURES) == SHIFTER_FIGURES
    assert fit.shifter(dict(SHIFTER_FIGURES, ls_rel_n=3e-9))["ls_rel_n"] == 3e-9


def test_shifter_fit_refusals():
    # swapped edges: an output leads por_n's fall
    swapped = dict(SHIFTER_FIGURES, ls_ast_n=-2.6e-9, ls_rel_n=2.4e-9)
    with pytest.raises(fit.FitError, match="swapped"):
        fit.shifter(swapped)
    with pytest.raises(fit.FitError, match="ls_vdd"):
        fit.shifter({k: v for k, v in SHIFTER_FIGURES.items() if k != "ls_vdd"})
    with pytest.raises(fit.FitError, match="ls_ast_p"):
        fit.shifter(dict(SHIFTER_FIGURES, ls_ast_p=float("nan")))
    with pytest.raises(fit.FitError, match="beyond"):
        fit.shifter(dict(SHIFTER_FIGURES, ls_rel_p=-2e-6))
    with pytest.raises(fit.FitError, match="outside"):
        fit.shifter(dict(SHIFTER_FIGURES, ls_vdd=0.0))


def test_value_at_is_the_parabola():
    sets = {t: {"x": 1 + 0.01 * t + 1e-4 * t * t} for t in (-40.0, 27.0, 125.0)}
    for t in (-40.0, 0.0, 27.0, 85.0, 125.0):
        assert fit.value_at(sets, "x", t) == pytest.approx(1 + 0.01 * t + 1e-4 * t * t)
    with pytest.raises(fit.FitError):
        fit.value_at({27.0: {"x": 1}}, "x", 27)


#------------------------------------------------------------------------------
# the bench's readers
#------------------------------------------------------------------------------
def test_read_model_figures():
    text = "released = 1\nvth_high = 2.533\nvth_low = 2.0\n" \
           "tb_ramp.sv:95: $finish called at 1 (1fs)\n"
    assert bench.read_model(text) == {"released": 1.0, "vth_high": 2.533, "vth_low": 2.0}
    assert bench.release(bench.read_model(text), "here") == 2.533


def test_read_model_refusals():
    with pytest.raises(bench.BenchError, match="failed"):
        bench.read_model("FATAL: regard_model: cannot open parameter file x\n", 1)
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_model("released = 1\nvth_high = 2.5.3\n")
    with pytest.raises(bench.BenchError, match="no released"):
        bench.read_model("vth_high = 2.5\n")
    with pytest.raises(bench.BenchError, match="did not release"):
        bench.release(bench.read_model("released = 0\n"), "at code 0")


def test_worst_in_both_orders():
    assert bench.worst([2.70, 2.65, 2.80]) == (2.80, 2.65)
    assert bench.worst([2.80, 2.65, 2.70]) == (2.80, 2.65)
    with pytest.raises(bench.BenchError):
        bench.worst([])


def test_shortest_trip_known_boundary():
    asked = []

    def trips(width):
        asked.append(width)
        return width >= 100e-9
    found = bench.shortest_trip(trips)
    assert 100e-9 <= found <= 100e-9 * (5e-6 / 1e-9) ** (1 / 2 ** bench.DIP_STEPS)
    assert len(asked) == 3 + bench.DIP_STEPS
    assert bench.shortest_trip(lambda width: True) == 0.0
    assert bench.shortest_trip(lambda width: width > 0) == bench.DIP_SHORTEST


def test_shortest_trip_refusals():
    with pytest.raises(bench.BenchError, match="no trip"):
        bench.shortest_trip(lambda width: False)
    # trips when short, not when long: swapped
    with pytest.raises(bench.BenchError, match="no trip"):
        bench.shortest_trip(lambda width: width < 100e-9)
    with pytest.raises(bench.BenchError):
        bench.shortest_trip(lambda width: True, shortest=1e-6, longest=1e-9)


def test_error_pct_and_disagreements():
    assert bench.error_pct(33e-6, 30e-6) == pytest.approx(10.0)
    assert bench.error_pct(27e-6, 30e-6) == pytest.approx(10.0)
    with pytest.raises(bench.BenchError):
        bench.error_pct(30e-6, 0.0)
    assert bench.disagreements([0, 1e-6, 0, 2e-6], [0, 1e-6, 1e-9, 0]) == 2
    assert bench.disagreements([0, 1e-6, 1e-9, 0], [0, 1e-6, 0, 2e-6]) == 2
    with pytest.raises(bench.BenchError):
        bench.disagreements([0, 1], [0])
    with pytest.raises(bench.BenchError):
        bench.disagreements([], [])


def forward_widths(w, tau_ast, v_ast, top=3.3, edge=5e-9):
    """The measured shortest dips that W values give: each dip's dose is 1."""
    levels = [v_ast, v_ast - 0.3, 1.0, 0.0]
    widths = [tau_ast] + w
    found = []
    for i, depth in enumerate(levels[1:], start=1):
        edges = 2 * edge / (top - depth) * fit.dose_below(levels[:i + 1], widths[:i + 1], depth)
        found.append((1 - edges) * widths[i])
    return dict(zip(fit.DIPS, found))


def test_dose_widths_without_edges_are_the_measured_widths():
    measured = {"w_shallow": 800e-9, "w_mid": 120e-9, "w_deep": 3e-9}
    found = fit.dose_widths(measured, 0.7e-6, 2.25, edge=0.0)
    assert [found[n] for n in fit.DIPS] == pytest.approx([800e-9, 120e-9, 3e-9], rel=1e-6)


def test_dose_widths_take_the_edges_out():
    # W chosen, the dips it implies computed forward, then W found back
    w = [900e-9, 150e-9, 6e-9]
    measured = forward_widths(w, 0.7e-6, 2.25)
    assert measured["w_deep"] < 0.95 * w[2]      # the edges carry a part at 0 V
    found = fit.dose_widths(measured, 0.7e-6, 2.25)
    assert [found[n] for n in fit.DIPS] == pytest.approx(w, rel=1e-6)
    # a dip twice as long needs a W about twice as long
    doubled = dict(measured, w_mid=2 * measured["w_mid"])
    assert fit.dose_widths(doubled, 0.7e-6, 2.25)["w_mid"] > 1.8 * found["w_mid"]


def test_dose_widths_with_a_bare_edge_trip():
    found = fit.dose_widths({"w_shallow": 800e-9, "w_mid": 120e-9, "w_deep": 0.0},
                            0.7e-6, 2.25)
    assert found["w_deep"] == 0.0 < found["w_mid"] < found["w_shallow"]
    with pytest.raises(fit.FitError, match="bare edges"):
        fit.dose_widths({"w_shallow": 800e-9, "w_mid": 0.0, "w_deep": 1e-9}, 0.7e-6, 2.25)


def test_dose_widths_refuse_bad_input():
    good = {"w_shallow": 800e-9, "w_mid": 120e-9, "w_deep": 3e-9}
    with pytest.raises(fit.FitError):
        fit.dose_widths(dict(good, w_mid=-1e-9), 0.7e-6, 2.25)
    with pytest.raises(fit.FitError):
        fit.dose_widths({"w_shallow": 800e-9}, 0.7e-6, 2.25)
    with pytest.raises(fit.FitError):
        fit.dose_widths(good, 0.7e-6, 1.2)          # V_AST - 0.3 V below 1.0 V
    with pytest.raises(fit.FitError):
        fit.dose_widths(good, 0.0, 2.25)


def test_dose_below_known_answers():
    # constant W: length over W
    assert fit.dose_below([2.0, 1.0], [1e-6, 1e-6], 1.0) == pytest.approx(1e6)
    # W falling linearly from 2 to 1 us over 1 V: ln 2 / 1 us
    assert fit.dose_below([2.0, 1.0], [2e-6, 1e-6], 1.0) == pytest.approx(math.log(2) / 1e-6)
    # half the span
    assert fit.dose_below([2.0, 1.0], [1e-6, 1e-6], 1.5) == pytest.approx(0.5e6)
    with pytest.raises(fit.FitError):
        fit.dose_below([1.0, 2.0], [1e-6, 1e-6], 1.0)


def test_check_dips_and_profiles():
    sets = fit.read_params(KNOWN)
    checks = bench.check_dips(sets, sets, 2, 27.0)
    # V_AST 2.0 - 2 x 0.04 = 1.92 V, less 0.3 V
    assert checks[0][:2] == ("w_shallow", pytest.approx(1.62))
    assert [c[2] for c in checks] == pytest.approx(
        [1e-6 / 3, 3e-6, 20e-9 / 3, 60e-9, 0.0, bench.CHECK_ZERO])
    assert [c[3] for c in checks] == [False, True] * 3
    points, windows = bench.check_profile(3.3, 1.0, [10e-9, 60e-9])
    assert points[:2] == [(0.0, 0.0), (bench.CHECK_RISE, 3.3)]
    assert windows[0] == pytest.approx((40e-6, 40e-6 + 20e-9 + 8e-6, 2.0))
    assert windows[1][0] == pytest.approx(40e-6 + 20e-9 + 10e-6)
    assert points[-1] == (windows[-1][1], 3.3)
    points, windows = bench.reference_profile(3.6)
    assert [x for point in points[2:6] for x in point] == pytest.approx(
        [40e-6, 3.6, 40.01e-6, 1.8, 45.01e-6, 1.8, 45.02e-6, 3.6])
    assert len(windows) == 1 and windows[0] == pytest.approx((40e-6, 140e-6, -1.0))
    deck = bench.transistor_deck("h", "n", -1, points, windows, "ref")
    assert "let low0 = (v(por_n) lt v(half)) * (v(vddp) gt -1)" in deck
    assert "meas tran low0 integ low0 from=4e-05 to=0.00014" in deck
    assert ".param code = -1" in deck


#------------------------------------------------------------------------------
# the model in Icarus
#------------------------------------------------------------------------------
def compile_model(folder, bench_file, model=ROOT / "model" / "regard_model.sv"):
    binary = folder / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model),
                    str(ROOT / "model" / bench_file)], check=True)
    return binary


def run(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), *arguments],
                          capture_output=True, text=True)


def ramp_figures(binary, params=KNOWN, code=0, temp=27, trise=100e-6):
    done = run(binary, f"+regard_params={params}", "+vdd=3.3", f"+trise={trise:g}",
               f"+tfall={trise:g}", f"+code={code}", f"+temp={temp}")
    return bench.read_model(done.stdout, done.returncode, done.stderr)


@pytest.fixture(scope="module")
def ramp_binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("ramp"), "tb_ramp.sv")


@pytest.fixture(scope="module")
def tb_binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("tb"), "tb_regard.sv")


def test_model_known_release(ramp_binary):
    # V_REL 2.5 V, 1 us charge at 33 kV/s: 2.533 V; one 0.8 mV step of slack
    figures = ramp_figures(ramp_binary)
    assert figures["vth_high"] == pytest.approx(2.533, abs=0.0015)
    assert figures["t_filter"] == pytest.approx(1e-6, rel=1e-3)
    assert figures["vth_low"] == pytest.approx(2.0, abs=0.0015)


def test_model_rise_only_gives_the_same_release_and_no_fall(ramp_binary):
    done = run(ramp_binary, f"+regard_params={KNOWN}", "+vdd=3.3", "+trise=1e-4",
               "+tfall=1e-4", "+code=0", "+temp=27", "+rise_only")
    figures = bench.read_model(done.stdout, done.returncode, done.stderr)
    assert figures["vth_high"] == pytest.approx(2.533, abs=0.0015)
    assert "vth_low" not in figures and "asserted" not in figures


def test_model_follows_code_and_temperature(ramp_binary):
    assert ramp_figures(ramp_binary, code=3)["vth_high"] == pytest.approx(2.383, abs=0.0015)
    assert ramp_figures(ramp_binary, code=-8)["vth_high"] == pytest.approx(2.933, abs=0.0015)
    assert ramp_figures(ramp_binary, temp=125)["vth_high"] == pytest.approx(2.733, abs=0.0015)
    assert ramp_figures(ramp_binary, temp=-40)["vth_high"] == pytest.approx(2.433, abs=0.0015)


def test_model_fast_rise_holds_for_the_charge(ramp_binary):
    figures = ramp_figures(ramp_binary, trise=1e-9)
    assert figures["vth_high"] == pytest.approx(3.3)
    assert figures["t_filter"] == pytest.approx(1e-6, rel=1e-3)


@pytest.mark.parametrize("change", ["g_up 27 1.000000000e-12 9", "g_up 27 x", None])
def test_model_refuses_a_bad_parameter_file(ramp_binary, tmp_path, change):
    lines = KNOWN.read_text().splitlines()
    lines = [line for line in lines if not line.startswith("g_up 27")]
    if change:
        lines.append(change)
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match="failed"):
        ramp_figures(ramp_binary, params=path)


@pytest.mark.parametrize("code,temp", [(-8, -40), (0, 27), (7, 125)])
def test_testbench_passes_the_model(tb_binary, code, temp):
    done = run(tb_binary, f"+regard_params={KNOWN}", f"+code={code}", f"+temp={temp}")
    assert done.returncode == 0 and "tb_regard: PASS" in done.stdout, done.stdout[-500:]


def test_model_shifter_known_delays(tb_binary):
    # the release to por_n_lv -2 ns, taken at 0; everything else as given
    done = run(tb_binary, f"+regard_params={KNOWN}", "+code=0", "+temp=27", "+verbose")
    assert done.returncode == 0, done.stdout[-500:]
    lines = [line for line in done.stdout.splitlines() if "after por_n" in line]
    assert "power-up: por_n_lv 0.000 ns, por_lv 3.000 ns after por_n" in lines[0]
    assert "deep dip: por_n_lv 11.000 ns, por_lv 17.000 ns after por_n" in lines[1]
    assert any("power-down: por_n_lv 11.000 ns, por_lv 17.000 ns" in line for line in lines)


@pytest.mark.parametrize("patch", ["model_filter_skipped.patch", "model_unknown_low.patch",
                                   "model_shifter_swapped.patch", "model_shifter_early.patch",
                                   "model_shifter_unknown.patch"])
def test_testbench_fails_a_planted_model_bug(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(ROOT / "model" / "regard_model.sv", copy / "model")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    binary = compile_model(tmp_path, "tb_regard.sv", copy / "model" / "regard_model.sv")
    done = run(binary, f"+regard_params={KNOWN}", "+code=0", "+temp=27")
    assert done.returncode != 0 and "tb_regard: PASS" not in done.stdout


@pytest.fixture(scope="module")
def profile_binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("profile"), "tb_profile.sv")


def test_model_reference_dip_known_pulse(profile_binary, tmp_path):
    # trip 0.667 us below V_AST (W at 1.8 V between 1 ps at 2.0 V and 1 us at
    # 1.7 V); the run-down from 1.98 V at 54.5 nA for 5 us, then at 100 nA to
    # 0.5 V; 1 us of charge: released at 58.09 us, 17.42 us after the trip
    points, windows = bench.reference_profile(3.3)
    profile = tmp_path / "p.txt"
    profile.write_text(bench.profile_text(points, windows))
    low = bench.model_profile(profile_binary, KNOWN, profile, 0, 27, 1)
    assert low[0] == pytest.approx(17.42e-6, rel=2e-3)


def test_model_trips_on_the_wider_dip_only(profile_binary, tmp_path):
    points, windows = bench.check_profile(3.3, 1.0, [20e-9 / 3, 60e-9])
    profile = tmp_path / "p.txt"
    profile.write_text(bench.profile_text(points, windows))
    low = bench.model_profile(profile_binary, KNOWN, profile, 0, 27, 2)
    assert low[0] == 0.0 and low[1] > 7e-6


def test_model_profile_refusals(profile_binary, tmp_path):
    profile = tmp_path / "p.txt"
    profile.write_text("point 0 0\npoint 1e-6 3.3\nwindow 0 1e-6\n")
    with pytest.raises(bench.BenchError, match="failed"):
        bench.model_profile(profile_binary, KNOWN, profile, 0, 27, 1)
    profile.write_text("point 0 0\npoint 1e-6 3.3\nwindow 0 1e-6 -1\n")
    with pytest.raises(bench.BenchError, match="windows"):
        bench.model_profile(profile_binary, KNOWN, profile, 0, 27, 2)


def test_model_release_is_a_delay_on_a_step(ramp_binary, tmp_path):
    # tau_rel 0.4 us: a 1 ns rise releases the front end 0.4 us after V_REL,
    # and por_n 1 us later (a first-order lag would take 0.4 ln(3.3/0.8) us)
    path = tmp_path / "slow.txt"
    path.write_text(KNOWN.read_text().replace("tau_rel 27 1.000000000e-12",
                                              "tau_rel 27 4.000000000e-07"))
    figures = ramp_figures(ramp_binary, params=path, trise=1e-9)
    assert figures["t_hold"] == pytest.approx(1.4e-6, abs=3e-9)
    # the same delay on a 100 us ramp: V_REL + 33 kV/s x 1.4 us
    assert ramp_figures(ramp_binary, params=path)["vth_high"] == pytest.approx(2.5462, abs=0.0015)
