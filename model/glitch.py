#------------------------------------------------------------------------------
# glitch.py   Shortest tripping supply dips, transistors and model
#------------------------------------------------------------------------------
"""make glitch: the shortest dip of VDD that trips, against depth, on transistors and model.

At each corner of model/glitch.toml (the locked corners of signoff/regard.toml), at 3.3 V
and the corner's code, signoff sim runs bench glitch, which is this script with
--transistors: a 100 us fall gives V_TH,LOW, and at each depth from V_TH,LOW - 0.1 V to
0 V a bisection over the dip's width finds the shortest dip that trips, one ngspice run
a width. The model then runs the same bisections through model/tb_dip.sv.

Writes model/glitch.md (every trial and the run that made it, failures too) and
doc/glitch.png. Exits non-zero when a simulation fails.
"""
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from trim import search                         # noqa: E402

CONFIG   = Path("model", "glitch.toml")
BENCH    = "glitch"
OUT      = Path("build", "glitch")
RECORD   = ROOT / "model" / "glitch.md"
PLOT     = ROOT / "doc" / "glitch.png"
RESULT   = "glitch.json"
HARNESS  = ROOT / "benches" / "harness.spice"
CODES    = ROOT / "trim" / "codes.spice"
SOURCES  = [HERE / "regard_model.sv", HERE / "tb_dip.sv"]
NETLISTS = {"extracted": "extracted layout", "schematic": "schematic"}

# dips
SUPPLY     = 3.3        # V, every corner
EDGE       = 5e-9       # s, each edge of a dip
SHORTEST   = 5e-9       # s, widths between the edges' midpoints
LONGEST    = 10e-6      # s
STEPS      = 7          # bisections after the two ends
DEPTHS     = 7          # V_TH,LOW - DEPTH_TOP down to 0 V, equally spaced
DEPTH_TOP  = 0.1        # V below V_TH,LOW
JUDGE      = 2.0        # V, por_n is judged only while VDD is above this
TRIP_LEAST = 50e-9      # s of por_n low, above JUDGE, that make a trip

# trial profile
T_UP  = 20e-6           # s, rise from 0 V
T_DIP = 40e-6           # s, start of the dip's fall
AFTER = 100e-6          # s, run on after the dip

# V_TH,LOW run, as the ripple bench's first run
FALL_RAMP = 100e-6
FALL_TOP  = 20e-6

MOST_JOBS = 2


class GlitchError(Exception):
    """A run that failed, or an output that cannot be read."""


#------------------------------------------------------------------------------
# bisection
#------------------------------------------------------------------------------
def depths_below(vth_low, count=DEPTHS, top=DEPTH_TOP):
    """count depths, equally spaced from vth_low - top to 0 V, to the millivolt."""
    highest = vth_low - top
    if highest <= 0 or count < 2:
        raise GlitchError(f"no depths below V_TH,LOW {vth_low:.3f} V")
    return [round(highest * (count - 1 - index) / (count - 1), 3)
            for index in range(count)]


def bisect(run, shortest=SHORTEST, longest=LONGEST, steps=STEPS, trials=None):
    """Shortest tripping width by bisection on a log scale.

    run(width) makes one dip and returns its figures, among them trip (bool).
    The longest and the shortest width are run first; where the longest does
    not trip or the shortest already does, nothing more is run. Otherwise each
    step runs the geometric mean of the bracket. Returns (status, trials),
    trials being the figures with step and width, in the order run; a list
    given as trials is filled as the runs go, so a failure keeps those before it.
    """
    trials = [] if trials is None else trials

    def judge(step, width):
        figures = dict(run(width))
        trials.append({"step": step, "width": width, **figures})
        return bool(figures["trip"])

    long_trips = judge("longest", longest)
    short_trips = judge("shortest", shortest)
    if short_trips:
        return ("shortest trips" if long_trips else "inverted"), trials
    if not long_trips:
        return "longest clear", trials

    low, high = shortest, longest
    for step in range(1, steps + 1):
        middle = math.sqrt(low * high)
        if judge(str(step), middle):
            high = middle
        else:
            low = middle
    return "bisected", trials


