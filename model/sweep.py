#------------------------------------------------------------------------------
# sweep.py   The model's ramp sweep from 1 ns to 100 ms, beside the transistors
#------------------------------------------------------------------------------
"""make sweep: the model over ramps, codes and corners, with transistor runs beside it.

At each corner of model/sweep.toml (the locked corners), at its own supply, signoff sim
runs the model bench (block runs on the extracted layout and the parameter file, the
model against the transistors on a 100 us rise) and the floor bench (the lowest VDD from
which por_n is valid, on a 100 ms rise); at 3.3 V it runs the codes bench (transistor
V_TH,HIGH at every code on a 100 us rise) and the thresholds bench at 100 us and 10 us
ramps, at code 0 and at the corner's own code. The model then rises and falls over every ramp of RAMPS
at codes -8, 0 and +7 and the corner's own, counting a release only above the floor.
The ramp bench gives the transistors at tt over TRANSISTOR_RAMPS at tt's own code.

Writes model/sweep.md (every point and the run that made it, failures too) and
doc/thresholds_vs_ramp.png.
"""
import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import bench                                    # noqa: E402
from trim import search                         # noqa: E402

CONFIG           = Path("model", "sweep.toml")
OUT              = Path("build", "sweep")
RECORD           = ROOT / "model" / "sweep.md"
PLOT             = ROOT / "doc" / "thresholds_vs_ramp.png"
RAMPS            = (1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 1e-1)
TRANSISTOR_RAMPS = (1e-9, 1e-7, 1e-5, 1e-4, 1e-3)
THRESHOLD_RAMPS  = (1e-4, 1e-5)
CODES            = (-8, 0, 7)
ALL_CODES        = tuple(range(-8, 8))
FIGURES          = ("vth_high", "vth_low", "t_filter", "t_hold")
RAMP_OPTIONAL    = ("t_trip", "t_filter", "vth_low")      # the ramp bench's may_fail


class SweepError(Exception):
    """A run that failed, or figures that cannot be read."""


#------------------------------------------------------------------------------
# reading runs
#------------------------------------------------------------------------------
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(path, names, optional=()):
    """Named figures of a log, each printed once. A name in optional may be
    missing or printed as failed; any other must be a number."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise SweepError(f"{path.name}: {name} printed twice")
        if search.NUMBER.fullmatch(value):
            found[name] = float(value)
        elif name in optional and value.lower() == "failed":
            found[name] = None
        else:
            raise SweepError(f"{path.name}: garbled figure line: {line.strip()}")
    missing = [name for name in names if name not in found and name not in optional]
    if missing:
        raise SweepError(f"{path.name}: no figure " + ", ".join(missing))
    return {name: found.get(name) for name in names}


def one_folder(pattern_root, bench_name):
    """The single run folder of a bench under an out folder."""
    folders = sorted(Path(pattern_root, "spec", bench_name).glob("*"))
    folders = [folder for folder in folders if folder.is_dir()]
    if len(folders) != 1:
        raise SweepError(f"{len(folders)} run folders of {bench_name} in {pattern_root}")
    return folders[0]


def read_corners(config=CONFIG):
    """Name, vdd, temperature and trimset of each corner of the sweep's configuration."""
    data = tomllib.loads((ROOT / config).read_text())
    corners = []
    for corner in data.get("corner", []):
        trimset = corner.get("params", {}).get("trimset")
        if trimset is None:
            raise SweepError(f"corner {corner['name']} has no trimset")
        corners.append({"name": corner["name"], "vdd": float(corner["vdd"]),
                        "temp": float(corner["temp"]), "trimset": int(trimset)})
    if not corners:
        raise SweepError(f"{config} has no corner")
    return corners


#------------------------------------------------------------------------------
# signoff runs
#------------------------------------------------------------------------------
def signoff_sim(signoff, benches, corner, out, options=()):
    log = Path(f"{out}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", str(CONFIG), *benches, "--corner", corner,
               "-j", "1", "--out", str(out), *options]
    with open(log, "w") as stream:
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)
    return log


