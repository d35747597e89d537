#------------------------------------------------------------------------------
# bench.py   Command bench model: block runs, the model, and the transistors
#------------------------------------------------------------------------------
"""The model bench of signoff, one corner and supply.

1. The block runs of model/blocks.py on $SIGNOFF_NETLIST, at -40, 27 and
   125 C, then its search decks (the detector's dose, the collapse and the
   Schmitt trigger's kick), and the parameter file regard_params.txt that
   model/fit.py makes of them, in $SIGNOFF_DIR. Only the shifter's block run
   follows the supply, so the others are made once for a netlist and corner
   and kept in build/model/shared for the corner's runs at other supplies.
2. The model and the transistors on the same 100 us rise to {vdd}, at the
   code that the trim record holds for the corner's trimset and the corner's
   temperature.
3. The model's untrimmed V_TH,HIGH (code 0) on that rise, every 5 C from -40
   to 125 C.
4. The model and the transistors on the reference dip (to 1.8 V in 10 ns,
   5 us held, back in 10 ns): the time that por_n spends below VDD/2 from the
   dip's start to 100 us after it, taken in ngspice as the integral of a 0/1
   vector.
5. Both on the chain of the brown-out bench's third run, placed by the
   transistors' pulse P of step 4: the reference dip, again P - 2 us after
   it, 30 ns at 0 V and 1 us at 1.0 V each 0.7 P after the one before (5 ns
   edges): por_n's time below VDD/2 from the last dip's start to 100 us past
   it, and the releases (por_n rising through VDD/2 with VDD above 2.0 V)
   from the first dip's start to the last one's.
6. Both on two dips at each of five depths (5 ns edges), twice and half the
   transistors' shortest tripping width there: V_AST - 0.3 V and the
   collapse's two depths below its knee, from the search decks, and 1.4 V and
   0 V, searched on the transistors at the corner's temperature, supply and
   code by three halvings of 1.5 times either way of the model's own; a dip
   trips when por_n is below VDD/2 for 50 ns or more while VDD is above
   2.0 V within 8 us of its end.

The transistors' runs of steps 4-6 start from the operating point at {vdd},
released, 2 us before their first dip, and the model's from a 20 us power-up.
Prints vth_high_model, vth_high_transistors, vth_high_error_mv,
vth_high_untrimmed_max, vth_high_untrimmed_min, filter_delay_model_us (the
model's time from the front end's release to por_n's on the shared rise),
bo_pulse_model_us, bo_pulse_transistors_us, bo_pulse_error_pct
(|model - transistors| / transistors x 100), the chain's
retrip_pulse_model_us, retrip_pulse_transistors_us, retrip_pulse_error_pct,
retrip_releases_model, retrip_releases_transistors, retrip_release_mismatch
and retrip_agreement_pct (the pulse's error, or 100 % a release that one side
gives and the other not), trip_boundary_NAME_ns and trip_model_NAME_ns (the
boundaries, and the model's own where searched), trip_dips and
trip_disagreements (dips where one trips and the other does not),
ls_release_block_ns and ls_assertion_block_ns (the shifter's block run at the
corner's temperature: por_n at VDD/2 to the later output at vdd_lv/2, each
way), and exits non-zero when any run fails.
"""
import concurrent.futures
import contextlib
import datetime
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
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
DIP_LONGEST  = 5e-6         # s, a width that must trip at every depth
CHECK_SPAN   = 1.5          # the boundary searched within this factor of the model's
CHECK_HALVINGS = 3          # halvings of that bracket, to 1.11
DIP_FLOOR_WIDTH = 1e-9      # s, the least width a search starts from
REFERENCE    = dict(rise=20e-6, start=40e-6, depth=1.8, edge=10e-9, held=5e-6,
                    judged=100e-6)
CHAIN        = dict(early=2e-6, spacing=0.7, collapse_held=30e-9, last_depth=1.0,
                    last_held=1e-6, after=100e-6)
