#------------------------------------------------------------------------------
# bench.py   Command bench model: block runs, the model, and the transistors
#------------------------------------------------------------------------------
"""The model bench of signoff, one corner and supply.

1. The block runs of model/blocks.py on $SIGNOFF_NETLIST, at -40, 27 and
   125 C, and the parameter file regard_params.txt that model/fit.py makes
   of them, in $SIGNOFF_DIR.
2. The model and the transistors on the same 100 us rise to {vdd}, at the
   code that the trim record holds for the corner's trimset and the corner's
   temperature.
3. The model's untrimmed V_TH,HIGH (code 0) on that rise, every 5 C from -40
   to 125 C.
4. The model and the transistors on the reference dip (a 20 us rise to {vdd},
   at 40 us a dip to 1.8 V in 10 ns, 5 us held, back in 10 ns): the time that
   por_n spends below VDD/2 from the dip's start to 100 us after it, taken in
   ngspice as the integral of a 0/1 vector.
5. Both on two dips at each depth of the block runs (5 ns edges), one three
   times as wide as the shortest tripping width there (10 ns where that is
   0) and one a third as wide; a dip trips when por_n is below VDD/2 while
   VDD is above 2.0 V within 8 us of its end.

Prints vth_high_model, vth_high_transistors, vth_high_error_mv,
vth_high_untrimmed_max, vth_high_untrimmed_min, filter_delay_model_us (the
model's time from the front end's release to por_n's on the shared rise),
bo_pulse_model_us, bo_pulse_transistors_us, bo_pulse_error_pct
(|model - transistors| / transistors x 100), trip_dips and
trip_disagreements (dips where one trips and the other does not),
ls_release_block_ns and ls_assertion_block_ns (the shifter's block run at the
corner's temperature: por_n at VDD/2 to the later output at vdd_lv/2, each
way), and exits non-zero when any run fails.
"""
import concurrent.futures
import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import blocks                                   # noqa: E402
import fit                                      # noqa: E402
from trim import search                         # noqa: E402

PARAMS      = "regard_params.txt"
OPEN        = "regard_open.spice"
RAMP        = 100e-6        # s, the rise that the model and transistors share
UNTRIMMED_T = [float(t) for t in range(-40, 126, 5)]
JOBS        = int(os.environ.get("REGARD_MODEL_JOBS", "2"))
SOURCES     = [HERE / "regard_model.sv", HERE / "tb_ramp.sv"]
PROFILE_SOURCES = [HERE / "regard_model.sv", HERE / "tb_profile.sv"]
DIP_SHORTEST = 1e-9         # s, the search's shortest width other than 0
DIP_LONGEST  = 5e-6         # s, a width that must trip at every depth
DIP_STEPS    = 5            # halvings of the ratio between them, to 1.31
REFERENCE    = dict(rise=20e-6, start=40e-6, depth=1.8, edge=10e-9, held=5e-6,
                    judged=100e-6)
CHECK_RISE   = 20e-6        # s, the power-up before the check dips
CHECK_START  = 40e-6        # s, the first check dip
CHECK_JUDGE  = 8e-6         # s after a check dip's end
CHECK_GAP    = 10e-6        # s from a check dip's end to the next
CHECK_ZERO   = 10e-9        # s, the tripping dip where the shortest is 0
CHECK_RATIO  = 3.0


class BenchError(Exception):
    """A run that failed or left figures that cannot be read."""


#------------------------------------------------------------------------------
# ngspice
#------------------------------------------------------------------------------
def spice(folder, stem, text, names):
    """One deck in folder; its named measures (none for a data-only deck)."""
    deck, log = Path(folder, f"{stem}.sp"), Path(folder, f"{stem}.log")
    deck.write_text(text)
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    try:
        measures = search.read_log(log, names)
    except search.SimulationError as error:
        raise BenchError(str(error)) from None
    if status != 0:
        raise BenchError(f"{log.name}: ngspice exited with {status}")
    return measures