def shortest_trip(trials):
    """The tripping trial of least width, None where none tripped."""
    tripped = [trial for trial in trials if trial.get("trip")]
    return min(tripped, key=lambda trial: trial["width"]) if tripped else None


def longest_clear(trials):
    """The clear trial of greatest width, None where every one tripped."""
    clear = [trial for trial in trials
             if "trip" in trial and not trial["trip"]]
    return max(clear, key=lambda trial: trial["width"]) if clear else None


def pulse_range(trials):
    """(least, greatest) pulse over trials; a pulse that never ended is the
    greatest. None where the list is empty."""
    pulses = [trial for trial in trials if trial is not None]
    if not pulses:
        return None

    def length(trial):
        return (math.inf if not trial["ended"] else trial["pulse"])

    return (min(pulses, key=length), max(pulses, key=length))


#------------------------------------------------------------------------------
# reading runs
#------------------------------------------------------------------------------
TRIAL_MEASURES = ("low_s", "trip_s", "por_dip", "half_dip", "por_end", "half_end")
MODEL_FIGURES  = ("released", "low_s", "trip_s", "por_end")


def verdict(low_s, trip_s, released, ended):
    """A trial's figures: trip, the pulse, whether it ended."""
    if not released:
        raise GlitchError("por_n was not released when the dip began")
    for name, value in (("low_s", low_s), ("trip_s", trip_s)):
        if not math.isfinite(value) or value < 0:
            raise GlitchError(f"{name} = {value} is no time")
    return {"trip": trip_s >= TRIP_LEAST, "trip_s": trip_s, "pulse": low_s,
            "ended": bool(ended)}


def read_trial(path):
    """Verdict of one transistor dip from its ngspice log."""
    try:
        found = search.read_log(path, TRIAL_MEASURES)
    except search.SimulationError as error:
        raise GlitchError(str(error)) from None
    return verdict(found["low_s"], found["trip_s"],
                   found["por_dip"] > found["half_dip"],
                   found["por_end"] > found["half_end"])


def read_fall(path):
    """V_TH,LOW and the code in force, from the fall's ngspice log."""
    try:
        found = search.read_log(path, ("vth_low_v", "code_in_force"))
    except search.SimulationError as error:
        raise GlitchError(str(error)) from None
    return found["vth_low_v"], found["code_in_force"]


def read_model(text, returncode=0, errors=""):
    """Verdict of one model dip from tb_dip's output."""
    if returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise GlitchError("model run failed: "
                          + (errors.strip() or text.strip() or "no output")[-300:])
    found = {}
    for line in text.splitlines():
        if "$finish" in line or not line.strip():
            continue
        match = search.MEASURE_LINE.match(line)
        if not match or not search.NUMBER.fullmatch(match.group(2)):
            raise GlitchError(f"model run: garbled line: {line.strip()}")
        name = match.group(1)
        if name in found:
            raise GlitchError(f"model run: {name} printed twice")
        found[name] = float(match.group(2))
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise GlitchError("model run: no " + ", ".join(missing))
    return verdict(found["low_s"], found["trip_s"], found["released"] == 1.0,
                   found["por_end"] == 1.0)


#------------------------------------------------------------------------------
# transistor decks
#------------------------------------------------------------------------------
def deck_head(title, header, netlist):
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {CODES}\n")


def fall_deck(header, netlist):
    """Rise, hold and fall over 100 us each way: V_TH,LOW at the assertion."""
    stop = 2 * FALL_RAMP + FALL_TOP + 5e-6
    return (deck_head("V_TH,LOW on a 100 us fall, at the corner's code", header, netlist)
            + "\n* supply\n"
            f"VSRC    src   0     pwl(0 0 {FALL_RAMP:g} {{vdd}} {FALL_RAMP + FALL_TOP:g} {{vdd}}"
            f" {2 * FALL_RAMP + FALL_TOP:g} 0 {stop:g} 0)\n"
            f".include {HARNESS}\n"
            "\n"
            f".csparam t_armed = {{0.1/vdd*{FALL_RAMP:g}}}\n"
            ".csparam code_used = {code}\n"
            "\n"
            ".control\n"
            "save vddp por_n half\n"
            f"tran 5n {stop:g} 0 25n uic\n"
            "meas tran t_release when v(por_n)=v(half) rise=1 from=$&t_armed\n"
            "meas tran vth_low_v find v(vddp) when v(por_n)=v(half) fall=1 from=$&t_release\n"
            "let code_in_force = $&code_used\n"
            "print code_in_force\n"
            ".endc\n"
            ".end\n")