RELEASED_LEAD = 2e-6        # s, the transistors' runs start this long before the first dip
CHECK_RISE   = 20e-6        # s, the power-up before the check dips
CHECK_START  = 40e-6        # s, the first check dip
CHECK_JUDGE  = 8e-6         # s after a check dip's end
CHECK_GAP    = 10e-6        # s from a check dip's end to the next
CHECK_ZERO   = 10e-9        # s, the tripping dip where the shortest is 0
CHECK_RATIO  = 2.0
# name, depth (V, V_AST - 0.3 V for "shallow", or the dip run's depth of that
# name), and the dip run's width at the boundary (None: searched near the
# model's own at the corner's temperature)
CHECK_DEPTHS = (("shallow", "shallow", "w_shallow"), ("upper", 1.4, None),
                ("mid", "depth0", "w_collapse0"), ("low", "depth1", "w_collapse1"),
                ("zero", 0.0, None))
MODEL_STEPS  = 10           # halvings of the model's own search, to 1.008
# Block and search runs shared by the runs of one corner; the shifter's block
# run alone follows the supply
SHARED      = ROOT / "build" / "model" / "shared"
SHARED_DATA = ("filter", "clamp", "arm", "rundown", "letgo")
OWN_RUNS    = ("shifter",)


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


def shared_key(header, netlist):
    """The key of a corner's shared runs: the netlist, the header but for its
    title and supply, and the sources that write and read the runs."""
    digest = hashlib.sha256(Path(netlist).read_bytes())
    lines = Path(header).read_text().splitlines()[1:]
    digest.update("\n".join(line for line in lines
                            if not re.match(r"\s*\.param\s+vdd\s*=", line)).encode())
    for source in (HERE / "bench.py", HERE / "blocks.py", HERE / "fit.py"):
        digest.update(source.read_bytes())
    return digest.hexdigest()[:20]


@contextlib.contextmanager
def shared_runs(key):
    """The folder of a corner's shared runs, held against the corner's other
    runs until the caller has read or written it."""
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield SHARED / key


def written(path, text):
    """text into path whole or not at all."""
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    os.replace(partial, path)


def kind_of(stem):
    return stem.split("_")[0].rstrip("0123456789")


def block_runs(folder, header, netlist, jobs=JOBS, store=None):
    """Every block run at every temperature: {temperature: parameters}. The
    runs other than the shifter's are read from store when it holds them, and
    written there when it does not."""
    folder = Path(folder)
    open_path = folder / OPEN
    open_path.write_text(blocks.open_netlist(Path(netlist).read_text()))
    runs = blocks.decks(Path(header).resolve(), open_path, folder)
    wanted = {"trip": ("v_release", "v_assert"), "lag": ("v_release", "v_assert"),
              "filter": (), "cap": ("c_filt",), "schmitt": ("v_up", "v_down"),
              "clamp": (), "arm": (), "rundown": (), "letgo": (),
              "timercap": ("c_bo",), "shifter": fit.SHIFTER,
              "sentinel": tuple(f"t_sen{index}" for index in
                                range(len(blocks.SENTINEL_VDD)))}

    def one(run):
        stem, text = run
        return stem, spice(folder, stem, text, wanted[kind_of(stem)])

    kept = store is not None and (store / "blocks.json").is_file()
    if kept:
        results = json.loads((store / "blocks.json").read_text())
        for data in store.glob("*.txt"):
            shutil.copy(data, folder / data.name)
        runs = [run for run in runs if kind_of(run[0]) in OWN_RUNS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(pool.map(one, runs))
    if not kept:
        results = {}
    if store is not None and not kept:
        shared = {stem: value for stem, value in found.items()
                  if kind_of(stem) not in OWN_RUNS}
        store.mkdir(parents=True, exist_ok=True)
        for stem in shared:
            if kind_of(stem) in SHARED_DATA:
                shutil.copy(folder / f"{stem}.txt", store / f"{stem}.txt")
        written(store / "blocks.json", json.dumps(shared))
    results.update(found)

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
            fit.read_wrdata(folder / f"arm_{tag}.txt", 3),
            fit.read_wrdata(folder / f"letgo_{tag}.txt", 3),
            [(vdd, tmr, -current) for vdd, tmr, current in
             fit.read_wrdata(folder / f"rundown_{tag}.txt", 3)],
            results[f"timercap_{tag}"]["c_bo"]) | fit.shifter(results[f"shifter_{tag}"])
        sentinel = results[f"sentinel_{tag}"]
        sets[temperature] = fit.parameter_set(
            slow, lag, levels, table, c_filt, extra,
            [sentinel[f"t_sen{index}"] for index in range(len(blocks.SENTINEL_VDD))])
    return sets


