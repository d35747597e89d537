"""Tests of the model's block-run decks, its fits, the bench's readers, and
the model itself in Icarus (known answers and planted bugs)."""
import shutil
import subprocess
import sys
from pathlib import Path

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
C0 filt vss 1p
.ends
"""


def test_open_netlist_adds_ports():
    text = blocks.open_netlist(NETLIST)
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "regard_open"]
    assert head[2:] == ["vdd", "vss", "trim0", "trim1", "trim2", "trim3",
                        "por_n", "detb", "filt"]
    assert "X1 filt detb vss vss" in text and text.rstrip().endswith(".ends")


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
        assert f"schmitt3_{tag}" in stems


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


@pytest.mark.parametrize("patch", ["model_filter_skipped.patch", "model_unknown_low.patch"])
def test_testbench_fails_a_planted_model_bug(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(ROOT / "model" / "regard_model.sv", copy / "model")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    binary = compile_model(tmp_path, "tb_regard.sv", copy / "model" / "regard_model.sv")
    done = run(binary, f"+regard_params={KNOWN}", "+code=0", "+temp=27")
    assert done.returncode != 0 and "tb_regard: PASS" not in done.stdout
