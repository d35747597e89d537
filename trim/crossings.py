#------------------------------------------------------------------------------
# crossings.py   Thresholds at every pairing, each at its own code
#------------------------------------------------------------------------------
"""Trim search and thresholds at the nine pairings of transistor and resistor corner.

Each pairing of trim/pairings.toml is trimmed at 27 C by trim/search.py, which rewrites
trim/codes.spice, and the thresholds bench then runs at that code over 100 us ramps at
every temperature and supply below. trim/crossings.md records the result.
"""
import argparse
import concurrent.futures
import datetime
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search                                          # noqa: E402
from values import (ValuesError, inside, netlist_of, parse_where,  # noqa: E402
                    read_values, run_folder, signoff_sim, window_text, worst)

ROOT     = search.ROOT
PAIRINGS = ROOT / "trim" / "pairings.toml"
REPORT   = ROOT / "trim" / "crossings.md"
OUT      = Path("build", "crossings")
BENCH    = "thresholds"

TEMPERATURES = (-40, 27, 125)
SUPPLIES     = (3.0, 3.6)
MOST_JOBS    = 6

# rows of trim/pairings.toml and their windows
ROWS = {"pairing_vth_high":   "vth_high",
        "pairing_vth_low":    "vth_low",
        "pairing_hysteresis": "hysteresis"}
WINDOWS = {"vth_high":   (2.60, 2.95),
           "vth_low":    (2.00, 2.45),
           "hysteresis": (0.25, None)}
NAMES = {"vth_high": "V_TH,HIGH", "vth_low": "V_TH,LOW", "hysteresis": "H"}