#------------------------------------------------------------------------------
# the dip runs: the dose, the collapse and the kick
#------------------------------------------------------------------------------
def shortest_trip(trips, shortest=DIP_FLOOR_WIDTH, longest=DIP_LONGEST,
                  steps=MODEL_STEPS):
    """The shortest width that trips, by halving the ratio between a width
    that does not trip and one that does: `shortest` when that trips;
    refuses a depth where `longest` does not."""
    if not 0 < shortest < longest:
        raise BenchError("the search needs 0 < shortest < longest")
    if not trips(longest):
        raise BenchError(f"no trip at {longest * 1e6:g} us")
    if trips(shortest):
        return shortest
    return halved(trips, shortest, longest, steps)


def boundary_near(trips, guess, span=CHECK_SPAN, steps=CHECK_HALVINGS,
                  least=DIP_FLOOR_WIDTH):
    """The shortest width that trips near guess: the bracket guess / span
    to guess * span, halved steps times on a log scale starting at guess
    itself; the bracket's top where no width in it trips. A guess below
    `least` starts at `least`."""
    if not span > 1 or steps < 1:
        raise BenchError("the search needs a span above 1 and a step")
    guess = max(guess, least)
    return halved(trips, guess / span, guess * span, steps)


def halved(trips, low, high, steps):
    """The top of the bracket low to high after halving it steps times on
    a log scale, keeping a width that trips at the top."""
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


def dip_trips(folder, header, open_path, temperature, depth, stem, **options):
    """A function of width: whether the dip deck trips there, por_n low for
    at least DIP_LEAST, refusing a run that was not released at the dip's
    start; options go to blocks.dip_deck."""
    count = iter(range(100))

    def trips(width):
        deck = blocks.dip_deck(Path(header).resolve(), open_path, temperature,
                               depth, width, **options)
        found = spice(folder, f"{stem}_{next(count)}", deck, ("low_s", "released_v"))
        if not found["released_v"] > 0:
            raise BenchError(f"{stem}: por_n was not released at the dip's start")
        return found["low_s"] >= blocks.DIP_LEAST
    return trips


def dip_runs(folder, header, open_path, sets, jobs=JOBS, store=None):
    """The dose's, the collapse's and the kick's search decks at each
    temperature: {temperature: {name: value}} with w_shallow, knee, depth0,
    w_collapse0, depth1, w_collapse1, kick0 and kick1; read from store when it
    holds them, and written there when it does not."""
    if store is not None and (store / "dips.json").is_file():
        kept = json.loads((store / "dips.json").read_text())
        return {float(temperature): found for temperature, found in kept.items()}
    folder = Path(folder)
    header = Path(header).resolve()
    collapse_names = ("knee",) + tuple(f"{name}{index}" for index in
                                       range(len(blocks.COLLAPSE_BELOW))
                                       for name in ("depth", "w_collapse"))
    kick_names = tuple(f"depth{index}" for index in range(len(blocks.KICK_CASES)))
    tracks = [(kind, temperature) for temperature in blocks.TEMPERATURES
              for kind in ("collapse", "kick", "dose")]

    def one(track):
        kind, temperature = track
        stem = f"{kind}_{temperature:+.0f}C"
        if kind == "dose":
            (depth,) = depths(sets[temperature])
            found = spice(folder, stem, blocks.dose_deck(header, open_path, temperature,
                                                         depth), ("w_trip",))
            return temperature, {"w_shallow": found["w_trip"]}
        if kind == "collapse":
            return temperature, spice(folder, stem, blocks.collapse_deck(
                header, open_path, temperature), collapse_names)
        deck = blocks.kick_deck(header, open_path, temperature,
                                fit.kick_levels(sets[temperature]))
        found = spice(folder, stem, deck, kick_names)
        return temperature, {f"kick{index}": found[name] for index, name in
                             enumerate(kick_names)}

    measured = {temperature: {} for temperature in blocks.TEMPERATURES}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for temperature, found in pool.map(one, tracks):
            measured[temperature].update(found)
    for temperature, found in measured.items():
        inside(found, temperature)
    if store is not None:
        written(store / "dips.json", json.dumps(
            {str(temperature): found for temperature, found in measured.items()}))
    return measured


