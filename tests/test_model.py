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
X3 vdd por_n armd vss sg13_hv_nmos w=0.3u l=2u
C0 filt vss 1p
.ends
"""

# the schematic's form: tmr inside a block that regard instantiates
HIERARCHY = """* regard, schematic
.subckt regard_stretch vdd vss filt por_n
XMA vdd por_n tmr vss sg13_hv_nmos w=0.3u l=2u
XMO vdd por_n armd vss sg13_hv_nmos w=0.3u l=2u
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
                        "por_n", "detb", "filt", "tmr", "armd"]
    assert "X1 filt detb vss vss" in text and text.rstrip().endswith(".ends")


def test_open_netlist_brings_a_net_out_of_a_block():
    # tmr and armd both lie in the timer: one copy brings both out
    text = blocks.open_netlist(HIERARCHY)
    assert subckt_head(text, "regard_open")[-4:] == ["detb", "filt", "tmr", "armd"]
    assert subckt_head(text, "regard_stretch_open")[2:] == \
        ["vdd", "vss", "filt", "por_n", "tmr", "armd"]
    assert text.count(".subckt regard_stretch_open") == 1
    assert "XBO vdd vss filt por_n tmr armd regard_stretch_open" in text
    # the original block stays for any other user
    assert subckt_head(text, "regard_stretch")[2:] == ["vdd", "vss", "filt", "por_n"]


def test_open_netlist_takes_a_flattened_block_net():
    flat = NETLIST.replace("tmr", "xbo_tmr")
    text = blocks.open_netlist(flat)
    assert subckt_head(text, "regard_open")[-4:] == ["detb", "filt", "xbo_tmr", "armd"]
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
        for kind in ("clamp", "arm", "rundown", "letgo", "timercap", "shifter", "sentinel"):
            assert f"{kind}_{tag}" in stems


def instance(deck):
    return next(line.split() for line in deck.splitlines() if line.startswith("X"))


def instances(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("X")]


def test_timer_decks_hold_the_right_nets():
    # ports: vdd vss trim0..3 por_n vdd_lv por_n_lv por_lv detb filt tmr armd
    arm = blocks.arm_deck("h", "n", 27, "a.txt")
    assert "EPOR pa 0 vdd 0 1" in arm and instance(arm)[7] == "pa"
    assert instance(arm)[8:11] == ["0", "por_n_lv_A", "por_lv_A"]
    assert instance(arm)[14] == "0"                 # armd held: no restart
    # the restart follower's macro: in reset, detb and armd at VDD
    restart = instances(arm)[1]
    assert restart[7] == "0" and restart[11] == "vdd" and restart[13:15] == ["tr", "vdd"]
    assert ".dc VDD 1.8 3.6 0.15" in arm and "wrdata a.txt v(vdd) v(ta) v(tr)" in arm
    rundown = blocks.rundown_deck("h", "n", 27, "r.txt")
    assert "VPR pr 0 0" in rundown and instance(rundown)[7] == "pr"
    assert instance(rundown)[13:15] == ["tr", "0"] and "i(vtr)" in rundown
    letgo = blocks.letgo_deck("h", "n", 27, "l.txt")
    assert instance(letgo)[11] == "0" and instance(letgo)[13] == "tl"
    assert ".dc VTL 0 1.5 0.005 VDD 2 3.6 0.4" in letgo
    clamp = blocks.clamp_deck("h", "n", 27, "c.txt")
    assert "VJ fj vdd dc 0" in clamp and instance(clamp)[12] == "fj"
    assert instance(clamp)[11] == "0" and instance(clamp)[13] == "tm"
    cap = blocks.timer_cap_deck("h", "n", 27)
    assert "VTC tc 0 dc 1.4 ac 1" in cap and "print c_bo" in cap
    sentinel = blocks.sentinel_deck("h", "n", 27)
    first, second = instances(sentinel)
    assert first[0] == "XS0" and first[7] == "0" and first[11] == "db0"
    assert first[13:15] == ["ts0", "vdd0"] and second[13:15] == ["ts1", "vdd1"]
    assert "VDB0 db0 0 pwl(0 3 2e-07 3 2.05e-07 0)" in sentinel
    assert "VDD1 vdd1 0 dc 3.6" in sentinel
    assert "meas tran t_off1 when i(vts1)=1e-06 fall=1 from=2e-07" in sentinel
    assert "let t_sen1 = t_off1 - 2.025e-07" in sentinel