def block_runs(folder, header, netlist, jobs=JOBS):
    """Every block run at every temperature: {temperature: parameters}."""
    folder = Path(folder)
    open_path = folder / OPEN
    open_path.write_text(blocks.open_netlist(Path(netlist).read_text()))
    runs = blocks.decks(Path(header).resolve(), open_path, folder)
    wanted = {"trip": ("v_release", "v_assert"), "lag": ("v_release", "v_assert"),
              "filter": (), "cap": ("c_filt",), "schmitt": ("v_up", "v_down"),
              "clamp": (), "arm": (), "rundown": (), "letgo": (),
              "timercap": ("c_bo",), "shifter": fit.SHIFTER}

    def one(run):
        stem, text = run
        kind = stem.split("_")[0].rstrip("0123456789")
        return stem, spice(folder, stem, text, wanted[kind])

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, runs))

    sets = {}
    for temperature in blocks.TEMPERATURES:
        tag = f"{temperature:+.0f}C"
        pair = lambda stem: (results[stem]["v_release"], results[stem]["v_assert"])
        slow = {code: pair(f"trip_code{code:+d}_{tag}") for code in blocks.TRIP_CODES}
        lag = pair(f"lag_code{blocks.LAG_CODE:+d}_{tag}")
        levels = {vdd: (results[f"schmitt{index}_{tag}"]["v_up"],
                        results[f"schmitt{index}_{tag}"]["v_down"])
                  for index, vdd in enumerate(blocks.SCHMITT_VDD)}
        table = fit.read_filter(folder / f"filter_{tag}.txt")
        c_filt = results[f"cap_{tag}"]["c_filt"]
        clamp = [(filt - blocks.CLAMP_VDD, -current) for filt, current in
                 fit.read_wrdata(folder / f"clamp_{tag}.txt", 2)]
        extra = fit.junction(clamp, c_filt) | fit.timer(
            fit.read_wrdata(folder / f"arm_{tag}.txt", 2),
            fit.read_wrdata(folder / f"letgo_{tag}.txt", 3),
            [(vdd, tmr, -current) for vdd, tmr, current in
             fit.read_wrdata(folder / f"rundown_{tag}.txt", 3)],
            results[f"timercap_{tag}"]["c_bo"]) | fit.shifter(results[f"shifter_{tag}"])
        sets[temperature] = fit.parameter_set(slow, lag, levels, table, c_filt,
                                              extra)
    return sets


#------------------------------------------------------------------------------
# the dip runs: the shortest tripping width at each depth
#------------------------------------------------------------------------------
def shortest_trip(trips, shortest=DIP_SHORTEST, longest=DIP_LONGEST,
                  steps=DIP_STEPS):
    """The shortest width that trips, by halving the ratio between a width
    that does not trip and one that does: 0 when the bare edges trip,
    `shortest` when that trips; refuses a depth where `longest` does not."""
    if not 0 < shortest < longest:
        raise BenchError("the search needs 0 < shortest < longest")
    if not trips(longest):
        raise BenchError(f"no trip at {longest * 1e6:g} us")
    if trips(0.0):
        return 0.0
    if trips(shortest):
        return shortest
    low, high = shortest, longest
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trips(middle):
            high = middle
        else:
            low = middle
    return high


def depths(parameters):
    """The depths of the dip runs at one temperature, code 0."""
    return [parameters["v_ast0"] - blocks.DIP_SHALLOW if depth == "shallow"
            else depth for depth in blocks.DIP_DEPTHS]


def dip_runs(folder, header, open_path, sets, jobs=JOBS):
    """The shortest tripping width at each depth and temperature, into sets."""
    folder = Path(folder)
    tracks = [(temperature, name, depth) for temperature in blocks.TEMPERATURES
              for name, depth in zip(fit.DIPS, depths(sets[temperature]))]

    def one(track):
        temperature, name, depth = track
        count = iter(range(100))

        def trips(width):
            stem = f"dip_{name}_{temperature:+.0f}C_{next(count)}"
            deck = blocks.dip_deck(Path(header).resolve(), open_path,
                                   temperature, depth, width)
            return spice(folder, stem, deck, ("low_s",))["low_s"] > 0.0
        return track, shortest_trip(trips)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for (temperature, name, _), width in pool.map(one, tracks):
            sets[temperature][name] = width
    return sets