def inside(found, temperature):
    """Refuses a search deck's result next to an end of its bracket: there
    the whole bracket tripped, or none of it. A bisection's last bracket is
    a step of the bracket halved steps times; its result the middle."""
    brackets = [("w_shallow", blocks.DOSE_WIDTHS, blocks.DOSE_STEPS, True),
                ("knee", blocks.KNEE_DEPTHS, blocks.KNEE_STEPS, False)]
    brackets += [(f"w_collapse{index}", (blocks.COLLAPSE_SHORTEST[index],
                                         blocks.COLLAPSE_LONGEST[index]),
                  blocks.COLLAPSE_STEPS, True)
                 for index in range(len(blocks.COLLAPSE_BELOW))]
    for name, (low, high), steps, logarithmic in brackets:
        value = found[name]
        if logarithmic:
            step = (high / low) ** (0.5 ** steps)
            clear = low * step < value < high / step
        else:
            step = (high - low) * 0.5 ** steps
            clear = low + step < value < high - step
        if not clear:
            raise BenchError(f"{name} at {temperature:g} C: {value:.4g} lies at an end "
                             f"of its search, {low:g} to {high:g}")


def fit_dips(sets, measured):
    """The dose's and the collapse's parameters from the dip runs, into sets."""
    for temperature, parameters in sets.items():
        found = measured[temperature]
        parameters.update(fit.dose_widths({name: found[name] for name in fit.DIPS},
                                          parameters["tau_ast"], parameters["v_ast0"]))
        tau = fit.kick_time([found[f"kick{index}"]
                             for index in range(len(blocks.KICK_CASES))])["tau_kick"]
        points = [(found[f"depth{index}"], found[f"w_collapse{index}"])
                  for index in range(len(blocks.COLLAPSE_BELOW))]
        parameters.update(fit.collapse(found["knee"], points, parameters, tau))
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


def chain_profile(vdd, pulse, shape=REFERENCE, chain=CHAIN):
    """The chained dips of the brown-out bench's third run, pulse being the
    transistors' reset after the reference dip: the reference dip; again
    pulse - chain["early"] after the first; a dip to 0 V and then one to
    1.0 V, each chain["spacing"] pulses after the one before, with 5 ns
    edges. Windows: from the first dip's start to the last one's, judged
    above DIP_FLOOR (releases), and from the last one's start to the end
    (its pulse)."""
    if not pulse > chain["early"]:
        raise BenchError(f"a pulse of {pulse * 1e6:g} us leaves no room for the chain")
    edge, held = shape["edge"], shape["held"]
    first = shape["start"]
    second = first + pulse - chain["early"]
    third = second + chain["spacing"] * pulse
    last = third + chain["spacing"] * pulse
    stop = last + 2 * blocks.DIP_EDGE + chain["last_held"] + chain["after"]
    points = ([(0.0, 0.0), (shape["rise"], vdd)]
              + blocks.dip_points(first, vdd, shape["depth"], held, edge)
              + blocks.dip_points(second, vdd, shape["depth"], held, edge)
              + blocks.dip_points(third, vdd, 0.0, chain["collapse_held"])
              + blocks.dip_points(last, vdd, chain["last_depth"], chain["last_held"])
              + [(stop, vdd)])
    return points, [(first, last, blocks.DIP_FLOOR), (last, stop, -1.0)]