def trial_deck(header, netlist, depth, width, fine=False):
    """Power-up, release, one dip and the pulse that follows it; fine takes a
    tenth of the usual steps."""
    start_rise = T_DIP + width
    stop = math.ceil((start_rise + EDGE + AFTER) / 100e-9) * 100e-9
    steps = "1n $&t_stop 0 5n" if fine else "5n $&t_stop 0 50n"
    return (deck_head(f"dip to {depth:.3f} V, {width:.4g} s wide, at the corner's code",
                      header, netlist)
            + "\n* supply: rise, release, dip\n"
            f"VSRC    src   0     pwl(0 0 {T_UP:g} {{vdd}} {T_DIP:g} {{vdd}}"
            f" {T_DIP + EDGE:.9g} {depth:g} {start_rise:.9g} {depth:g}"
            f" {start_rise + EDGE:.9g} {{vdd}} {stop:.9g} {{vdd}})\n"
            f".include {HARNESS}\n"
            "\n"
            f".csparam t_dip  = {T_DIP:g}\n"
            f".csparam t_stop = {stop:.9g}\n"
            f".csparam judge  = {JUDGE:g}\n"
            "\n"
            "* por_n low, and low while VDD is above the judging level\n"
            "* The measures end 10 ns before the run, which a rounded t_stop can miss.\n"
            ".control\n"
            "save vddp por_n half\n"
            f"tran {steps} uic\n"
            "let t_end = $&t_stop - 10n\n"
            "let low  = v(por_n) lt v(half)\n"
            "let trip = low * (v(vddp) gt $&judge)\n"
            "meas tran low_s    integ low  from=$&t_dip to=$&t_end\n"
            "meas tran trip_s   integ trip from=$&t_dip to=$&t_end\n"
            "meas tran por_dip  find v(por_n) at=$&t_dip\n"
            "meas tran half_dip find v(half)  at=$&t_dip\n"
            "meas tran por_end  find v(por_n) at=$&t_end\n"
            "meas tran half_end find v(half)  at=$&t_end\n"
            ".endc\n"
            ".end\n")