#------------------------------------------------------------------------------
# the model
#------------------------------------------------------------------------------
def compile_model(folder, sources=SOURCES, name="tb_ramp.vvp"):
    binary = Path(folder, name)
    status = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                            + [str(source) for source in sources],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise BenchError(f"iverilog: {status.stderr.strip()}")
    return binary


def model_ramp(binary, params, vdd, code, temperature, trise=RAMP,
               tfall=RAMP, extra=()):
    """One rise and fall of the model: its printed figures."""
    command = ["vvp", "-n", str(binary), f"+regard_params={params}",
               f"+vdd={vdd:g}", f"+trise={trise:g}", f"+tfall={tfall:g}",
               f"+code={code}", f"+temp={temperature:g}", *extra]
    status = subprocess.run(command, capture_output=True, text=True)
    return read_model(status.stdout, status.returncode, status.stderr)


def read_model(text, returncode=0, errors=""):
    """Figures of a tb_ramp run; refuses a failed run or a garbled line."""
    if returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError("model run failed: "
                         + (errors.strip() or text.strip())[-300:])
    figures = {}
    for line in text.splitlines():
        if "$finish" in line or not line.strip():
            continue
        match = search.MEASURE_LINE.match(line)
        if not match or not search.NUMBER.fullmatch(match.group(2)):
            raise BenchError(f"model run: garbled line: {line.strip()}")
        figures[match.group(1)] = float(match.group(2))
    if figures.get("released") not in (0.0, 1.0):
        raise BenchError("model run printed no released line")
    return figures


def release(figures, where):
    if figures["released"] != 1.0 or "vth_high" not in figures:
        raise BenchError(f"the model did not release {where}")
    return figures["vth_high"]


def worst(values):
    """(highest, lowest) of a list of figures."""
    if not values:
        raise BenchError("no figures to judge")
    return max(values), min(values)


#------------------------------------------------------------------------------
# dips on the model and the transistors
#------------------------------------------------------------------------------
def reference_profile(vdd, shape=REFERENCE):
    """The reference dip: (points, windows), windows as (start, stop, floor)."""
    start, edge, held = shape["start"], shape["edge"], shape["held"]
    end = start + 2 * edge + held
    stop = start + shape["judged"]
    points = [(0.0, 0.0), (shape["rise"], vdd)] + \
        blocks.dip_points(start, vdd, shape["depth"], held, edge) + [(stop, vdd)]
    if end >= stop:
        raise BenchError("the reference dip outlasts its window")
    return points, [(start, stop, -1.0)]


def check_dips(measured, sets, code, temperature):
    """(name, depth, width, trips by the block runs) of the check dips: at
    each depth one CHECK_RATIO times the shortest tripping width measured,
    one that width over CHECK_RATIO."""
    found = []
    v_ast = fit.value_at(sets, "v_ast0", temperature) - \
        code * fit.value_at(sets, "v_ast_step", temperature)
    for name, depth in zip(fit.DIPS, blocks.DIP_DEPTHS):
        level = v_ast - blocks.DIP_SHALLOW if depth == "shallow" else depth
        width = fit.value_at(measured, name, temperature)
        if width < 0:
            raise BenchError(f"{name} is negative at {temperature:g} C")
        found.append((name, level, width / CHECK_RATIO, False))
        found.append((name, level, width * CHECK_RATIO if width > 0 else CHECK_ZERO,
                      True))
    return found


def check_profile(vdd, depth, widths):
    """Dips of the given widths in turn at one depth after a power-up:
    (points, windows), each window from a dip's start to CHECK_JUDGE after
    its end, judged above DIP_FLOOR."""
    points, windows, start = [(0.0, 0.0), (CHECK_RISE, vdd)], [], CHECK_START
    for width in widths:
        corners = blocks.dip_points(start, vdd, depth, width)
        points += corners
        windows.append((start, corners[-1][0] + CHECK_JUDGE, blocks.DIP_FLOOR))
        start = corners[-1][0] + CHECK_GAP
    points.append((windows[-1][1], vdd))
    return points, windows


