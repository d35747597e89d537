#------------------------------------------------------------------------------
# mismatch.py   Mismatch of thresholds, fast-ramp hold and brown-out pulse
#------------------------------------------------------------------------------
"""Mismatch samples of REGARD and the trim reach they call for.

trim/mismatch.toml runs the thresholds untrimmed at tt, the fast-ramp hold at
ff_hot and the brown-out pulse at two crossings, each sample with a fixed seed.
trim/mismatch.md gives their statistics, sets the trim reach at each pairing (15
steps, from trim/crossings.md) against the pairings' untrimmed spread plus 4 sigma
of the untrimmed V_TH,HIGH, and judges every set of pulse samples, and its mean
with 3 sigma either side, against the pulse's window.
"""
import argparse
import datetime
import itertools
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search                                                 # noqa: E402
from values import (NUMBER, ValuesError, inside, netlist_of,  # noqa: E402
                    parse_where, read_values, run_folder, signoff_sim,
                    statistics, window_text)

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "trim" / "mismatch.toml"
CROSSINGS = ROOT / "trim" / "crossings.md"
REPORT    = ROOT / "trim" / "mismatch.md"
OUT       = Path("build", "mismatch")
MOST_JOBS = 6

# rows of trim/mismatch.toml, in the report's order
FIGURES = {"untrimmed_vth_high":      ("thresholds", "V_TH,HIGH untrimmed"),
           "untrimmed_vth_low":       ("thresholds", "V_TH,LOW untrimmed"),
           "untrimmed_hysteresis":    ("thresholds", "H untrimmed"),
           "fast_ramp_hold_mismatch": ("fastramp",   "fast-ramp hold")}
# rows of the brown-out pulse, each a set of samples at every combination of its at
PULSES       = ["bo_pulse_ss_hot_bcs", "bo_pulse_ff_cold_wcs"]
PULSE_BENCH  = "brownout"
PULSE_SIGMAS = 3
HOLD_LEAST = 500        # ns, locked row fast_ramp_hold
TARGET     = 2.78       # V, the search's target
LOWEST     = -8
HIGHEST    = 7
STEPS      = HIGHEST - LOWEST
SIGMAS     = 4


#------------------------------------------------------------------------------
# samples
#------------------------------------------------------------------------------
def sample_counts(config=None):
    """Row to its number of samples, from the configuration."""
    rows = tomllib.loads(Path(config or CONFIG).read_text()).get("spec", [])
    return {row["name"]: row["samples"] for row in rows if "samples" in row}


def pulse_places(config=None):
    """Pulse row to its window and its places, (corner, conditions) for every
    combination of its at lists, in the configuration's order."""
    settings = tomllib.loads(Path(config or CONFIG).read_text())
    rows = {row["name"]: row for row in settings.get("spec", [])}
    places = {}
    for name in PULSES:
        row = rows[name]
        corners = row.get("corners") or [corner["name"]
                                         for corner in settings["corner"]]
        lists = {key: value if isinstance(value, list) else [value]
                 for key, value in row.get("at", {}).items()}
        places[name] = {
            "window": (row.get("min"), row.get("max")),
            "places": [(corner, {key: float(value) for key, value in
                                 zip(lists, combination)})
                       for corner in corners
                       for combination in itertools.product(*lists.values())]}
    return places


def group_samples(entries, rows):
    """Row to its places, each the sample number to its entry."""
    gathered = {name: {} for name in rows}
    for entry in entries:
        if entry["row"] not in rows:
            continue
        _, _, sample = parse_where(entry["where"])
        if sample is None:
            raise ValuesError(f"{entry['row']}: {entry['where']!r} is no sample")
        place = re.sub(r" sample \d+$", "", entry["where"])
        samples = gathered[entry["row"]].setdefault(place, {})
        if sample in samples:
            raise ValuesError(f"{entry['row']}: sample {sample} given twice")
        samples[sample] = entry
    return gathered


def sample_set(name, bench, entries_by_sample, count, out):
    """Sample values of one place and the runs that gave its least and greatest."""
    if len(entries_by_sample) != count:
        raise ValuesError(f"{name}: {len(entries_by_sample)} samples, "
                          f"the configuration asks {count}")
    figures = list(entries_by_sample.values())
    least = min(figures, key=lambda entry: entry["value"])
    greatest = max(figures, key=lambda entry: entry["value"])
    return {"values": [entry["value"] for entry in figures],
            "unit": figures[0]["unit"],
            "where": re.sub(r" sample \d+$", "", figures[0]["where"]),
            "least_run": str(run_folder(out, bench, least["where"])),
            "greatest_run": str(run_folder(out, bench, greatest["where"]))}