#------------------------------------------------------------------------------
# figures of one pairing
#------------------------------------------------------------------------------
def read_points(entries, out, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """(temp, vdd) to the three figures and the run folder; every point is needed."""
    points = {}
    for entry in entries:
        if entry["row"] not in ROWS:
            continue
        _, conditions, sample = parse_where(entry["where"])
        if sample is not None or "temp" not in conditions \
                or "vdd" not in conditions:
            raise ValuesError(f"figure of {entry['where']!r} is no point "
                              f"of the sweep")
        key = (conditions["temp"], conditions["vdd"])
        point = points.setdefault(key, {})
        name = ROWS[entry["row"]]
        if name in point:
            raise ValuesError(f"{name} given twice at {entry['where']!r}")
        point[name] = entry["value"]
        point["run"] = str(run_folder(out, BENCH, entry["where"]))

    # every point of the sweep, each with every figure
    for key in [(float(temp), float(vdd)) for temp in temperatures
                for vdd in supplies]:
        missing = [NAMES[name] for name in WINDOWS
                   if name not in points.get(key, {})]
        if missing:
            raise ValuesError(f"no {', '.join(missing)} at {key[0]:g} C, "
                              f"{key[1]:g} V")
    return points


def point_failures(point):
    """Figures of one point outside their windows, as text."""
    return [f"{NAMES[name]} {point[name]:.3f} V outside "
            f"{window_text(WINDOWS[name])}"
            for name in WINDOWS if not inside(point[name], WINDOWS[name])]


def worst_figures(points):
    """Worst of each figure over the points of one pairing."""
    return {name: worst([point[name] for point in points.values()],
                        WINDOWS[name]) for name in WINDOWS}


#------------------------------------------------------------------------------
# runs
#------------------------------------------------------------------------------
def sweep_options(jobs=1):
    return ["--at", "temp=" + ",".join(str(temp) for temp in TEMPERATURES),
            "--at", "vdd=" + ",".join(str(vdd) for vdd in SUPPLIES),
            "--samples", "0", "-j", str(jobs)]


def run_pairing(pairing, signoff):
    """Thresholds of one pairing at its code, read and judged."""
    out = OUT / pairing["name"]
    log = OUT / f"{pairing['name']}.log"
    try:
        table = signoff_sim(signoff, PAIRINGS.relative_to(ROOT), BENCH, out,
                            ["--corner", pairing["name"], *sweep_options()],
                            log)
        pairing["points"] = read_points(read_values(table), out)
    except ValuesError as error:
        pairing["failure"] = f"{error}; see {log}"
    return pairing


def pairings_of(results):
    """The pairings of trim/pairings.toml with their trimset's search."""
    by_trimset = {result["trimset"]: result for result in results}
    pairings = []
    for corner in search.read_corners(PAIRINGS):
        result = by_trimset[corner["trimset"]]
        pairing = {"name": corner["corner"], "trimset": corner["trimset"],
                   "pairing": search.pairing_text(corner),
                   "code": result["code"], "step": result.get("step"),
                   "untrimmed": result.get("vth_high_untrimmed"),
                   "search_run": result["run"], "points": {}}
        if result["code"] is None:
            pairing["failure"] = f"no code: {result['failure']}"
        pairings.append(pairing)
    return pairings


#------------------------------------------------------------------------------
# report
#------------------------------------------------------------------------------
def number(value, scale=1.0, form=".3f"):
    return "-" if value is None else f"{value * scale:{form}}"


def pairing_verdict(pairing):
    if pairing.get("failure"):
        return f"failed, {pairing['failure']}"
    outside = sum(bool(point_failures(point))
                  for point in pairing["points"].values())
    return ("met" if not outside else
            f"failed, {outside} of {len(pairing['points'])} points outside")


def report_text(pairings, when, netlist="schematic"):
    lines = ["# Crossings",
             "",
             f"Generated by trim/crossings.py (make crossings) on {when}; do not "
             "edit. Each pairing of transistor corner and resistor corner "
             "(the capacitors follow the resistors) is trimmed at 27 C by "
             "trim/search.py, and the thresholds bench then runs at the code "
             f"found there, over 100 us ramps on the {netlist} at "
             + ", ".join(f"{temp}" for temp in TEMPERATURES) + " C and "
             + " and ".join(f"{vdd}" for vdd in SUPPLIES) + " V. "
             f"V_TH,HIGH must lie in {window_text(WINDOWS['vth_high'])}, "
             f"V_TH,LOW in {window_text(WINDOWS['vth_low'])}, and H must be "
             f"{window_text(WINDOWS['hysteresis'])}. The step is V_TH,HIGH "
             "one code lower less that at the code, from the search's rises "
             "to 3.3 V at 27 C (at the end of the range where no code "
             "brackets 2.78 V).",
             "",
             "## 1 Pairings",
             "",
             "The worst figures of each pairing are taken over its six points.",
             "",
             "| Pairing | Process, res, cap | Trimset | Code "
             "| V_TH,HIGH code 0 (V) | Step (mV) | Worst V_TH,HIGH (V) "
             "| Worst V_TH,LOW (V) | Least H (V) | Verdict | Search run |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for pairing in pairings:
        code = "none" if pairing["code"] is None else f"{pairing['code']:+d}"
        figures = (worst_figures(pairing["points"]) if pairing["points"]
                   else dict.fromkeys(WINDOWS))
        lines.append(f"| {pairing['name']} | {pairing['pairing']} "
                     f"| {pairing['trimset']} | {code} "
                     f"| {number(pairing['untrimmed'])} "
                     f"| {number(pairing['step'], 1e3, '.1f')} "
                     f"| {number(figures['vth_high'])} "
                     f"| {number(figures['vth_low'])} "
                     f"| {number(figures['hysteresis'])} "
                     f"| {pairing_verdict(pairing)} | {pairing['search_run']} |")

    lines += ["",
              "## 2 Points",
              "",
              "Every point of every pairing that has a code is listed with "
              "the run that gave it.",
              "",
              "| Pairing | Temp (C) | VDD (V) | Code | Step (mV) | V_TH,HIGH (V) "
              "| V_TH,LOW (V) | H (V) | Verdict | Run |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for pairing in pairings:
        for (temp, vdd), point in sorted(pairing["points"].items()):
            failures = point_failures(point)
            lines.append(f"| {pairing['name']} | {temp:g} | {vdd:g} "
                         f"| {pairing['code']:+d} "
                         f"| {number(pairing['step'], 1e3, '.1f')} "
                         f"| {point['vth_high']:.3f} | {point['vth_low']:.3f} "
                         f"| {point['hysteresis']:.3f} "
                         f"| {'; '.join(failures) or 'met'} | {point['run']} |")

    passed = sum(pairing_verdict(pairing) == "met" for pairing in pairings)
    lines += ["", f"{passed} of {len(pairings)} pairings meet every window "
              "at every point."]
    return "\n".join(lines) + "\n"


def failed(pairings):
    return [pairing for pairing in pairings
            if pairing_verdict(pairing) != "met"]


#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS,
                        help=f"ngspice processes at a time, at most {MOST_JOBS}")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie in 1..{MOST_JOBS}")

    # trim search over every configuration and the pairings
    try:
        results = search.search(options.signoff, options.jobs,
                                [*search.signoff_configs(), PAIRINGS])
    except (ValueError, KeyError, OSError) as error:
        print(f"crossings: {error}; nothing run", file=sys.stderr)
        return 2
    for result in results:
        print(search.summary(result))

    # thresholds at each pairing's code
    pairings = pairings_of(results)
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        list(pool.map(lambda pairing: run_pairing(pairing, options.signoff),
                      [pairing for pairing in pairings
                       if not pairing.get("failure")]))

    when = datetime.datetime.now(datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")
    REPORT.write_text(report_text(pairings, when, netlist_of(PAIRINGS)))
    for pairing in pairings:
        print(f"{pairing['name']:7s} {pairing_verdict(pairing)}")
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 1 if failed(pairings) else 0


if __name__ == "__main__":
    sys.exit(main())