def transistor_deck(header, netlist, code, points, windows, title):
    """The macro in the benches' harness on a supply profile: low<k>, the
    time that por_n spends below VDD/2 in window k with VDD above its floor,
    as the integral of a 0/1 vector."""
    stop = points[-1][0]
    lines = [search.deck_head(title, header, netlist, code),
             ".option rshunt=1e12\n",
             search.deck_circuit(blocks.pwl(points)),
             f".tran 1n {stop:.12g} 0 50n uic\n",
             ".control\n", "run\n"]
    for index, (start, end, floor) in enumerate(windows):
        lines.append(f"let low{index} = (v(por_n) lt v(half)) * (v(vddp) gt {floor:g})\n")
        lines.append(f"meas tran low{index} integ low{index} from={start:.12g} to={end:.12g}\n")
    lines += ["quit\n", ".endc\n", ".end\n"]
    return "".join(lines)


def profile_text(points, windows):
    """The profile file of tb_profile.sv."""
    return "".join([f"point {time:.12g} {volts:.6g}\n" for time, volts in points]
                   + [f"window {start:.12g} {stop:.12g} {floor:g}\n"
                      for start, stop, floor in windows])


def model_profile(binary, params, profile, code, temperature, count):
    """The model's low<k> on a profile file, one for each of count windows."""
    status = subprocess.run(["vvp", "-n", str(binary), f"+regard_params={params}",
                             f"+profile={profile}", f"+code={code}",
                             f"+temp={temperature:g}"],
                            capture_output=True, text=True)
    if status.returncode != 0 or "FATAL" in status.stdout or "ERROR" in status.stdout:
        raise BenchError("model profile run failed: "
                         + (status.stderr.strip() or status.stdout.strip())[-300:])
    figures = {}
    for line in status.stdout.splitlines():
        if "$finish" in line or not line.strip():
            continue
        match = search.MEASURE_LINE.match(line)
        if not match or not search.NUMBER.fullmatch(match.group(2)):
            raise BenchError(f"model profile run: garbled line: {line.strip()}")
        figures[match.group(1)] = float(match.group(2))
    if figures.get("windows") != count:
        raise BenchError(f"model profile run: {count} windows asked, "
                         f"{figures.get('windows')} printed")
    return [figures[f"low{index}"] for index in range(count)]


def error_pct(model, transistors):
    """|model - transistors| / transistors x 100."""
    if not transistors > 0:
        raise BenchError(f"the transistors' pulse is {transistors:g}: nothing to compare")
    return abs(model - transistors) / transistors * 100


def disagreements(model, transistors):
    """Dips where one side trips (time in reset above 0) and the other not."""
    if len(model) != len(transistors) or not model:
        raise BenchError("the model and the transistors took different dips")
    return sum((a > 0) != (b > 0) for a, b in zip(model, transistors))


def dips(folder, header, netlist, binary, params, measured, sets, vdd, code,
         temperature):
    """The reference dip and the check dips on both: (pulse model, pulse
    transistors, trips model, trips transistors)."""
    cases = [("reference", *reference_profile(vdd))]
    checks = check_dips(measured, sets, code, temperature)
    for name in fit.DIPS:
        mine = [check for check in checks if check[0] == name]
        cases.append((f"check_{name}", *check_profile(vdd, mine[0][1],
                                                       [w for _, _, w, _ in mine])))

    def transistors(case):
        stem, points, windows = case
        deck = transistor_deck(Path(header).resolve(), Path(netlist).resolve(),
                               code, points, windows, stem)
        names = tuple(f"low{index}" for index in range(len(windows)))
        found = spice(folder, stem, deck, names)
        return [found[name] for name in names]

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        measured = list(pool.map(transistors, cases))
    modelled = []
    for stem, points, windows in cases:
        profile = Path(folder, f"{stem}_profile.txt")
        profile.write_text(profile_text(points, windows))
        modelled.append(model_profile(binary, params, profile, code, temperature,
                                      len(windows)))
    trips_model = [low for lows in modelled[1:] for low in lows]
    trips_transistors = [low for lows in measured[1:] for low in lows]
    return modelled[0][0], measured[0][0], trips_model, trips_transistors