def gather_samples(entries, counts, out):
    """Row to its sample values and the runs that gave its least and greatest."""
    samples = {}
    for name, places in group_samples(entries, FIGURES).items():
        if len(places) > 1:
            raise ValuesError(f"{name}: samples at {len(places)} places")
        samples[name] = sample_set(name, FIGURES[name][0],
                                   next(iter(places.values()), {}),
                                   counts[name], out)
    return samples


def gather_pulses(entries, counts, places, out):
    """Pulse row to its sets of samples, one at each of its places, in order."""
    pulses = {}
    for name, found in group_samples(entries, PULSES).items():
        wanted = places[name]["places"]
        keyed = {}
        for place, entries_by_sample in found.items():
            corner, conditions, _ = parse_where(place)
            if (corner, conditions) not in wanted:
                raise ValuesError(f"{name}: samples at {place!r}, which the "
                                  "configuration does not ask")
            keyed[wanted.index((corner, conditions))] = sample_set(
                name, PULSE_BENCH, entries_by_sample, counts[name], out)
        for index, (corner, conditions) in enumerate(wanted):
            if index not in keyed:
                raise ValuesError(f"{name}: no samples at {corner} "
                                  + " ".join(f"{key}={value:g}" for key, value
                                             in sorted(conditions.items())))
        pulses[name] = [keyed[index] for index in range(len(wanted))]
    return pulses


def pulse_verdict(values, window, sigmas=PULSE_SIGMAS):
    """Statistics of one set, its mean with sigmas either side, and what of it
    leaves the window."""
    figures = statistics(values)
    figures["low_end"] = figures["mean"] - sigmas * figures["sigma"]
    figures["high_end"] = figures["mean"] + sigmas * figures["sigma"]
    outside = [value for value in values if not inside(value, window)]
    figures["failures"] = []
    if outside:
        figures["failures"].append(
            f"{len(outside)} of {len(values)} samples outside "
            f"{window_text(window, 'us')} ({', '.join(f'{value:.2f}' for value in outside)})")
    if not (inside(figures["low_end"], window) and inside(figures["high_end"], window)):
        figures["failures"].append(
            f"the mean with {sigmas} sigma either side, {figures['low_end']:.2f}"
            f"-{figures['high_end']:.2f} us, leaves {window_text(window, 'us')}")
    return figures


def record_codes(config=None, record=None):
    """Corner to the code that the trim record gives its trimset."""
    codes = search.read_record(record or search.RECORD)
    corners = tomllib.loads(Path(config or CONFIG).read_text())["corner"]
    return {corner["name"]: codes.get(corner.get("params", {}).get("trimset"))
            for corner in corners}


def pulse_table(pulses, places, codes):
    """One line for each set of pulse samples, with its verdict; and what is
    wrong with the sets as a whole."""
    lines, failures = [], []
    for name, sets in pulses.items():
        window = places[name]["window"]
        found = set()
        for (corner, conditions), sample in zip(places[name]["places"], sets):
            code = conditions.get("code", codes.get(corner))
            found.add((corner, code))
            figures = pulse_verdict(sample["values"], window)
            lines.append({"corner": corner, "vdd": conditions.get("vdd"),
                          "code": code, "recorded": code == codes.get(corner),
                          "window": window, "sample": sample, "figures": figures})
            failures += [f"bo_pulse at {corner}, {conditions.get('vdd'):g} V, "
                         f"code {code:+.0f}: {failure}"
                         for failure in figures["failures"]]
        failures += [f"{name}: no samples at {corner}'s code in the trim record "
                     f"({codes.get(corner)})"
                     for corner in dict.fromkeys(corner for corner, _ in
                                                 places[name]["places"])
                     if (corner, codes.get(corner)) not in found]
    return lines, failures


#------------------------------------------------------------------------------
# pairings from trim/crossings.md
#------------------------------------------------------------------------------
PAIRING_HEADER = "| Pairing | Process, res, cap | Trimset | Code"