def test_dip_points_and_deck():
    assert blocks.dip_points(1e-6, 3.3, 1.0, 20e-9) == [
        (1e-6, 3.3), (1e-6 + 5e-9, 1.0), (1e-6 + 25e-9, 1.0), (1e-6 + 30e-9, 3.3)]
    with pytest.raises(ValueError):
        blocks.dip_points(0, 3.3, 1.0, -1e-9)
    deck = blocks.dip_deck("h", "n", 125, 1.0, 20e-9)
    assert ".temp 125" in deck and instance(deck)[13:15] == ["0", "0"]
    assert "VDD vsrc 0 pwl(0 3.3 1e-07 3.3 1.05e-07 1 1.25e-07 1 1.3e-07 3.3" in deck
    assert "RSRC vsrc vdd 2" in deck and ".tran 1n 2.8e-07 0 50n\n" in deck
    assert "(v(por) lt v(half)) * (v(vdd) gt 2)" in deck
    assert "integ low from=1e-07 to=2.8e-07" in deck
    assert "meas tran released_v find released at=1e-07" in deck
    # armed, at another supply, code and edge
    armed = blocks.dip_deck("h", "n", 27, 0.5, 2e-9, top=3.6, code=-1, idle=False,
                            edge=10e-9)
    assert instance(armed)[3:7] == ["vdd"] * 4 and instance(armed)[13:15] == ["tmr_D", "armd_D"]
    assert "pwl(0 3.6 1e-07 3.6 1.1e-07 0.5 1.12e-07 0.5 1.22e-07 3.6 2.72e-07 3.6)" in armed


def test_shifter_deck_drives_the_core_side():
    deck = blocks.shifter_deck("h", "n", -40)
    # ports: vdd vss trim0..3 por_n vdd_lv por_n_lv por_lv detb filt tmr armd
    assert instance(deck)[7:15] == ["p", "vlv", "por_n_lv_S", "por_lv_S", "detb_S", "f", "tm",
                                    "0"]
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
        " detb filt tmr armd\n"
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
# the search decks in ngspice, around stand-ins with known answers
#------------------------------------------------------------------------------
def spice_setup(tmp_path):
    """A start-up file and a header of the kit's MOS models in tmp_path."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    osdi = "\n".join(f"osdi {PDK / 'osdi' / name}" for name in
                      ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi + "\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {PDK / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
                      f".lib {PDK / 'models' / 'cornerMOShv.lib'} mos_tt\n"
                      ".param vdd=3.3 vdd_lv=1.2\n")
    return header


def run_deck(tmp_path, name, text, names):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    log = tmp_path / f"{name}.log"
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=stream,
                       stderr=subprocess.STDOUT, timeout=300)
    return bench.search.read_log(log, names)


# A stand-in whose por_n latches low once the charge of (1.5 V - vdd)^2, or of
# (filt - vdd) where `against` is filt, reaches 25 ns V^2 (V s): a dip trips by
# its depth and width as a dose does.
DOSE_LAW = 25e-9


def latch_stand_in(tmp_path, against="1.5", power=2):
    netlist = tmp_path / "open.spice"
    level = "v(filt, vss)" if against == "filt" else against
    netlist.write_text(
        "* stand-in for the macro with its inner nets as ports\n"
        ".subckt regard_open vdd vss trim0 trim1 trim2 trim3 por_n vdd_lv por_n_lv por_lv"
        " detb filt tmr armd\n"
        f"BD vss m i = 1e-6 * pow(max({level} - v(vdd, vss), 0), {power})\n"
        "CM m vss 1n\n"
        "RM m vss 1e15\n"
        f"BP por_n vss v = v(vdd, vss) / (1 + exp((v(m, vss) - {DOSE_LAW * 1e-6 / 1e-9:g})"
        " / 1e-4))\n"
        "RF filt vss 1meg\n"
        ".ends\n")
    return netlist


def dose_of(depth, width, level=1.5, power=2, top=3.3, edge=5e-9, steps=20000):
    """The stand-in's charge for a dip from top: edges of `edge`, held width."""
    def part(v):
        return max(level - v, 0.0) ** power
    ramp = sum(part(top + (depth - top) * (k + 0.5) / steps) for k in range(steps)) * edge / steps
    return 2 * ramp + width * part(depth)


def width_for(depth, **law):
    low, high = 0.0, 1e-5
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (low, middle) if dose_of(depth, middle, **law) >= DOSE_LAW else (middle, high)
    return high


def test_dose_deck_finds_a_known_boundary(tmp_path):
    header = spice_setup(tmp_path)
    netlist = latch_stand_in(tmp_path)
    found = run_deck(tmp_path, "dose", blocks.dose_deck(header, netlist, 27, 1.2),
                     ("w_trip",))["w_trip"]
    known = width_for(1.2)          # 25 ns V^2 over 0.09 V^2: about 277 ns
    step = (blocks.DOSE_WIDTHS[1] / blocks.DOSE_WIDTHS[0]) ** (0.5 ** blocks.DOSE_STEPS)
    assert known / step < found < known * step


