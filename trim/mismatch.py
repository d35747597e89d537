#------------------------------------------------------------------------------
# mismatch.py   Mismatch of the untrimmed thresholds and the fast-ramp hold
#------------------------------------------------------------------------------
"""Mismatch samples of REGARD and the trim reach they call for.

trim/mismatch.toml runs the thresholds untrimmed at tt and the fast-ramp hold at
ff_hot, each sample with a fixed seed. trim/mismatch.md gives their statistics and
sets the trim reach at each pairing (15 steps, from trim/crossings.md) against the
pairings' untrimmed spread plus 4 sigma of the untrimmed V_TH,HIGH.
"""
import argparse
import datetime
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from values import (NUMBER, ValuesError, netlist_of, parse_where,  # noqa: E402
                    read_values, run_folder, signoff_sim, statistics)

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


def gather_samples(entries, counts, out):
    """Row to its sample values and the runs that gave its least and greatest."""
    gathered = {name: {} for name in FIGURES}
    for entry in entries:
        if entry["row"] not in FIGURES:
            continue
        _, _, sample = parse_where(entry["where"])
        if sample is None:
            raise ValuesError(f"{entry['row']}: {entry['where']!r} is no sample")
        if sample in gathered[entry["row"]]:
            raise ValuesError(f"{entry['row']}: sample {sample} given twice")
        gathered[entry["row"]][sample] = entry
    samples = {}
    for name, entries_by_sample in gathered.items():
        if len(entries_by_sample) != counts[name]:
            raise ValuesError(f"{name}: {len(entries_by_sample)} samples, "
                              f"the configuration asks {counts[name]}")
        figures = list(entries_by_sample.values())
        least = min(figures, key=lambda entry: entry["value"])
        greatest = max(figures, key=lambda entry: entry["value"])
        bench = FIGURES[name][0]
        samples[name] = {
            "values": [entry["value"] for entry in figures],
            "unit": figures[0]["unit"],
            "where": re.sub(r" sample \d+$", "", figures[0]["where"]),
            "least_run": str(run_folder(out, bench, least["where"])),
            "greatest_run": str(run_folder(out, bench, greatest["where"]))}
    return samples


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


def report_text(samples, when, reach=None, reach_error=None, netlist="schematic"):
    scale = {"V": (1.0, ".4f"), "ns": (1.0, ".0f")}
    lines = ["# Mismatch",
             "",
             f"Generated by trim/mismatch.py (make mismatch) on {when}; do not "
             "edit. Fixed-seed mismatch samples from trim/mismatch.toml on the "
             f"{netlist}: the thresholds at code 0 at tt and the fast-ramp hold "
             "at ff_hot. Sigma is the sample standard deviation.",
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
    return "\n".join(lines) + "\n"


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

    # samples
    os.chdir(ROOT)
    log = OUT.with_suffix(".log")
    table = signoff_sim(options.signoff, CONFIG.relative_to(ROOT),
                        sorted({bench for bench, _ in FIGURES.values()}),
                        OUT, ["-j", str(options.jobs)], log)
    try:
        samples = gather_samples(read_values(table), sample_counts(), OUT)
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
    REPORT.write_text(report_text(samples, when, reach, reach_error,
                                  netlist_of(CONFIG)))
    print(f"wrote {REPORT.relative_to(ROOT)}")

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
    for failure in failures:
        print(f"mismatch: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