def read_pairings(path=None):
    """Pairing to its untrimmed V_TH,HIGH (V) and step (V), None where not known."""
    path = Path(path or CROSSINGS)
    if not path.is_file():
        raise ValuesError(f"no pairings: {path} is missing; run make crossings")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith(PAIRING_HEADER)]
    if len(starts) != 1:
        raise ValuesError(f"{path}: no table of pairings")
    columns = [cell.strip() for cell in lines[starts[0]].strip("|").split("|")]
    try:
        untrimmed_at = columns.index("V_TH,HIGH code 0 (V)")
        step_at = columns.index("Step (mV)")
    except ValueError:
        raise ValuesError(f"{path}: the table of pairings lacks a column") \
            from None

    pairings = {}
    for line in lines[starts[0] + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(columns):
            raise ValuesError(f"{path}: garbled row: {line}")
        figures = []
        for text, scale in ((cells[untrimmed_at], 1.0), (cells[step_at], 1e-3)):
            if text == "-":
                figures.append(None)
            elif NUMBER.fullmatch(text):
                figures.append(float(text) * scale)
            else:
                raise ValuesError(f"{path}: garbled figure {text!r}: {line}")
        pairings[cells[0]] = {"untrimmed": figures[0], "step": figures[1]}
    if not pairings:
        raise ValuesError(f"{path}: the table of pairings is empty")
    return pairings


def reach_table(pairings, sigma):
    """Each pairing's codes against the untrimmed spread and 4 sigma.

    Fifteen steps must span the pairings' spread plus 4 sigma. At one pairing,
    +7 must bring the highest die (untrimmed plus 4 sigma) down to the target,
    and -8 must leave the lowest die (less 4 sigma) above it.
    """
    known = [pairing["untrimmed"] for pairing in pairings.values()
             if pairing["untrimmed"] is not None]
    if len(known) != len(pairings):
        raise ValuesError("a pairing has no untrimmed V_TH,HIGH, so the "
                          "spread is not known")
    spread = max(known) - min(known)
    need = spread + SIGMAS * sigma
    rows = []
    for name, pairing in pairings.items():
        step = pairing["step"]
        row = {"name": name, "step": step, "need": need,
               "down": pairing["untrimmed"] + SIGMAS * sigma - TARGET,
               "up": TARGET - (pairing["untrimmed"] - SIGMAS * sigma),
               "reach": None, "short": ["no step"]}
        if step is not None:
            row["reach"] = STEPS * step
            row["short"] = [what for what, short in (
                ("span", row["reach"] < need),
                ("code +7", row["down"] > HIGHEST * step),
                ("code -8", row["up"] >= -LOWEST * step)) if short]
        rows.append(row)
    return spread, need, rows


#------------------------------------------------------------------------------
# report
#------------------------------------------------------------------------------
def millivolts(value):
    return "-" if value is None else f"{value * 1e3:.1f}"


def report_text(samples, when, reach=None, reach_error=None, netlist="schematic",
                pulse_lines=None):
    scale = {"V": (1.0, ".4f"), "ns": (1.0, ".0f")}
    lines = ["# Mismatch",
             "",
             f"Generated by trim/mismatch.py (make mismatch) on {when}; do not "
             "edit. Fixed-seed mismatch samples from trim/mismatch.toml on the "
             f"{netlist}: the thresholds at code 0 at tt, the fast-ramp hold "
             "at ff_hot and the brown-out pulse at two crossings. Sigma is the "
             "sample standard deviation.",
             "",
             "## 1 Samples",
             "",
             "Each figure is given with the runs of its least and greatest "
             "sample.",
             "",
             "| Figure | Where | Samples | Mean | Sigma | Least | Greatest "
             "| Unit | Least run | Greatest run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, (_, title) in FIGURES.items():
        sample = samples[name]
        figures = statistics(sample["values"])
        _, form = scale.get(sample["unit"], (1.0, ".4g"))
        lines.append(f"| {title} | {sample['where']} | {figures['count']} "
                     f"| {figures['mean']:{form}} | {figures['sigma']:{form}} "
                     f"| {figures['least']:{form}} "
                     f"| {figures['greatest']:{form}} | {sample['unit']} "
                     f"| {sample['least_run']} | {sample['greatest_run']} |")

    lines += ["", "## 2 Trim reach", ""]
    if reach_error:
        lines.append(f"The calculation was not made: {reach_error}.")
    else:
        spread, need, rows = reach
        sigma = statistics(samples["untrimmed_vth_high"]["values"])["sigma"]
        lines += [f"The pairings' untrimmed V_TH,HIGH at 27 C (trim/crossings.md) "
                  f"spans {spread * 1e3:.1f} mV, and {SIGMAS} sigma of the "
                  f"untrimmed V_TH,HIGH add {SIGMAS * sigma * 1e3:.1f} mV, so "
                  f"the {STEPS} steps of codes {LOWEST}..+{HIGHEST} must span "
                  f"{need * 1e3:.1f} mV. At each pairing, code +{HIGHEST} must "
                  f"also lower the highest die (untrimmed plus {SIGMAS} sigma) "
                  f"to {TARGET} V, and code {LOWEST} must leave the lowest die "
                  f"(less {SIGMAS} sigma) above it.",
                  "",
                  "| Pairing | Step (mV) | Reach (mV) | Span needed (mV) "
                  f"| Lowering needed (mV) | +{HIGHEST} steps (mV) "
                  f"| Raising needed (mV) | {-LOWEST} steps (mV) | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            step = row["step"]
            lines.append(
                f"| {row['name']} | {millivolts(step)} "
                f"| {millivolts(row['reach'])} | {millivolts(row['need'])} "
                f"| {millivolts(row['down'])} "
                f"| {millivolts(None if step is None else HIGHEST * step)} "
                f"| {millivolts(row['up'])} "
                f"| {millivolts(None if step is None else -LOWEST * step)} "
                f"| {'met' if not row['short'] else 'short: ' + ', '.join(row['short'])} |")

    if pulse_lines is not None:
        windows = sorted({window_text(line["window"], "us") for line in pulse_lines})
        lines += ["", "## 3 Brown-out pulse", "",
                  "The reset pulse after the reference dip (the brownout bench's "
                  "first run alone) is sampled at the crossings with the "
                  "shortest and longest run-down, at the pairing's code in the "
                  "trim record and at the next lower code, which gives the "
                  f"longer pulse. Every sample, and the mean with {PULSE_SIGMAS} "
                  f"sigma either side, must lie within {' or '.join(windows)}.",
                  "",
                  f"| Corner | VDD (V) | Code | Samples | Mean (us) | Sigma (us) "
                  f"| Least (us) | Greatest (us) | Mean - {PULSE_SIGMAS} sigma (us) "
                  f"| Mean + {PULSE_SIGMAS} sigma (us) | Verdict | Least run "
                  "| Greatest run |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for line in pulse_lines:
            figures, sample = line["figures"], line["sample"]
            code = f"{line['code']:+.0f}" + " (trim record)" * line["recorded"]
            verdict = "; ".join(figures["failures"]) or "met"
            lines.append(
                f"| {line['corner']} | {line['vdd']:g} | {code} | {figures['count']} "
                + " ".join(f"| {figures[key]:.2f}" for key in
                           ("mean", "sigma", "least", "greatest", "low_end", "high_end"))
                + f" | {verdict} | {sample['least_run']} | {sample['greatest_run']} |")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS,
                        help=f"ngspice processes at a time, at most {MOST_JOBS}")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic even where there is a layout")
    parser.add_argument("--samples", type=int,
                        help="this many samples of every set, in place of the "
                        "configuration's; the report goes to build/mismatch.md")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie in 1..{MOST_JOBS}")
    if options.samples is not None and options.samples < 2:
        parser.error("--samples must be 2 or more")

    # samples
    os.chdir(ROOT)
    log = OUT.with_suffix(".log")
    extra = ["-j", str(options.jobs)] + ["--schematic"] * options.schematic
    counts = sample_counts()
    if options.samples:
        extra += ["--samples", str(options.samples)]
        counts = {name: options.samples for name in counts}
    benches = sorted({bench for bench, _ in FIGURES.values()} | {PULSE_BENCH})
    table = signoff_sim(options.signoff, CONFIG.relative_to(ROOT), benches,
                        OUT, extra, log)
    places = pulse_places()
    try:
        entries = read_values(table)
        samples = gather_samples(entries, counts, OUT)
        pulses = gather_pulses(entries, counts, places, OUT)
        pulse_lines, pulse_failures = pulse_table(pulses, places, record_codes())
    except ValuesError as error:
        print(f"mismatch: {error}; see {log}", file=sys.stderr)
        return 1

    # reach against spread
    reach, reach_error = None, None
    try:
        sigma = statistics(samples["untrimmed_vth_high"]["values"])["sigma"]
        reach = reach_table(read_pairings(), sigma)
    except ValuesError as error:
        reach_error = str(error)

    when = datetime.datetime.now(datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")
    # A trial with fewer samples leaves the record alone.
    netlist = "schematic" if options.schematic else netlist_of(CONFIG)
    report = OUT.with_suffix(".md") if options.samples else REPORT
    report.write_text(report_text(samples, when, reach, reach_error, netlist,
                                  pulse_lines))
    shown = os.path.relpath(report)
    print(f"wrote {shown}")

    # verdict
    holds = samples["fast_ramp_hold_mismatch"]["values"]
    failures = []
    if min(holds) < HOLD_LEAST:
        failures.append(f"a fast-ramp hold of {min(holds):.0f} ns is below "
                        f"{HOLD_LEAST} ns")
    if reach_error:
        failures.append(f"no reach calculation: {reach_error}")
    elif any(row["short"] for row in reach[2]):
        failures.append("the trim reach falls short at "
                        + ", ".join(row["name"] for row in reach[2]
                                    if row["short"]))
    failures += pulse_failures
    for failure in failures:
        print(f"mismatch: {failure}", file=sys.stderr)
    if failures:
        print(f"mismatch: FAILED, {len(failures)} findings; see {shown}",
              file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