def test_collapse_deck_finds_a_known_knee_and_widths(tmp_path):
    header = spice_setup(tmp_path)
    netlist = latch_stand_in(tmp_path)
    found = run_deck(tmp_path, "collapse", blocks.collapse_deck(header, netlist, 27),
                     ("knee", "depth0", "w_collapse0", "depth1", "w_collapse1"))
    # 100 ns trips where (1.5 - d)^2 reaches 0.25 V^2 less the edges': about 1.0 V
    low, high = 0.5, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if dose_of(middle, blocks.KNEE_WIDTH) >= DOSE_LAW \
            else (low, middle)
    step = (blocks.KNEE_DEPTHS[1] - blocks.KNEE_DEPTHS[0]) * 0.5 ** blocks.KNEE_STEPS
    assert found["knee"] == pytest.approx(low, abs=step)
    for index, below in enumerate(blocks.COLLAPSE_BELOW):
        assert found[f"depth{index}"] == pytest.approx(found["knee"] - below, abs=1e-6)
        known = width_for(found[f"depth{index}"])
        shortest, longest = blocks.COLLAPSE_SHORTEST[index], blocks.COLLAPSE_LONGEST[index]
        step = (longest / shortest) ** (0.5 ** blocks.COLLAPSE_STEPS)
        assert known / step < found[f"w_collapse{index}"] < known * step


def test_kick_deck_finds_known_depths(tmp_path):
    # filt held at 1.4 V: the charge of (filt - vdd) reaches 25 ns V at a known
    # depth for each return
    header = spice_setup(tmp_path)
    netlist = latch_stand_in(tmp_path, against="filt", power=1)
    levels = [(5e-9, 1.4), (10e-9, 1.4)]
    found = run_deck(tmp_path, "kick", blocks.kick_deck(header, netlist, 27, levels),
                     ("depth0", "depth1"))
    step = 3.3 * 0.5 ** blocks.KICK_STEPS
    for index, (edge, level) in enumerate(levels):
        low, high = 0.0, level
        for _ in range(60):
            middle = (low + high) / 2
            trips = dose_of(middle, blocks.KICK_HELD, level=level, power=1, edge=edge) \
                >= DOSE_LAW
            low, high = (middle, high) if trips else (low, middle)
        assert found[f"depth{index}"] == pytest.approx(low, abs=step)


def test_sentinel_deck_known_delay(tmp_path):
    # the stand-in's restart follower lets go when detb, through 1 us of RC,
    # has fallen to about half of VDD (its current a tenth of 10 uA 22 mV
    # below): about 0.71 us after detb's edge
    header = spice_setup(tmp_path)
    netlist = tmp_path / "open.spice"
    netlist.write_text(
        "* stand-in for the macro with its inner nets as ports\n"
        ".subckt regard_open vdd vss trim0 trim1 trim2 trim3 por_n vdd_lv por_n_lv por_lv"
        " detb filt tmr armd\n"
        "RD detb dl 1meg\n"
        "CD dl vss 1p\n"
        "BR vdd tmr i = 10u * v(armd, vss) / v(vdd, vss)"
        " / (1 + exp(-(v(dl, vss) - 0.5 * v(vdd, vss)) / 0.01))\n"
        "RF filt vss 1meg\n"
        ".ends\n")
    found = run_deck(tmp_path, "sentinel", blocks.sentinel_deck(header, netlist, 27),
                     ("t_sen0", "t_sen1"))
    for index, vdd in enumerate(blocks.SENTINEL_VDD):
        known = 1e-6 * math.log(vdd / (vdd / 2 - 0.01 * math.log(9)))
        assert found[f"t_sen{index}"] == pytest.approx(known, rel=0.01)