def spice(folder, stem, deck):
    """One ngspice run in folder; the log's path."""
    deck_path = Path(folder, f"{stem}.sp")
    log_path = Path(folder, f"{stem}.log")
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        status = subprocess.run(search.SPICE + [deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        text = log_path.read_text(errors="replace")
        reasons = [line.strip() for line in text.splitlines() if search.ERROR_LINE.search(line)]
        raise GlitchError(f"{log_path.name}: ngspice exited with {status}"
                          + (f": {reasons[0]}" if reasons else ""))
    return log_path


def stalled(error):
    return "timestep too small" in str(error).lower()


#------------------------------------------------------------------------------
# the bench, at one corner under signoff sim
#------------------------------------------------------------------------------
def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_settings():
    try:
        settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in
                    ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP", "TRIMSET")}
        settings["vdd"] = float(settings["vdd"])
        settings["temp"] = float(settings["temp"])
        settings["trimset"] = int(settings["trimset"])
    except KeyError as missing:
        raise GlitchError(f"{missing.args[0]} unset; run it through "
                          f"signoff sim {CONFIG} {BENCH}") from None
    except ValueError as error:
        raise GlitchError(f"a corner setting is not a number: {error}") from None
    codes = search.read_record(CODES)
    if settings["trimset"] not in codes:
        raise GlitchError(f"trim/codes.spice holds no code for trimset {settings['trimset']}")
    settings["code"] = codes[settings["trimset"]]
    return settings


def transistor_depth(settings, index, depth):
    """Bisection at one depth; failures are kept in the result."""
    folder = Path(settings["dir"])
    result = {"depth": depth, "trials": []}

    # A run that stalls on 'timestep too small' is run once more at a tenth of the
    # step; the record names both.
    def run(width):
        stem = f"dip{index}_{len(result['trials'])}"
        try:
            log = spice(folder, stem, trial_deck(settings["header"], settings["netlist"],
                                                 depth, width))
            return read_trial(log) | {"run": shown(log)}
        except GlitchError as error:
            if not stalled(error):
                raise
            first = str(error)
        log = spice(folder, f"{stem}_fine", trial_deck(settings["header"], settings["netlist"],
                                                       depth, width, fine=True))
        return read_trial(log) | {"run": shown(log), "rerun": first}

    try:
        result["status"], _ = bisect(run, trials=result["trials"])
    except (GlitchError, OSError) as error:
        result["status"] = "failed"
        result["failure"] = str(error)
    return result


def transistor_bench(jobs):
    """The glitch bench at one corner: V_TH,LOW, then a bisection a depth."""
    start = time.monotonic()
    settings = corner_settings()
    folder = Path(settings["dir"])
    result = {"corner": settings["corner"], "vdd": settings["vdd"],
              "temp": settings["temp"], "trimset": settings["trimset"],
              "code": settings["code"], "netlist": shown(settings["netlist"]),
              "depths": []}
    try:
        log = spice(folder, "fall", fall_deck(settings["header"], settings["netlist"]))
        vth_low, code_used = read_fall(log)
        if int(round(code_used)) != settings["code"]:
            raise GlitchError(f"the deck used code {code_used:g}, trim/codes.spice "
                              f"holds {settings['code']:+d}")
        result["vth_low"] = {"value": vth_low, "run": shown(log)}
        depths = depths_below(vth_low)
    except (GlitchError, OSError) as error:
        result["failure"] = str(error)
        depths = []

    # one bisection a thread, so at most jobs ngspice runs at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        result["depths"] = list(pool.map(
            lambda item: transistor_depth(settings, *item), enumerate(depths)))
    result["seconds"] = time.monotonic() - start
    Path(folder, RESULT).write_text(json.dumps(result, indent=1))

    if "vth_low" in result:
        print(f"vth_low = {result['vth_low']['value']:.6f}")
    for index, point in enumerate(result["depths"]):
        trial = shortest_trip(point["trials"])
        if trial is not None:
            print(f"shortest_trip_d{index} = {trial['width']:.6e}")
    failures = [point for point in result["depths"] if "failure" in point]
    for point in failures:
        print(f"glitch: depth {point['depth']:.3f} V: {point['failure']}", file=sys.stderr)
    if "failure" in result:
        print(f"glitch: {result['failure']}", file=sys.stderr)
    return 1 if failures or "failure" in result else 0


#------------------------------------------------------------------------------
# signoff runs, one a corner
#------------------------------------------------------------------------------
def read_corners(config=CONFIG):
    """Corners of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    corners = []
    if "include" in data:
        corners += read_corners(Path(data["include"]))
    for corner in data.get("corner", []):
        trimset = corner.get("params", {}).get("trimset")
        if trimset is None:
            raise GlitchError(f"corner {corner['name']} has no trimset")
        corners.append({"name": corner["name"], "process": corner["process"],
                        "temp": float(corner["temp"]), "trimset": int(trimset)})
    return corners


def corner_run(signoff, corner, netlist):
    """signoff sim of the glitch bench at one corner; its result, failures kept."""
    out = OUT / corner["name"]
    log = ROOT / f"{out}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", str(CONFIG), BENCH, "--corner", corner["name"],
               "--at", f"vdd={SUPPLY:g}", "-j", "1", "--out", str(out)]
    if netlist == "schematic":
        command.append("--schematic")
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                cwd=ROOT).returncode
    folders = [folder for folder in (ROOT / out / "spec" / BENCH).glob("*")
               if folder.is_dir()]
    if len(folders) != 1 or not (folders[0] / RESULT).is_file():
        return {"corner": corner["name"], "depths": [],
                "failure": f"signoff sim left no {RESULT} (exit {status}); see {shown(log)}"}
    result = json.loads((folders[0] / RESULT).read_text())
    result["log"] = shown(log)
    result["signoff"] = signoff_note(log.read_text(errors="replace"))
    if status != 0 and "failure" not in result \
            and not any("failure" in point for point in result["depths"]):
        result["failure"] = f"signoff sim exited with {status}; see {shown(log)}"
    return result


def signoff_note(text):
    """signoff's own words on the netlist it gave the bench."""
    for line in text.splitlines():
        match = re.match(r"Not a sign-off\.\s*([^;]*)", line.strip())
        if match:
            return match.group(1).strip()
    return "-"