def check_levels(sets, measured, code, temperature):
    """(name, VDD at the foot) of the check depths at the corner's code."""
    v_ast = fit.value_at(sets, "v_ast0", temperature) - \
        code * fit.value_at(sets, "v_ast_step", temperature)
    found = []
    for name, depth, _ in CHECK_DEPTHS:
        if depth == "shallow":
            depth = v_ast - blocks.DIP_SHALLOW
        elif isinstance(depth, str):
            depth = fit.value_at(measured, depth, temperature)
        found.append((name, depth))
    return found


def check_dips(boundaries, levels):
    """(name, depth, width, trips by the boundary) of the check dips: at
    each depth one CHECK_RATIO times the transistors' shortest tripping
    width, one that width over CHECK_RATIO."""
    found = []
    for name, level in levels:
        width = boundaries[name]
        if width < 0:
            raise BenchError(f"the boundary at {name} is negative")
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


def released_profile(points, windows, lead=RELEASED_LEAD):
    """A profile that starts `lead` before its first window with VDD at its
    level, from a power-up profile: the same points and windows, earlier."""
    shift = windows[0][0] - lead
    level = [volts for time, volts in points if time <= shift][-1]
    if shift <= 0 or any(volts != level for time, volts in points if time >= shift
                         and time <= windows[0][0]) or level <= 0:
        raise BenchError("the profile has no steady supply before its first window")
    return ([(0.0, level)] + [(time - shift, volts) for time, volts in points if time > shift],
            [(start - shift, stop - shift, floor) for start, stop, floor in windows])


def transistor_deck(header, netlist, code, points, windows, title):
    """The macro in the benches' harness on a supply profile that starts at
    its level, from the operating point, where the macro can only be
    released (and armed): low<k>, the time that por_n spends below VDD/2 in
    window k with VDD above its floor, as the integral of a 0/1 vector;
    rises<k>, the times in window k that por_n rises through VDD/2 with VDD
    above the floor; released_v, por_n less VDD/2 at the first window's
    start."""
    stop = points[-1][0]
    lines = [search.deck_head(title, header, netlist, code),
             ".option rshunt=1e12\n",
             search.deck_circuit(blocks.pwl(points)),
             f".tran 1n {stop:.12g} 0 50n\n",
             ".control\n", "run\n",
             "let released = v(por_n) - v(half)\n",
             f"meas tran released_v find released at={windows[0][0]:.12g}\n",
             "let n = length(time)\n",
             "let later = time[1,n-1]\n"]
    for index, (start, end, floor) in enumerate(windows):
        lines += [f"let low{index} = (v(por_n) lt v(half)) * (v(vddp) gt {floor:g})\n",
                  f"meas tran low{index} integ low{index} from={start:.12g} to={end:.12g}\n",
                  f"let high{index} = (v(por_n) gt v(half)) * (v(vddp) gt {floor:g})\n",
                  f"let up{index} = ((high{index}[1,n-1] - high{index}[0,n-2]) gt 0.5)"
                  f" * (later ge {start:.12g}) * (later le {end:.12g})\n",
                  f"let rises{index} = mean(up{index}) * length(up{index})\n",
                  f"print rises{index}\n"]
    lines += ["quit\n", ".endc\n", ".end\n"]
    return "".join(lines)


def profile_text(points, windows):
    """The profile file of tb_profile.sv."""
    return "".join([f"point {time:.12g} {volts:.6g}\n" for time, volts in points]
                   + [f"window {start:.12g} {stop:.12g} {floor:g}\n"
                      for start, stop, floor in windows])