def test_transistor_deck_counts_known_resets_and_releases(tmp_path):
    # a stand-in whose por_n is low from 3 to 10 us and from 12 to 15 us of
    # the deck's own time: windows of 1-11 us and 11-20 us see 7 and 3 us of
    # reset and one release each
    header = spice_setup(tmp_path)
    netlist = tmp_path / "regard.spice"
    netlist.write_text(
        "* stand-in for the macro\n"
        ".subckt regard vdd vss trim0 trim1 trim2 trim3 por_n vdd_lv por_n_lv por_lv\n"
        f"VC c vss {control([3e-6, 10e-6, 12e-6, 15e-6], 1, 1e-9)}\n"
        "BP por_n vss v = v(vdd, vss) * v(c, vss)\n"
        "BN por_n_lv vss v = 0\n"
        "BL por_lv vss v = 0\n"
        ".ends\n")
    (tmp_path / "codes").mkdir()
    points = [(0.0, 3.3), (20e-6, 3.3)]
    windows = [(1e-6, 11e-6, 2.0), (11e-6, 20e-6, 2.0)]
    names = ("released_v", "low0", "rises0", "low1", "rises1")
    found = run_deck(tmp_path, "deck", bench.transistor_deck(header, netlist, 0, points,
                                                             windows, "stand-in"), names)
    assert found["released_v"] == pytest.approx(1.65, abs=0.01)
    assert found["low0"] == pytest.approx(7e-6, rel=1e-3)
    assert found["low1"] == pytest.approx(3e-6, rel=1e-3)
    assert found["rises0"] == 1 and found["rises1"] == 1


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
    # the restart follower 0.15 V above the arm
    arm_rows = [(1.8 + 0.15 * k, -0.5 + 0.8 * (1.8 + 0.15 * k), -0.35 + 0.8 * (1.8 + 0.15 * k))
                for k in range(13)]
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
    assert found["v_rst0"] == pytest.approx(-0.35) and found["v_rst1"] == pytest.approx(0.8)
    double = fit.timer(*timer_rows(g_bo=40e-9), 1.1e-12)
    assert double["g_bo"] == pytest.approx(2 * found["g_bo"], rel=1e-6)


def test_timer_refusals():
    arm_rows, letgo_rows, rundown_rows = timer_rows()
    with pytest.raises(fit.FitError, match="capacitance on tmr"):
        fit.timer(arm_rows, letgo_rows, rundown_rows, 0.0)
    with pytest.raises(fit.FitError, match="outside 0..vdd"):
        fit.timer([(vdd, vdd + 0.1, held) for vdd, _, held in arm_rows], letgo_rows,
                  rundown_rows, 1e-12)
    # the restart follower below the arm: columns swapped
    with pytest.raises(fit.FitError, match="not between"):
        fit.timer([(vdd, held, armed) for vdd, armed, held in arm_rows], letgo_rows,
                  rundown_rows, 1e-12)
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


def test_sentinel_known_answer():
    # I_UP 1 uA at 3.0 V, 1.3 uA at 3.6 V: c_sen = t I_UP / vdd
    shape = {"g_up": 0.5e-6, "v_up0": 1.0}
    found = fit.sentinel([0.6e-6, 0.6e-6], shape)
    assert found["c_sen"] == pytest.approx((0.6e-6 * 1e-6 / 3.0 + 0.6e-6 * 1.3e-6 / 3.6) / 2)
    assert fit.sentinel([1.2e-6, 1.2e-6], shape)["c_sen"] == pytest.approx(2 * found["c_sen"])
    with pytest.raises(fit.FitError, match="sentinel times needed"):
        fit.sentinel([0.6e-6], shape)
    with pytest.raises(fit.FitError, match="not sensible"):
        fit.sentinel([0.6e-6, -1.0], shape)
    with pytest.raises(fit.FitError, match="no charge current"):
        fit.sentinel([0.6e-6, 0.6e-6], {"g_up": 0.5e-6, "v_up0": 3.2})


def test_kick_time_known_answer():
    # tau 20 ns: a 10 ns return keeps (1 + exp(-0.25)) / 2 of a 5 ns one's kick,
    # so the same share needs that much more swing
    keep = (1 + math.exp(-0.25)) / 2
    fast = 1.35
    slow = 3.3 - (3.3 - fast) / keep
    assert fit.kick_time([fast, slow])["tau_kick"] == pytest.approx(20e-9, rel=1e-6)
    # swapped: the slower return needs the shallower dip
    with pytest.raises(fit.FitError, match="no tau"):
        fit.kick_time([slow, fast])
    with pytest.raises(fit.FitError, match="end"):
        fit.kick_time([fast, 0.0])
    with pytest.raises(fit.FitError, match="two"):
        fit.kick_time([fast])


def test_kick_levels_lie_between_the_schmitt_levels():
    levels = fit.kick_levels(SHAPE)
    v_sh, v_sl = 0.17 + 0.44 * 3.3, -0.33 + 0.42 * 3.3
    assert levels == [(5e-9, pytest.approx((v_sh + v_sl) / 2)),
                      (10e-9, pytest.approx((v_sh + v_sl) / 2))]
    with pytest.raises(fit.FitError, match="out of order"):
        fit.kick_levels({"v_sh0": -0.33, "v_sh1": 0.42, "v_sl0": 0.17, "v_sl1": 0.44})


JUNCTION = {"v_junction": 0.3, "v_junction_slope": 0.2, "r_junction": 3e3, "c_filt": 1e-12,
            "g_up": 0.0, "v_up0": 0.0, "v_sl0": 0.5, "v_sl1": 0.0, "tau_kick": 20e-9}