#------------------------------------------------------------------------------
# the model
#------------------------------------------------------------------------------
def compile_model(folder):
    binary = Path(folder, "tb_dip.vvp")
    status = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                            + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise GlitchError(f"iverilog: {status.stderr.strip()}")
    return binary


def model_arguments(params, code, temperature, depth, width):
    """tb_dip's plusargs; the record shows them with names in place of numbers."""
    def number(value, form):
        return value if isinstance(value, str) else f"{value:{form}}"

    return [f"+regard_params={params}", f"+vdd={SUPPLY:g}", f"+depth={number(depth, 'g')}",
            f"+width={number(width, '.9g')}", f"+edge={EDGE:g}", f"+code={code}",
            f"+temp={number(temperature, 'g')}", f"+t_up={T_UP:g}", f"+t_dip={T_DIP:g}",
            f"+after={AFTER:g}", f"+judge={JUDGE:g}"]


def model_trial(binary, params, code, temperature, depth, width):
    status = subprocess.run(["vvp", "-n", str(binary),
                             *model_arguments(shown(params), code, temperature,
                                              depth, width)],
                            capture_output=True, text=True, cwd=ROOT)
    return read_model(status.stdout, status.returncode, status.stderr)


def model_depth(binary, params, corner, depth):
    result = {"depth": depth, "trials": []}
    try:
        result["status"], _ = bisect(
            lambda width: model_trial(binary, params, corner["code"], corner["temp"],
                                      depth, width),
            trials=result["trials"])
    except (GlitchError, OSError) as error:
        result["status"] = "failed"
        result["failure"] = str(error)
    return result


def model_runs(binary, results, jobs):
    """The model's bisections at each corner's depths: {corner: [depth results]}."""
    tasks = []
    for result in results:
        params = ROOT / "model" / "params" / f"{result['corner']}.txt"
        for point in result["depths"]:
            tasks.append((result, params, point["depth"]))

    def one(task):
        result, params, depth = task
        if not params.is_file():
            return result["corner"], {"depth": depth, "trials": [], "status": "failed",
                                      "failure": f"no parameter file {shown(params)}"}
        return result["corner"], model_depth(binary, params, result, depth)

    found = {result["corner"]: [] for result in results}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner, point in pool.map(one, tasks):
            found[corner].append(point)
    return found


#------------------------------------------------------------------------------
# record
#------------------------------------------------------------------------------
def width_text(width):
    if width is None:
        return "-"
    if width >= 1e-6:
        return f"{width * 1e6:.3g} us"
    return f"{width * 1e9:.3g} ns"


def pulse_text(trial):
    if trial is None:
        return "-"
    text = f"{trial['pulse'] * 1e6:.2f}"
    return text if trial["ended"] else f"at least {text}, not ended"


def boundary_text(point):
    """Shortest trip and longest clear width at a depth, with the status."""
    if point is None:
        return "-", "-"
    trip, clear = shortest_trip(point["trials"]), longest_clear(point["trials"])
    status = point.get("status")
    if status == "failed":
        return "failed", "failed"
    if status == "longest clear":
        return f"above {width_text(LONGEST)}", width_text(clear and clear["width"])
    if status == "shortest trips":
        return f"{width_text(SHORTEST)} or less", "-"
    if status == "inverted":
        return f"{width_text(SHORTEST)}, but not {width_text(LONGEST)}", "-"
    return width_text(trip and trip["width"]), width_text(clear and clear["width"])


def pulses_text(points):
    """Least and greatest pulse after the shortest trips over depths."""
    found = pulse_range([shortest_trip(point["trials"]) for point in points
                         if point.get("status") != "failed"])
    if found is None:
        return "-"
    return f"{pulse_text(found[0])} to {pulse_text(found[1])}"