def read_profile(text, count, returncode=0, errors=""):
    """(low<k>, rises<k>) of a tb_profile run for each of count windows;
    refuses a failed run, a garbled line or a missing window."""
    if returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError("model profile run failed: "
                         + (errors.strip() or text.strip())[-300:])
    figures = {}
    for line in text.splitlines():
        if "$finish" in line or not line.strip():
            continue
        match = search.MEASURE_LINE.match(line)
        if not match or not search.NUMBER.fullmatch(match.group(2)):
            raise BenchError(f"model profile run: garbled line: {line.strip()}")
        figures[match.group(1)] = float(match.group(2))
    if figures.get("windows") != count:
        raise BenchError(f"model profile run: {count} windows asked, "
                         f"{figures.get('windows')} printed")
    try:
        return [(figures[f"low{index}"], figures[f"rises{index}"]) for index in range(count)]
    except KeyError as missing:
        raise BenchError(f"model profile run: no {missing.args[0]}") from None


def model_profile(binary, params, profile, code, temperature, count):
    """The model's (low<k>, rises<k>) on a profile file, count windows."""
    status = subprocess.run(["vvp", "-n", str(binary), f"+regard_params={params}",
                             f"+profile={profile}", f"+code={code}",
                             f"+temp={temperature:g}"],
                            capture_output=True, text=True)
    return read_profile(status.stdout, count, status.returncode, status.stderr)


def model_case(binary, params, folder, stem, points, windows, code, temperature):
    profile = Path(folder, f"{stem}_profile.txt")
    profile.write_text(profile_text(points, windows))
    return model_profile(binary, params, profile, code, temperature, len(windows))


def model_shortest(binary, params, folder, depth, vdd, code, temperature):
    """The model's shortest tripping width at a depth, on the dip runs'
    terms: from vdd, 5 ns edges, por_n judged above DIP_FLOOR to DIP_JUDGE
    after the dip."""
    count = iter(range(100))

    def trips(width):
        points, windows = check_profile(vdd, depth, [width])
        windows = [(start, stop - CHECK_JUDGE + blocks.DIP_JUDGE, floor)
                   for start, stop, floor in windows]
        points[-1] = (windows[-1][1], vdd)
        (low, _), = model_case(binary, params, folder,
                               f"predict_{depth:g}_{next(count)}", points, windows,
                               code, temperature)
        return low >= blocks.DIP_LEAST
    return shortest_trip(trips)


def error_pct(model, transistors):
    """|model - transistors| / transistors x 100."""
    if not transistors > 0:
        raise BenchError(f"the transistors' pulse is {transistors:g}: nothing to compare")
    return abs(model - transistors) / transistors * 100


def disagreements(model, transistors, least=blocks.DIP_LEAST):
    """Dips where one side trips (time in reset of `least` or more) and the
    other not."""
    if len(model) != len(transistors) or not model:
        raise BenchError("the model and the transistors took different dips")
    return sum((a >= least) != (b >= least) for a, b in zip(model, transistors))


def retrip_error(pulse_pct, mismatch):
    """The row's figure: the last pulse's error, or 100 % for each release
    that one side gives and the other does not, whichever is larger."""
    if pulse_pct < 0 or mismatch < 0 or mismatch != int(mismatch):
        raise BenchError("a pulse error and a count of releases must not be negative")
    return max(pulse_pct, 100.0 * mismatch)