def test_relaxed_known_answers():
    # below the knee: after v_s / rate the exponential's term has doubled
    assert fit.relaxed(0.3, 0.2 / 1e6, JUNCTION) == pytest.approx(0.3 - 0.2 * math.log(2))
    # far above the knee the series resistance sets tau = r c = 3 ns
    i_k = 0.2 / 3e3
    u_k = 0.3 + 0.2 * math.log(i_k / 1e-6)
    start = u_k + 2.0
    after = fit.relaxed(start, 1e-9, JUNCTION)
    assert after - (u_k - i_k * 3e3) == pytest.approx((start - u_k + i_k * 3e3)
                                                      * math.exp(-1 / 3), rel=1e-9)
    assert fit.relaxed(start, 0.0, JUNCTION) == pytest.approx(start)


def test_return_state_known_answers():
    # no dip: filt stays at the top, no kick
    assert fit.return_state(JUNCTION, 3.3, 10e-9, 5e-9) == (pytest.approx(3.3), 0.0)
    # a dip to 0 V: the return's kick over vdd is (tau / T)(1 - exp(-T / tau))
    filt, kick = fit.return_state(JUNCTION, 0.0, 100e-9, 5e-9)
    assert kick == pytest.approx(4 * (1 - math.exp(-0.25)), rel=2e-3)
    # the junctions have emptied filt to about v_junction above 0 V and the
    # return's edge has not refilled it
    assert 0.2 < filt < 0.6
    # a longer dip leaves less charge
    assert fit.return_state(JUNCTION, 0.0, 1e-6, 5e-9)[0] < filt


def test_collapse_knots():
    knee, points = 1.2, [(1.0, 15e-9), (0.5, 1.5e-9)]
    found = fit.collapse(knee, points, JUNCTION, 20e-9)
    assert found["tau_kick"] == 20e-9
    for name, (depth, width) in zip(("knee", "mid", "deep"), [(knee, 100e-9)] + points):
        level, kick = fit.return_state(JUNCTION, depth, width, 5e-9)
        assert found[f"level_{name}"] == pytest.approx(level)
        assert found[f"kick_{name}"] == pytest.approx(kick)
    assert found["kick_knee"] < found["kick_mid"] < found["kick_deep"]
    with pytest.raises(fit.FitError, match="deeper"):
        fit.collapse(knee, list(reversed(points)), JUNCTION, 20e-9)
    with pytest.raises(fit.FitError, match="two collapse points"):
        fit.collapse(knee, points[:1], JUNCTION, 20e-9)
    with pytest.raises(fit.FitError, match="not sensible"):
        fit.collapse(knee, [(1.0, -1e-9), (0.5, 1.5e-9)], JUNCTION, 20e-9)
    # a point below the knee that leaves less charge than the knee's own dip
    with pytest.raises(fit.FitError, match="falls"):
        fit.collapse(knee, [(1.15, 100e-9), (0.5, 1.5e-9)], JUNCTION, 20e-9)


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
    assert 100e-9 <= found <= 100e-9 * (5e-6 / 1e-9) ** (1 / 2 ** bench.MODEL_STEPS)
    assert len(asked) == 2 + bench.MODEL_STEPS
    assert bench.shortest_trip(lambda width: True) == bench.DIP_FLOOR_WIDTH


def test_shortest_trip_refusals():
    with pytest.raises(bench.BenchError, match="no trip"):
        bench.shortest_trip(lambda width: False)
    # trips when short, not when long: swapped
    with pytest.raises(bench.BenchError, match="no trip"):
        bench.shortest_trip(lambda width: width < 100e-9)
    with pytest.raises(bench.BenchError):
        bench.shortest_trip(lambda width: True, shortest=1e-6, longest=1e-9)


def test_boundary_near_known_answers():
    # the boundary inside the bracket, from either side of the guess
    for guess in (80e-9, 130e-9):
        asked = []

        def trips(width):
            asked.append(width)
            return width >= 100e-9
        found = bench.boundary_near(trips, guess)
        assert 100e-9 <= found <= 100e-9 * 1.5 ** 0.25 and len(asked) == 3
        assert asked[0] == guess
    # a boundary beyond the bracket: its nearer end
    assert bench.boundary_near(lambda width: True, 100e-9) == pytest.approx(
        100e-9 / 1.5 ** 0.75)
    assert bench.boundary_near(lambda width: False, 100e-9) == pytest.approx(150e-9)
    # a guess below the least width starts there
    assert bench.boundary_near(lambda width: True, 0.0) == pytest.approx(
        bench.DIP_FLOOR_WIDTH / 1.5 ** 0.75)
    with pytest.raises(bench.BenchError):
        bench.boundary_near(lambda width: True, 1e-9, span=1.0)