def corner_runs(signoff, corner):
    """Model bench, floor and codes at one corner, at its own supply."""
    out = OUT / corner["name"]
    log = signoff_sim(signoff, ["model", "floor"], corner["name"], out,
                      ["--at", f"vdd={corner['vdd']:g}"])
    codes_out = OUT / f"{corner['name']}_codes"
    signoff_sim(signoff, ["codes"], corner["name"], codes_out, ["--at", "vdd=3.3"])
    model_run = one_folder(ROOT / out, "model")
    floor_run = one_folder(ROOT / out, "floor")
    codes_run = one_folder(ROOT / codes_out, "codes")
    result = {
        "log": str(log),
        "thresholds": threshold_runs(signoff, corner),
        "params": model_run / bench.PARAMS,
        "model_run": str(model_run.relative_to(ROOT)),
        "floor_run": str(floor_run.relative_to(ROOT)),
        "codes_run": str(codes_run.relative_to(ROOT)),
        "bench": read_figures(model_run / "command.log",
                              ("vth_high_model", "vth_high_transistors",
                               "vth_high_error_mv", "code")),
        "floor": read_figures(floor_run / "post.log", ("floor_v", "vdd_release")),
        "codes": read_figures(codes_run / "command.log",
                              tuple(search.code_name(code) for code in ALL_CODES)),
    }
    if not Path(result["params"]).is_file():
        raise SweepError(f"no parameter file in {model_run}")
    return result


def transistor_ramps(signoff):
    out = OUT / "ramp_tt"
    log = signoff_sim(signoff, ["ramp"], "tt", out,
                      ["--at", "tramp=" + ",".join(f"{ramp:g}" for ramp in TRANSISTOR_RAMPS)])
    points = {}
    for ramp in TRANSISTOR_RAMPS:
        folders = [folder for folder in Path(ROOT / out, "spec", "ramp").glob("*")
                   if folder.is_dir() and folder_ramp(folder.name) == ramp]
        if len(folders) != 1:
            raise SweepError(f"{len(folders)} ramp runs at {ramp:g} s in {out}")
        figures = read_figures(folders[0] / "run.log",
                               ("vth_high", "vth_low", "t_trip", "t_filter", "t_hold"),
                               RAMP_OPTIONAL)
        points[ramp] = figures | {"run": str(folders[0].relative_to(ROOT))}
    return points, str(log)


def threshold_runs(signoff, corner):
    """Thresholds bench at 3.3 V, 100 us and 10 us ramps, at code 0 and at the
    corner's own code: {(trimmed, ramp): figures}."""
    found = {}
    for trimmed in (False, True):
        out = OUT / f"{corner['name']}_{'after' if trimmed else 'before'}"
        options = ["--at", "vdd=3.3", "--at",
                   "tramp=" + ",".join(f"{ramp:g}" for ramp in THRESHOLD_RAMPS)]
        if not trimmed:
            options += ["--at", "code=0"]
        signoff_sim(signoff, ["thresholds"], corner["name"], out, options)
        for ramp in THRESHOLD_RAMPS:
            folders = [folder for folder in Path(ROOT / out, "spec", "thresholds").glob("*")
                       if folder.is_dir() and folder_ramp(folder.name) == ramp]
            if len(folders) != 1:
                raise SweepError(f"{len(folders)} threshold runs at {ramp:g} s in {out}")
            figures = read_figures(folders[0] / "run.log",
                                   ("vth_high_trimmed", "vth_low_trimmed", "hyst_trimmed"))
            found[(trimmed, ramp)] = figures | {"run": str(folders[0].relative_to(ROOT))}
    return found


def folder_ramp(name):
    """tramp of a run folder named like tt_tramp_1e-09 (None for others)."""
    match = re.search(r"tramp_([0-9.eE+-]+)", name)
    return float(match.group(1)) if match else None


#------------------------------------------------------------------------------
# the model over the ramps
#------------------------------------------------------------------------------
def model_point(binary, params, corner, code, ramp, floor):
    try:
        figures = bench.model_ramp(binary, params, corner["vdd"], code, corner["temp"],
                                   trise=ramp, tfall=ramp, extra=[f"+floor={floor:g}"])
    except bench.BenchError as error:
        return {"failure": str(error)}
    if figures["released"] != 1.0:
        return {"failure": f"no release above the floor by {corner['vdd']:g} V, "
                           f"the corner's supply"}
    return {name: figures.get(name) for name in FIGURES}


def model_sweep(binary, runs, corners, codes, jobs):
    tasks = []
    for corner in corners:
        own = codes[corner["trimset"]]
        for code in sorted(set(CODES) | {own}):
            for ramp in RAMPS:
                tasks.append((corner, code, ramp))

    def one(task):
        corner, code, ramp = task
        run = runs[corner["name"]]
        return (corner["name"], code, ramp), model_point(
            binary, run["params"], corner, code, ramp, run["floor"]["floor_v"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, tasks))


#------------------------------------------------------------------------------
# record
#------------------------------------------------------------------------------
def ramp_text(ramp):
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if ramp >= scale * 0.999:
            return f"{ramp / scale:g} {unit}"
    return f"{ramp:g} s"


def volts(value):
    if value is None:
        return "-"
    return f"{0.0 if abs(value) < 5e-4 else value:.3f}"