def dips(folder, header, netlist, binary, params, measured, sets, vdd, code,
         temperature):
    """The reference dip, the chain and the check dips on both sides, the
    boundaries that the check dips need found first. Returns a dict of
    pulses, releases and trips."""
    folder = Path(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    open_path = folder / OPEN
    levels = check_levels(sets, measured, code, temperature)

    def transistors(stem, points, windows):
        deck = transistor_deck(header, netlist, code,
                               *released_profile(points, windows), stem)
        names = ("released_v",) + tuple(name for index in range(len(windows))
                                        for name in (f"low{index}", f"rises{index}"))
        found = spice(folder, stem, deck, names)
        if not found["released_v"] > 0:
            raise BenchError(f"{stem}: por_n was not released at the first window")
        return [(found[f"low{index}"], found[f"rises{index}"])
                for index in range(len(windows))]

    # the boundaries: the dip runs' where they give one, the others near
    # the model's own, at the corner's temperature, vdd and code
    boundaries = {name: fit.value_at(measured, run, temperature)
                  for name, _, run in CHECK_DEPTHS if run is not None}
    searched = [(name, depth) for (name, depth), (_, _, run) in zip(levels, CHECK_DEPTHS)
                if run is None]
    guesses = {name: model_shortest(binary, params, folder, depth, vdd, code, temperature)
               for name, depth in searched}

    def search_boundary(item):
        name, depth = item
        trips = dip_trips(folder, header, open_path, temperature, depth, f"near_{name}",
                          top=vdd, code=code, idle=False)
        return name, boundary_near(trips, guesses[name])

    reference_points, reference_windows = reference_profile(vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        reference = pool.submit(transistors, "reference", reference_points,
                                reference_windows)
        found = list(pool.map(search_boundary, searched))
        boundaries.update(found)
        checks = check_dips(boundaries, levels)
        cases = []
        for name, _ in levels:
            mine = [check for check in checks if check[0] == name]
            cases.append((f"check_{name}",
                          *check_profile(vdd, mine[0][1], [w for _, _, w, _ in mine])))
        pulse = reference.result()[0][0]
        cases.append(("chain", *chain_profile(vdd, pulse)))
        measured = dict(zip([stem for stem, _, _ in cases],
                            pool.map(lambda case: transistors(*case), cases)))
    measured["reference"] = reference.result()

    cases.insert(0, ("reference", reference_points, reference_windows))
    modelled = {stem: model_case(binary, params, folder, stem, points, windows, code,
                                 temperature)
                for stem, points, windows in cases}
    checked = [stem for stem, _, _ in cases if stem.startswith("check_")]
    return {"pulse": (modelled["reference"][0][0], measured["reference"][0][0]),
            "retrip": (modelled["chain"][1][0], measured["chain"][1][0]),
            "releases": (modelled["chain"][0][1], measured["chain"][0][1]),
            "trips": ([low for stem in checked for low, _ in modelled[stem]],
                      [low for stem in checked for low, _ in measured[stem]]),
            "boundaries": boundaries, "guesses": guesses}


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
        with shared_runs(shared_key(header, netlist)) as store:
            sets = block_runs(folder, header, netlist, store=store)
            measured = dip_runs(folder, header, Path(folder, OPEN), sets, store=store)
        sets = fit_dips(sets, measured)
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

        # the reference dip, the chain and the check dips
        profile_binary = compile_model(folder, PROFILE_SOURCES, "tb_profile.vvp")
        found = dips(folder, header, netlist, profile_binary, params, measured, sets,
                     vdd, code, temperature)
        pulse_model, pulse_transistors = found["pulse"]
        pulse_error = error_pct(pulse_model, pulse_transistors)
        retrip_model, retrip_transistors = found["retrip"]
        retrip_pct = error_pct(retrip_model, retrip_transistors)
        releases_model, releases_transistors = (round(count) for count in found["releases"])
        mismatch = abs(releases_model - releases_transistors)
        retrip_agreement = retrip_error(retrip_pct, mismatch)
        trips_model, trips_transistors = found["trips"]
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
    print(f"retrip_pulse_model_us = {retrip_model * 1e6:.4f}")
    print(f"retrip_pulse_transistors_us = {retrip_transistors * 1e6:.4f}")
    print(f"retrip_pulse_error_pct = {retrip_pct:.3f}")
    print(f"retrip_releases_model = {releases_model:.0f}")
    print(f"retrip_releases_transistors = {releases_transistors:.0f}")
    print(f"retrip_release_mismatch = {mismatch:.0f}")
    print(f"retrip_agreement_pct = {retrip_agreement:.3f}")
    for name, _ in check_levels(sets, measured, code, temperature):
        print(f"trip_boundary_{name}_ns = {found['boundaries'][name] * 1e9:.3f}")
    for name, guess in found["guesses"].items():
        print(f"trip_model_{name}_ns = {guess * 1e9:.3f}")
    print(f"trip_dips = {len(trips_model)}")
    print(f"trip_disagreements = {disagreeing}")
    print(f"ls_release_block_ns = {ls_release * 1e9:.3f}")
    print(f"ls_assertion_block_ns = {ls_assertion * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