def test_error_pct_and_disagreements():
    assert bench.error_pct(33e-6, 30e-6) == pytest.approx(10.0)
    assert bench.error_pct(27e-6, 30e-6) == pytest.approx(10.0)
    with pytest.raises(bench.BenchError):
        bench.error_pct(30e-6, 0.0)
    # 50 ns of reset make a trip: 40 ns (a lagging por_n) does not
    assert bench.disagreements([0, 1e-6, 60e-9, 2e-6], [0, 1e-6, 40e-9, 0]) == 2
    assert bench.disagreements([0, 1e-6, 40e-9, 0], [0, 1e-6, 60e-9, 2e-6]) == 2
    assert bench.disagreements([40e-9], [0.0]) == 0
    with pytest.raises(bench.BenchError):
        bench.disagreements([0, 1], [0])
    with pytest.raises(bench.BenchError):
        bench.disagreements([], [])


def test_retrip_error_takes_the_worse():
    assert bench.retrip_error(3.5, 0) == 3.5
    assert bench.retrip_error(3.5, 1) == 100.0
    assert bench.retrip_error(0.0, 2) == 200.0
    with pytest.raises(bench.BenchError):
        bench.retrip_error(-1.0, 0)
    with pytest.raises(bench.BenchError):
        bench.retrip_error(1.0, 0.5)


def test_dose_widths_without_edges_are_the_measured_widths():
    found = fit.dose_widths({"w_shallow": 800e-9}, 0.7e-6, 2.25, edge=0.0)
    assert found["w_shallow"] == pytest.approx(800e-9, rel=1e-6)


def test_dose_widths_take_the_edges_out():
    # W chosen, the dip it implies computed forward, then W found back
    w, tau_ast, v_ast, edge = 900e-9, 0.7e-6, 2.25, 5e-9
    levels = [v_ast, v_ast - 0.3]
    dip = (1 - 2 * edge / (3.3 - levels[1]) * fit.dose_below(levels, [tau_ast, w], levels[1])) * w
    assert dip < w
    found = fit.dose_widths({"w_shallow": dip}, tau_ast, v_ast)
    assert found["w_shallow"] == pytest.approx(w, rel=1e-6)
    # a dip twice as long needs a W about twice as long
    assert fit.dose_widths({"w_shallow": 2 * dip}, tau_ast, v_ast)["w_shallow"] > 1.8 * w


def test_dose_widths_refuse_bad_input():
    with pytest.raises(fit.FitError):
        fit.dose_widths({"w_shallow": -1e-9}, 0.7e-6, 2.25)
    with pytest.raises(fit.FitError):
        fit.dose_widths({}, 0.7e-6, 2.25)
    with pytest.raises(fit.FitError):
        fit.dose_widths({"w_shallow": 800e-9}, 0.0, 2.25)
    with pytest.raises(fit.FitError):
        fit.dose_widths({"w_shallow": 800e-9}, 0.7e-6, 0.2)     # V_AST - 0.3 V below 0


def test_dose_below_known_answers():
    # constant W: length over W
    assert fit.dose_below([2.0, 1.0], [1e-6, 1e-6], 1.0) == pytest.approx(1e6)
    # W falling linearly from 2 to 1 us over 1 V: ln 2 / 1 us
    assert fit.dose_below([2.0, 1.0], [2e-6, 1e-6], 1.0) == pytest.approx(math.log(2) / 1e-6)
    # half the span
    assert fit.dose_below([2.0, 1.0], [1e-6, 1e-6], 1.5) == pytest.approx(0.5e6)
    with pytest.raises(fit.FitError):
        fit.dose_below([1.0, 2.0], [1e-6, 1e-6], 1.0)


def test_check_levels_and_dips():
    sets = fit.read_params(KNOWN)
    measured = {t: {"depth0": 0.9 + 0.001 * t, "depth1": 0.4} for t in sets}
    levels = bench.check_levels(sets, measured, 2, 27.0)
    # V_AST 2.0 - 2 x 0.04 = 1.92 V, less 0.3 V; the measured depths at 27 C
    assert levels == [("shallow", pytest.approx(1.62)), ("upper", 1.4),
                      ("mid", pytest.approx(0.927)), ("low", pytest.approx(0.4)), ("zero", 0.0)]
    boundaries = {"shallow": 1e-6, "upper": 0.8e-6, "mid": 20e-9, "low": 2e-9, "zero": 0.0}
    checks = bench.check_dips(boundaries, levels)
    assert [c[2] for c in checks] == pytest.approx(
        [0.5e-6, 2e-6, 0.4e-6, 1.6e-6, 10e-9, 40e-9, 1e-9, 4e-9, 0.0, bench.CHECK_ZERO])
    assert [c[3] for c in checks] == [False, True] * 5
    with pytest.raises(bench.BenchError, match="negative"):
        bench.check_dips(dict(boundaries, low=-1e-9), levels)