#------------------------------------------------------------------------------
# the bench
#------------------------------------------------------------------------------
def corner_settings():
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER",
                                    "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        trimset = int(os.environ["SIGNOFF_TRIMSET"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} unset; run it through "
                         "signoff sim CONFIG model") from None
    except ValueError as error:
        raise BenchError(f"a corner setting is not a number: {error}") from None
    codes = search.read_record()
    if trimset not in codes:
        raise BenchError(f"trim/codes.spice holds no code for trimset {trimset}")
    return folder, header, netlist, vdd, temperature, codes[trimset]


def title(header, netlist):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    pairing = ", ".join(os.environ.get(f"SIGNOFF_{name}", "?")
                        for name in ("PROCESS", "RES", "CAP"))
    return (f"regard_params.txt   REGARD model parameters\n"
            f"Generated by model/bench.py from block runs (model/blocks.py) "
            f"at -40, 27 and 125 C; do not edit.\n"
            f"corner {corner} ({pairing}), {when}\n"
            f"netlist {shown(netlist)}, the one signoff gives the bench, "
            f"{netlist_kind(netlist)}\n"
            f"header {shown(header)}")


def netlist_kind(path):
    """'schematic' for a netlist of blocks, 'extraction' for a flat one."""
    count = sum(1 for line in Path(path).read_text().splitlines()
                if line.lstrip().lower().startswith(".subckt"))
    return "schematic (regard and its blocks)" if count > 1 else "extraction (flat)"


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main():
    try:
        folder, header, netlist, vdd, temperature, code = corner_settings()
        sets = block_runs(folder, header, netlist)
        sets = dip_runs(folder, header, Path(folder, OPEN), sets)
        measured = {t: {name: sets[t][name] for name in fit.DIPS} for t in sets}
        for t in sets:
            sets[t].update(fit.dose_widths(measured[t], sets[t]["tau_ast"],
                                           sets[t]["v_ast0"]))
        params = Path(folder, PARAMS)
        params.write_text(fit.params_text(sets, title(header, netlist)))
        binary = compile_model(folder)

        # model and transistors on the same rise
        figures = model_ramp(binary, params, vdd, code, temperature)
        model = release(figures, f"at code {code}")
        filter_delay = figures["t_filter"]
        deck = search.threshold_deck(Path(header).resolve(),
                                     Path(netlist).resolve(), code)
        transistors = spice(folder, "transistors", deck, ("vth_high",))["vth_high"]

        # untrimmed over temperature
        untrimmed = [release(model_ramp(binary, params, vdd, 0, t, extra=["+rise_only"]),
                             f"untrimmed at {t:g} C")
                     for t in UNTRIMMED_T]
        highest, lowest = worst(untrimmed)

        # the reference dip and the check dips
        profile_binary = compile_model(folder, PROFILE_SOURCES, "tb_profile.vvp")
        pulse_model, pulse_transistors, trips_model, trips_transistors = dips(
            folder, header, netlist, profile_binary, params, measured, sets, vdd,
            code, temperature)
        pulse_error = error_pct(pulse_model, pulse_transistors)
        disagreeing = disagreements(trips_model, trips_transistors)
        ls_release, _ = worst([fit.value_at(sets, name, temperature)
                               for name in ("ls_rel_n", "ls_rel_p")])
        ls_assertion, _ = worst([fit.value_at(sets, name, temperature)
                                 for name in ("ls_ast_n", "ls_ast_p")])
    except (BenchError, blocks.BlockError, fit.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"vth_high_model = {model:.6f}")
    print(f"vth_high_transistors = {transistors:.6f}")
    print(f"vth_high_error_mv = {abs(model - transistors) * 1e3:.3f}")
    print(f"vth_high_untrimmed_max = {highest:.6f}")
    print(f"vth_high_untrimmed_min = {lowest:.6f}")
    print(f"filter_delay_model_us = {filter_delay * 1e6:.4f}")
    print(f"bo_pulse_model_us = {pulse_model * 1e6:.4f}")
    print(f"bo_pulse_transistors_us = {pulse_transistors * 1e6:.4f}")
    print(f"bo_pulse_error_pct = {pulse_error:.3f}")
    print(f"trip_dips = {len(trips_model)}")
    print(f"trip_disagreements = {disagreeing}")
    print(f"ls_release_block_ns = {ls_release * 1e9:.3f}")
    print(f"ls_assertion_block_ns = {ls_assertion * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