def micro(value):
    return "-" if value is None else f"{value * 1e6:.3f}"


def record_text(corners, codes, runs, points, transistors, ramp_log, when):
    lines = [
        "# Ramp sweep of the REGARD model",
        "",
        f"Generated by model/sweep.py (make sweep), {when}; do not edit. Model: "
        "model/regard_model.sv with the parameter file that the model bench wrote from "
        "block runs on the extracted layout at each corner. Transistors: the extracted "
        "layout in ngspice. Rises go from 0 V to the corner's supply and falls back to "
        "0 V, each over the ramp time given; a release counts only above the corner's "
        "floor. t_filter is the release less the front end's release (the model's trip; "
        "detb through VDD/2 on the transistors), t_hold the release less the time VDD "
        "reaches 3.0 V (negative when the release comes first).",
        "",
        "## Lowest VDD from which por_n is valid",
        "",
        "Transistors, 100 ms rise to the corner's supply (floor bench): the highest VDD "
        "before the release at which por_n was not below VDD/2.",
        "",
        "| Corner | Floor (V) | VDD at release (V) | Run |",
        "|---|---|---|---|"]
    for corner in corners:
        run = runs[corner["name"]]
        lines.append(f"| {corner['name']} | {volts(run['floor']['floor_v'])} "
                     f"| {volts(run['floor']['vdd_release'])} | {run['floor_run']} |")
    lines += [
        "",
        "## Trim: V_TH,HIGH against code",
        "",
        "Transistors, 100 us rise to 3.3 V at each corner's temperature (codes bench, "
        "trim/search.py --sweep); the corner's own code is marked *.",
        "",
        "| Code | " + " | ".join(corner["name"] for corner in corners) + " |",
        "|---|" + "---|" * len(corners)]
    for code in ALL_CODES:
        cells = []
        for corner in corners:
            value = runs[corner["name"]]["codes"][search.code_name(code)]
            mark = "*" if codes[corner["trimset"]] == code else ""
            cells.append(f"{volts(value)}{mark}")
        lines.append(f"| {code:+d} | " + " | ".join(cells) + " |")
    lines += ["", "Runs: " + ", ".join(runs[corner["name"]]["codes_run"] for corner in corners),
              "",
              "## Thresholds before and after trim",
              "",
              "Transistors, thresholds bench, rise and fall to 3.3 V at each corner's "
              "temperature: code 0 (before) and the corner's own code (after). On a 10 us "
              "rise the release comes after VDD has reached 3.3 V, so V_TH,HIGH is VDD "
              "there.",
              "",
              "| Corner | Code | Ramp | V_TH,HIGH (V) | V_TH,LOW (V) | H (V) | Run |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for trimmed in (False, True):
            code = codes[corner["trimset"]] if trimmed else 0
            for ramp in THRESHOLD_RAMPS:
                point = runs[corner["name"]]["thresholds"][(trimmed, ramp)]
                lines.append(f"| {corner['name']} | {code:+d} | {ramp_text(ramp)} "
                             f"| {volts(point['vth_high_trimmed'])} "
                             f"| {volts(point['vth_low_trimmed'])} "
                             f"| {volts(point['hyst_trimmed'])} | {point['run']} |")
    lines += ["",
              "## Model against transistors at tt",
              "",
              f"tt's own code {codes[corners_by(corners)['tt']['trimset']]:+d}, rise and "
              f"fall to 3.3 V. Transistor runs: ramp bench ({ramp_log}).",
              "",
              "| Ramp | V_TH,HIGH model | transistors | V_TH,LOW model | transistors "
              "| t_filter model (us) | transistors | t_hold model (us) | transistors | Run |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    tt = corners_by(corners)["tt"]
    own = codes[tt["trimset"]]
    for ramp in TRANSISTOR_RAMPS:
        model = points[("tt", own, ramp)]
        real = transistors[ramp]
        if "failure" in model:
            model = {name: None for name in FIGURES}
        lines.append(f"| {ramp_text(ramp)} | {volts(model['vth_high'])} | {volts(real['vth_high'])} "
                     f"| {volts(model['vth_low'])} | {volts(real['vth_low'])} "
                     f"| {micro(model['t_filter'])} | {micro(real['t_filter'])} "
                     f"| {micro(model['t_hold'])} | {micro(real['t_hold'])} | {real['run']} |")
    lines += ["",
              "A dash on the transistors is a measure that found no crossing: on rises of "
              "100 ns and less detb never falls through VDD/2 before nbias settles, and on "
              "falls of 100 ns and less por_n follows VDD to 0 V without crossing VDD/2.",
              "",
              "## Model over every ramp",
              ""]
    for corner in corners:
        run = runs[corner["name"]]
        lines += [f"### {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C",
                  "",
                  f"Parameters: {Path(run['params']).relative_to(ROOT)}; the model bench "
                  f"there gave V_TH,HIGH {volts(run['bench']['vth_high_model'])} V (model) "
                  f"against {volts(run['bench']['vth_high_transistors'])} V (transistors) "
                  f"at code {int(run['bench']['code']):+d} on a 100 us rise, "
                  f"{run['bench']['vth_high_error_mv']:.1f} mV apart.",
                  "",
                  "| Code | Ramp | V_TH,HIGH (V) | V_TH,LOW (V) | t_filter (us) | t_hold (us) |",
                  "|---|---|---|---|---|---|"]
        own = codes[corner["trimset"]]
        for code in sorted(set(CODES) | {own}):
            for ramp in RAMPS:
                point = points[(corner["name"], code, ramp)]
                label = f"{code:+d}{' (own)' if code == own else ''}"
                if "failure" in point:
                    lines.append(f"| {label} | {ramp_text(ramp)} | {point['failure']} | | | |")
                else:
                    lines.append(f"| {label} | {ramp_text(ramp)} | {volts(point['vth_high'])} "
                                 f"| {volts(point['vth_low'])} | {micro(point['t_filter'])} "
                                 f"| {micro(point['t_hold'])} |")
        lines.append("")
    return "\n".join(lines)


def corners_by(corners):
    return {corner["name"]: corner for corner in corners}


#------------------------------------------------------------------------------
# plot
#------------------------------------------------------------------------------
def plot(corners, codes, points, transistors, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner in corners:
        own = codes[corner["trimset"]]
        name = corner["name"]
        ramps = [ramp for ramp in RAMPS if "failure" not in points[(name, own, ramp)]]
        colour = colours.get(name, "black")
        left.plot(ramps, [points[(name, own, r)]["vth_high"] for r in ramps], "-",
                  color=colour, label=f"{name} model")
        left.plot(ramps, [points[(name, own, r)]["vth_low"] for r in ramps], "--",
                  color=colour)
        holds = [(r, points[(name, own, r)]["t_hold"]) for r in ramps
                 if points[(name, own, r)]["t_hold"] is not None and r <= 1e-5]
        right.plot([r for r, _ in holds], [h * 1e6 for _, h in holds], "-o", color=colour,
                   markersize=3, label=f"{name} model")
    ramps = sorted(transistors)
    left.plot(ramps, [transistors[r]["vth_high"] for r in ramps], "ko", markersize=4,
              label="tt transistors")
    low = [r for r in ramps if transistors[r]["vth_low"] is not None]
    left.plot(low, [transistors[r]["vth_low"] for r in low], "kx", markersize=5)
    holds = [r for r in ramps if r <= 1e-5 and transistors[r]["t_hold"] is not None]
    right.plot(holds, [transistors[r]["t_hold"] * 1e6 for r in holds], "ks", markersize=4,
               label="tt transistors")
    right.axhline(0.5, color="grey", linewidth=0.8)
    for axis in (left, right):
        axis.set_xscale("log")
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_xlabel("ramp time, 0 V to VDD (s)")
    left.set_ylabel("VDD at release (-) and assertion (--) (V)")
    left.set_title("Thresholds against ramp, own code", fontsize=9)
    right.set_ylabel("reset held after VDD = 3.0 V (us)")
    right.set_title("Prolonged reset against rise time", fontsize=9)
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(arguments)
    start = datetime.datetime.now(datetime.timezone.utc)
    try:
        corners = read_corners()
        codes = search.read_record()
        for corner in corners:
            if corner["trimset"] not in codes:
                raise SweepError(f"no code for trimset {corner['trimset']}")
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            ramp_job = pool.submit(transistor_ramps, options.signoff)
            corner_jobs = {corner["name"]: pool.submit(corner_runs, options.signoff, corner)
                           for corner in corners}
            runs = {name: job.result() for name, job in corner_jobs.items()}
            transistors, ramp_log = ramp_job.result()
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        binary = bench.compile_model(ROOT / OUT)
        points = model_sweep(binary, runs, corners, codes, options.jobs)
    except (SweepError, bench.BenchError, OSError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    when = start.strftime("%Y-%m-%d %H:%M UTC")
    RECORD.write_text(record_text(corners, codes, runs, points, transistors, ramp_log, when))
    plot(corners, codes, points, transistors)
    failures = sum("failure" in point for point in points.values())
    print(f"wrote {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}: "
          f"{len(points)} model points, {failures} without a release")
    return 0


if __name__ == "__main__":
    sys.exit(main())