def test_check_and_reference_profiles():
    points, windows = bench.check_profile(3.3, 1.0, [10e-9, 60e-9])
    assert points[:2] == [(0.0, 0.0), (bench.CHECK_RISE, 3.3)]
    assert windows[0] == pytest.approx((40e-6, 40e-6 + 20e-9 + 8e-6, 2.0))
    assert windows[1][0] == pytest.approx(40e-6 + 20e-9 + 10e-6)
    assert points[-1] == (windows[-1][1], 3.3)
    points, windows = bench.reference_profile(3.6)
    assert [x for point in points[2:6] for x in point] == pytest.approx(
        [40e-6, 3.6, 40.01e-6, 1.8, 45.01e-6, 1.8, 45.02e-6, 3.6])
    assert len(windows) == 1 and windows[0] == pytest.approx((40e-6, 140e-6, -1.0))


def test_chain_profile_known_times():
    # P = 35 us: dips at 40, 73, 97.5 and 122 us
    points, windows = bench.chain_profile(3.3, 35e-6)
    starts = [time for (time, volts), (_, after) in zip(points, points[1:])
              if volts == 3.3 and after < volts]
    assert starts == pytest.approx([40e-6, 73e-6, 97.5e-6, 122e-6])
    feet = [volts for (time, volts) in points if volts < 3.3 and time > 20e-6]
    assert feet == pytest.approx([1.8, 1.8, 1.8, 1.8, 0.0, 0.0, 1.0, 1.0])
    assert points[-1][0] == pytest.approx(122e-6 + 10e-9 + 1e-6 + 100e-6)
    assert windows == [(40e-6, pytest.approx(122e-6), 2.0),
                       (pytest.approx(122e-6), pytest.approx(points[-1][0]), -1.0)]
    # the collapse held 30 ns, the last dip 1 us, with 5 ns edges
    collapse = [time for time, volts in points if volts == 0.0 and time > 1e-6]
    assert collapse[1] - collapse[0] == pytest.approx(30e-9)
    with pytest.raises(bench.BenchError):
        bench.chain_profile(3.3, 1e-6)


def test_released_profile_and_transistor_deck():
    points, windows = bench.reference_profile(3.3)
    moved, shifted = bench.released_profile(points, windows)
    assert moved[0] == (0.0, 3.3) and shifted[0] == pytest.approx((2e-6, 102e-6, -1.0))
    assert moved[1] == (pytest.approx(2e-6), 3.3) and moved[2] == (pytest.approx(2.01e-6), 1.8)
    with pytest.raises(bench.BenchError, match="steady"):
        bench.released_profile([(0.0, 0.0), (45e-6, 3.3)], windows)
    deck = bench.transistor_deck("h", "n", -1, moved, shifted, "ref")
    assert ".tran 1n 0.000102 0 50n\n" in deck and "uic" not in deck
    assert "meas tran released_v find released at=2e-06" in deck
    assert "let low0 = (v(por_n) lt v(half)) * (v(vddp) gt -1)" in deck
    assert "meas tran low0 integ low0 from=2e-06 to=0.000102" in deck
    assert "let up0 = ((high0[1,n-1] - high0[0,n-2]) gt 0.5) * (later ge 2e-06)" in deck
    assert ".param code = -1" in deck


def test_read_profile_figures_and_refusals():
    text = "low0 = 1.5e-05\nrises0 = 1\nlow1 = 0\nrises1 = 0\nwindows = 2\n"
    assert bench.read_profile(text, 2) == [(1.5e-05, 1.0), (0.0, 0.0)]
    with pytest.raises(bench.BenchError, match="windows"):
        bench.read_profile(text, 3)
    with pytest.raises(bench.BenchError, match="no rises1"):
        bench.read_profile(text.replace("rises1 = 0\n", ""), 2)
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_profile(text.replace("1.5e-05", "1.5e-0.5"), 2)
    with pytest.raises(bench.BenchError, match="failed"):
        bench.read_profile("FATAL: tb_profile: cannot open profile p\n", 1, 1)


def test_search_results_at_an_end_are_refused():
    found = {"w_shallow": 600e-9, "knee": 1.2, "w_collapse0": 12e-9, "w_collapse1": 1.5e-9}
    bench.inside(found, 27.0)
    low, high = blocks.DOSE_WIDTHS
    end = low * (high / low) ** (0.5 ** (blocks.DOSE_STEPS + 1))
    with pytest.raises(bench.BenchError, match="w_shallow"):
        bench.inside(dict(found, w_shallow=end), 27.0)
    low, high = blocks.KNEE_DEPTHS
    with pytest.raises(bench.BenchError, match="knee"):
        bench.inside(dict(found, knee=high - (high - low) * 0.5 ** (blocks.KNEE_STEPS + 1)),
                     27.0)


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
                                   "model_shifter_unknown.patch", "model_no_restart.patch",
                                   "model_no_collapse.patch"])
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