def boundary_pulse(point):
    if point is None or point.get("status") == "failed":
        return "-"
    return pulse_text(shortest_trip(point["trials"]))


def run_text(trial):
    if "run" not in trial:
        return "tb_dip"
    if "rerun" in trial:
        return f"{trial['run']}, run again at a tenth of the step after {trial['rerun']}"
    return trial["run"]


def trial_verdict(trial):
    if "trip" not in trial:
        return "failed"
    return "trips" if trial["trip"] else "clear"


def ratio_text(real, model):
    """The model's shortest tripping width over the transistors', or a bound
    where a side stopped at an end of the range."""
    if real is None or model is None or "failed" in (real.get("status"), model.get("status")):
        return "-"

    def bound(point):
        status = point.get("status")
        if status == "bisected":
            return shortest_trip(point["trials"])["width"], ""
        if status == "shortest trips":
            return SHORTEST, "at most"
        if status == "longest clear":
            return LONGEST, "at least"
        return None, None

    (w_real, real_kind), (w_model, model_kind) = bound(real), bound(model)
    if w_real is None or w_model is None:
        return "-"
    if real_kind and real_kind == model_kind:
        return f"both {width_text(w_real)}" + (" or less" if real_kind == "at most" else " or more")
    ratio = w_model / w_real
    if (model_kind == "at most" or real_kind == "at least") and not (
            model_kind == "at least" or real_kind == "at most"):
        return f"{ratio:.2f} or less"
    if model_kind == "at least" or real_kind == "at most":
        return f"{ratio:.2f} or more"
    return f"{ratio:.2f}"


