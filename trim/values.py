#------------------------------------------------------------------------------
# values.py   Figures of signoff sim runs, read and judged
#------------------------------------------------------------------------------
import csv
import math
import re
import subprocess
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class ValuesError(Exception):
    """A run that left no figures, or figures that cannot be read."""


#------------------------------------------------------------------------------
# values.csv
#------------------------------------------------------------------------------
def netlist_of(config):
    """Netlist that a configuration's runs simulate: the extraction where regard has a layout."""
    try:
        library = tomllib.loads(Path(config).read_text()).get("library", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValuesError(f"{config}: {error}") from None
    return "extracted layout" if library.get("layout") else "schematic"


def read_values(path):
    """Rows of a values.csv: dicts of row, where, value (float), unit, netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"no figures: {path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: header is not {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER) or not NUMBER.fullmatch(fields[2]):
            raise ValuesError(f"{path}, line {number}: garbled: {','.join(fields)}")
        entry = dict(zip(HEADER, fields))
        entry["value"] = float(fields[2])
        values.append(entry)
    if not values:
        raise ValuesError(f"{path}: no figures")
    return values


def parse_where(where):
    """Corner, conditions and sample of a run's place, as signoff writes it:
    'tt code=0.0 temp=27.0 tramp=0.0001 vdd=3.3 sample 4'."""
    words = where.split()
    if not words:
        raise ValuesError("a figure with no place")
    corner, conditions, sample = words[0], {}, None
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise ValuesError(f"garbled sample in {where!r}")
        sample, rest = int(rest[-1]), rest[:-2]
    for word in rest:
        name, equals, value = word.partition("=")
        if not equals or not NUMBER.fullmatch(value):
            raise ValuesError(f"garbled condition {word!r} in {where!r}")
        conditions[name] = float(value)
    return corner, conditions, sample


def run_folder(out, bench, where):
    """The folder of the run that gave a figure; it must exist."""
    folder = Path(out, "spec", bench, where.replace(" ", "_").replace("=", "_"))
    if not folder.is_dir():
        raise ValuesError(f"no run folder {folder}")
    return folder


def signoff_sim(signoff, config, benches, out, options, log):
    """signoff sim of benches into their own folder; the output goes to log."""
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    benches = [benches] if isinstance(benches, str) else list(benches)
    command = [signoff, "sim", str(config), *benches, "--out", str(out),
               *options]
    with open(log, "w") as stream:
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    return Path(out, "spec", "values.csv")


#------------------------------------------------------------------------------
# judgement
#------------------------------------------------------------------------------
def margin(value, window):
    """Distance inside a (least, greatest) window, negative outside; None is open."""
    low, high = window
    margins = [value - low] if low is not None else []
    margins += [high - value] if high is not None else []
    return min(margins)


def inside(value, window):
    return margin(value, window) >= 0


def worst(values, window):
    """The value nearest to leaving the window, or furthest outside."""
    if not values:
        raise ValuesError("no value to judge")
    return min(values, key=lambda value: margin(value, window))


def window_text(window, unit="V"):
    low, high = window
    if high is None:
        return f"at least {low:.2f} {unit}"
    if low is None:
        return f"at most {high:.2f} {unit}"
    return f"{low:.2f}-{high:.2f} {unit}"


def statistics(values):
    """Mean, sample standard deviation, least and greatest."""
    values = list(values)
    if len(values) < 2:
        raise ValuesError(f"{len(values)} values give no standard deviation")
    if not all(math.isfinite(value) for value in values):
        raise ValuesError("a value is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values)
                      / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma,
            "least": min(values), "greatest": max(values)}