def profile_lows(binary, tmp_path, points, windows):
    profile = tmp_path / "p.txt"
    profile.write_text(bench.profile_text(points, windows))
    return bench.model_profile(binary, KNOWN, profile, 0, 27, len(windows))


def test_model_reference_dip_known_pulse(profile_binary, tmp_path):
    # trip 0.667 us below V_AST (W at 1.8 V between 1 ps at 2.0 V and 1 us at
    # 1.7 V), at 40.675 us; the count restarts at V_RST, 2.31 V, once the
    # sentinel has recovered, 0.5 us after vdd passes V_REL on its return at
    # 45.015 us; 18.1 us of run-down and 1 us of charge: released at 64.615 us
    (low, rises), = profile_lows(profile_binary, tmp_path, *bench.reference_profile(3.3))
    assert low == pytest.approx(23.94e-6, rel=2e-3) and rises == 1


def test_model_restarts_on_a_second_dip(profile_binary, tmp_path):
    # the reference dip again 10 us after the first: released 19.6 us after
    # the second one's return at 55.015 us, 33.94 us after the first trip
    points, windows = bench.reference_profile(3.3)
    again = blocks.dip_points(50e-6, 3.3, 1.8, 5e-6, 10e-9)
    points = points[:6] + again + points[6:]
    (low, rises), = profile_lows(profile_binary, tmp_path, points, windows)
    assert low == pytest.approx(33.94e-6, rel=2e-3) and rises == 1


def test_model_collapse_trips_a_released_macro(profile_binary, tmp_path):
    # 30 ns at 0 V empties filt below the falling level that the return's kick
    # sets (1.0 V): a whole pulse from the return, 0.5 + 18.1 + 1 us; 1 ns at
    # 0 V leaves filt above it
    points, windows = bench.check_profile(3.3, 0.0, [1e-9])
    assert profile_lows(profile_binary, tmp_path, points, windows) == [(0.0, 0.0)]
    points, windows = bench.check_profile(3.3, 0.0, [30e-9])
    windows = [(start, start + 30e-6, floor) for start, _, floor in windows]
    points[-1] = (windows[0][1], 3.3)
    (low, rises), = profile_lows(profile_binary, tmp_path, points, windows)
    assert low == pytest.approx(19.6e-6, rel=2e-3) and rises == 1


def test_model_power_up_releases_once(profile_binary, tmp_path):
    # from 0 V the flag is clear: the front end's reset on the way up starts
    # no count
    points = [(0.0, 0.0), (1e-9, 3.3), (100e-6, 3.3)]
    (low, rises), = profile_lows(profile_binary, tmp_path, points, [(0.0, 100e-6, -1.0)])
    assert rises == 1 and low == pytest.approx(1e-6, rel=2e-3)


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


#------------------------------------------------------------------------------
# runs shared by a corner's supplies
#------------------------------------------------------------------------------
HEADER = ("* tt vdd=3.3\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
          ".param trimset=0\n")


def test_shared_key_follows_netlist_and_corner_not_supply(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt regard a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    key = bench.shared_key(header, netlist)
    header.write_text(HEADER.replace("* tt vdd=3.3", "* tt").replace("vdd=3.3", "vdd=3.6"))
    assert bench.shared_key(header, netlist) == key
    header.write_text(HEADER.replace("mos_tt", "mos_ff"))
    assert bench.shared_key(header, netlist) != key
    header.write_text(HEADER.replace("trimset=0", "trimset=1"))
    assert bench.shared_key(header, netlist) != key
    header.write_text(HEADER)
    netlist.write_text(".subckt regard a b\nR1 a b 1k\n.ends\n")
    assert bench.shared_key(header, netlist) != key


def test_dip_runs_read_a_kept_store(tmp_path):
    store = tmp_path / "store"
    store.mkdir()
    kept = {-40.0: {"w_shallow": 1e-6}, 27.0: {"w_shallow": 2e-6}}
    bench.written(store / "dips.json",
                  '{"-40.0": {"w_shallow": 1e-6}, "27.0": {"w_shallow": 2e-6}}')
    assert not (store / "dips.partial").exists()
    assert bench.dip_runs(tmp_path, "none", "none", {}, store=store) == kept


def test_garbled_store_fails(tmp_path):
    store = tmp_path / "store"
    store.mkdir()
    (store / "dips.json").write_text('{"-40.0": {"w_shallow": ')
    with pytest.raises(ValueError):
        bench.dip_runs(tmp_path, "none", "none", {}, store=store)