def record_text(results, models, netlist, when, seconds, jobs=MOST_JOBS):
    model_by = {name: {point["depth"]: point for point in points}
                for name, points in models.items()}
    lines = [
        "# Shortest tripping supply dips",
        "",
        f"Generated by model/glitch.py (make glitch) on {when}, in {seconds / 60:.1f} "
        f"minutes with {jobs} simulations at a time; do not edit. Transistors: the "
        f"{NETLISTS[netlist]} of regard in ngspice (signoff sim of {CONFIG}, bench "
        f"{BENCH}), at each locked corner of signoff/regard.toml with VDD {SUPPLY:g} V "
        "and the corner's code from trim/codes.spice. Model: model/regard_model.sv in "
        "Icarus Verilog through model/tb_dip.sv, with the corner's parameter file "
        "model/params/CORNER.txt, at the same code, temperature and depths.",
        "",
        f"Each trial starts from 0 V with initial conditions, rises to {SUPPLY:g} V in "
        f"{T_UP * 1e6:g} us and must be released at {T_DIP * 1e6:g} us, where the dip "
        f"starts. VDD falls to the depth in {EDGE * 1e9:g} ns, holds, and comes back in "
        f"{EDGE * 1e9:g} ns. The width is counted between the edges' midpoints, so a "
        f"{SHORTEST * 1e9:g} ns dip is a triangle. The run goes on for "
        f"{AFTER * 1e6:g} us after the dip. A dip trips when por_n is below VDD/2 for "
        f"at least {TRIP_LEAST * 1e9:g} ns in all while VDD is above {JUDGE:.1f} V, from "
        "the dip's start on. The pulse is the whole time with por_n below VDD/2 from "
        "the dip's start to the run's end, the integral of a 0/1 vector in ngspice (of "
        "por_n low in the model), so a pulse still running at the end is given as at "
        "least that time. A transistor run that stops on 'timestep too small' is run "
        "once more with a tenth of the time step (a 1 ns step and 5 ns at most, in "
        "place of 5 ns and 50 ns), and its row names both runs.",
        "",
        f"The depths run from V_TH,LOW - {DEPTH_TOP:g} V to 0 V in {DEPTHS - 1} equal "
        f"steps, V_TH,LOW coming from a {FALL_RAMP * 1e6:g} us fall at the start of "
        f"each corner's run. At every depth a {width_text(LONGEST)} dip and a "
        f"{width_text(SHORTEST)} dip run first. Where {width_text(LONGEST)} does not "
        f"trip or {width_text(SHORTEST)} already trips, that is recorded and nothing "
        f"more runs. Otherwise {STEPS} steps of bisection on a log scale (each at the "
        "geometric mean of the bracket) leave the shortest tripping width within a "
        f"factor of {(LONGEST / SHORTEST) ** (0.5 ** STEPS):.3f} above the longest "
        "clear one. doc/glitch.png plots the shortest tripping widths.",
        "",
        "## 1 Corners",
        "",
        "V_TH,LOW is the transistors' own, from the fall run named. The pulses are "
        "the least and greatest after the shortest tripping dips over the depths "
        "(section 2).",
        "",
        "| Corner | Temp (C) | Code | V_TH,LOW (V) | Pulses, transistors (us) "
        "| Pulses, model (us) | Netlist, as signoff gave it | Fall run | Bench time (s) |",
        "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        vth = result.get("vth_low")
        if not vth:
            lines.append(f"| {result['corner']} | - | - | - | - | - | - | failed | - |")
            continue
        lines.append(f"| {result['corner']} | {result['temp']:g} | {result['code']:+d} "
                     f"| {vth['value']:.3f} | {pulses_text(result['depths'])} "
                     f"| {pulses_text(models.get(result['corner'], []))} "
                     f"| {result.get('signoff', '-')} | {vth['run']} "
                     f"| {result.get('seconds', 0):.0f} |")

    lines += ["",
              "## 2 Shortest tripping widths",
              "",
              "At each depth, the shortest width that tripped and the longest that did "
              "not, the pulse after the shortest tripping dip in microseconds, and the "
              "ratio of the model's shortest tripping width to the transistors'.",
              "",
              "| Corner | Depth (V) | Transistors: shortest trip | longest clear "
              "| pulse (us) | Model: shortest trip | longest clear | pulse (us) | Ratio |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for point in result["depths"]:
            model = model_by.get(result["corner"], {}).get(point["depth"])
            real_trip, real_clear = boundary_text(point)
            model_trip, model_clear = boundary_text(model)
            lines.append(f"| {result['corner']} | {point['depth']:.3f} "
                         f"| {real_trip} | {real_clear} | {boundary_pulse(point)} "
                         f"| {model_trip} | {model_clear} | {boundary_pulse(model)} "
                         f"| {ratio_text(point, model)} |")

    lines += ["",
              "## 3 Trials",
              "",
              "Every trial in the order run, with the time that por_n was low while VDD "
              "was above the judging level. A transistor trial's run is its ngspice log; "
              f"a model trial is vvp -n {OUT}/tb_dip.vvp with "
              + " ".join(model_arguments("model/params/CORNER.txt", "CODE", "TEMP",
                                         "DEPTH", "WIDTH")) + ".",
              ""]
    for result in results:
        lines += [f"### {result['corner']}", "",
                  "| Depth (V) | Side | Step | Width | Verdict | Low above "
                  f"{JUDGE:.1f} V (us) | Pulse (us) | Run |",
                  "|---|---|---|---|---|---|---|---|"]
        for point in result["depths"]:
            model = model_by.get(result["corner"], {}).get(point["depth"])
            for side, source in (("transistors", point), ("model", model)):
                if source is None:
                    continue
                for trial in source["trials"]:
                    lines.append(f"| {point['depth']:.3f} | {side} | {trial['step']} "
                                 f"| {width_text(trial['width'])} | {trial_verdict(trial)} "
                                 f"| {trial['trip_s'] * 1e6:.3f} | {pulse_text(trial)} "
                                 f"| {run_text(trial)} |")
        lines.append("")

    failures = failure_lines(results, models)
    lines += ["## 4 Failures", ""]
    lines += failures or ["None: every simulation ran and was read."]
    return "\n".join(lines) + "\n"


def failure_lines(results, models):
    lines = []
    for result in results:
        if "failure" in result:
            lines.append(f"- {result['corner']}, transistors: {result['failure']}")
        for point in result["depths"]:
            if "failure" in point:
                lines.append(f"- {result['corner']}, {point['depth']:.3f} V, transistors: "
                             f"{point['failure']}")
    for corner, points in models.items():
        for point in points:
            if "failure" in point:
                lines.append(f"- {corner}, {point['depth']:.3f} V, model: {point['failure']}")
    return lines


#------------------------------------------------------------------------------
# plot
#------------------------------------------------------------------------------
def plot(results, models, netlist, when, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=80)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for result in results:
        colour = colours.get(result["corner"], "black")
        for side, points in (("model", models.get(result["corner"], [])),
                             ("transistors", result["depths"])):
            shown_points = [(point["depth"], shortest_trip(point["trials"]), point)
                            for point in points if point.get("status") != "failed"]
            depths = [depth for depth, trial, _ in shown_points]
            widths = [trial["width"] if trial else LONGEST for _, trial, _ in shown_points]
            pulses = [(depth, trial) for depth, trial, _ in shown_points if trial]
            if side == "model":
                left.plot(depths, widths, "-", color=colour, label=f"{result['corner']} model")
                right.plot([d for d, _ in pulses], [t["pulse"] * 1e6 for _, t in pulses],
                           "-", color=colour, label=f"{result['corner']} model")
            else:
                inside = [(depth, width) for depth, width, (_, _, point)
                          in zip(depths, widths, shown_points) if point["status"] == "bisected"]
                left.plot([d for d, _ in inside], [w for _, w in inside], "o", color=colour,
                          markersize=5, label=f"{result['corner']} transistors")
                right.plot([d for d, _ in pulses], [t["pulse"] * 1e6 for _, t in pulses],
                           "o", color=colour, markersize=5,
                           label=f"{result['corner']} transistors")
                # ends of the range: open markers
                for depth, trial, point in shown_points:
                    if point["status"] == "longest clear":
                        left.plot(depth, LONGEST, "^", color=colour, markersize=8,
                                  fillstyle="none")
                    elif point["status"] in ("shortest trips", "inverted"):
                        left.plot(depth, SHORTEST, "v", color=colour, markersize=8,
                                  fillstyle="none")
    for level in (20, 60):
        right.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    left.set_yscale("log")
    left.set_ylim(SHORTEST / 1.5, LONGEST * 1.5)
    left.set_xlabel("dip depth, VDD at its foot (V)")
    left.set_ylabel("shortest tripping width (s)")
    left.set_title("Shortest tripping dip, 5 ns edges", fontsize=9)
    right.set_xlabel("dip depth, VDD at its foot (V)")
    right.set_ylabel("por_n below VDD/2 from the dip (us)")
    right.set_title("Pulse after the shortest tripping dip (20-60 us dashed)", fontsize=9)
    for axis in (left, right):
        axis.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=6, loc="upper left")
    figure.suptitle(f"make glitch, {when}: transistors on the {NETLISTS[netlist]} (points), "
                    "model (lines); open triangles are ends of the range", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS,
                        help=f"simulations at a time, at most {MOST_JOBS}")
    parser.add_argument("--netlist", choices=sorted(NETLISTS), default="extracted",
                        help="the transistors' netlist")
    parser.add_argument("--transistors", action="store_true",
                        help="the bench at one corner, as signoff sim runs it")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie in 1..{MOST_JOBS}")

    if options.transistors:
        jobs = int(os.environ.get("REGARD_GLITCH_JOBS", options.jobs))
        try:
            return transistor_bench(min(max(jobs, 1), MOST_JOBS))
        except GlitchError as error:
            print(f"glitch: {error}", file=sys.stderr)
            return 1

    start = time.monotonic()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    os.environ["REGARD_GLITCH_JOBS"] = str(options.jobs)
    try:
        corners = read_corners()
        results = []
        for corner in corners:
            print(f"== glitch at {corner['name']}, {options.netlist}", flush=True)
            results.append(corner_run(options.signoff, corner, options.netlist))
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        binary = compile_model(ROOT / OUT)
        models = model_runs(binary, results, options.jobs)
    except (GlitchError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1

    seconds = time.monotonic() - start
    RECORD.write_text(record_text(results, models, options.netlist, when, seconds,
                                  options.jobs))
    plot(results, models, options.netlist, when)
    failures = failure_lines(results, models)
    for line in failures:
        print(line, file=sys.stderr)
    print(f"wrote {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)} in "
          f"{seconds:.0f} s, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
