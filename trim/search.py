#------------------------------------------------------------------------------
# search.py   Binary search of the trim code at each corner
#------------------------------------------------------------------------------
"""Binary search of the REGARD trim code, and the trim record it writes.

A higher code gives a lower release threshold. Each rise goes from 0 to 2.78 V in
100 us and is judged at the ramp's end, so the code found trims the filter delay
as well as the threshold.

Code c brackets 2.78 V when a rise at c releases by the ramp's end and a rise at
c - 1 does not. Only -7..+7 can bracket, as -8 has no code below it, so there is
no bracket when +7 does not release or when -8 releases. Four rises locate c
among -7..+7 or find that +7 does not release; a fifth rise, at -8, is needed
only when they end at -7.
"""
import argparse
import concurrent.futures
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.spice"
RECORD  = ROOT / "trim" / "codes.spice"
TABLE   = ROOT / "trim" / "record.md"
CONFIG  = "signoff/regard.toml"
RESULT  = "trim.json"
SPICE   = ["ngspice", "-b"]

# search conditions
TARGET      = 2.78      # V, release target at the ramp's end
RAMP        = 100e-6    # s, every rise
HOLD        = 20e-6     # s, after the rise to vdd, as in the thresholds bench
VDD_START   = 0.1       # V, crossings count once VDD has passed this
TEMPERATURE = 27        # C, production trim
LOWEST      = -8
HIGHEST     = 7
MOST_JOBS   = 3         # corners at a time

RULE = "*" + "-" * 78


class SimulationError(Exception):
    """A run that failed, left no log, logged an error or lacks a measure."""


class NoBracket(Exception):
    """No code in range releases within one step below the target."""


#------------------------------------------------------------------------------
# codes and pins
#------------------------------------------------------------------------------
def code_bits(code):
    """Pins (trim3, trim2, trim1, trim0) for a code, two's complement."""
    if not LOWEST <= code <= HIGHEST or code != int(code):
        raise ValueError(f"trim code {code} outside {LOWEST}..{HIGHEST}")
    word = code & 0xF
    return tuple((word >> bit) & 1 for bit in (3, 2, 1, 0))


def bits_text(code):
    return "".join(str(bit) for bit in code_bits(code))


#------------------------------------------------------------------------------
# decision
#------------------------------------------------------------------------------
def find_code(released, lowest=LOWEST, highest=HIGHEST):
    """Lowest code that releases, proven to bracket the target.

    released(code) runs one rise and says whether por_n was released by
    the ramp's end. Returns (code, rises), rises being [(code, released)]
    in the order run. Raises NoBracket at either end of the range.
    """
    rises = []

    def judge(code):
        outcome = bool(released(code))
        rises.append((code, outcome))
        return outcome

    # lowest releasing code among lowest+1..highest, highest+1 for none
    low, high = lowest + 1, highest + 1
    while low < high:
        middle = (low + high) // 2
        if judge(middle):
            high = middle
        else:
            low = middle + 1

    # ends of the range
    if low > highest:
        raise NoBracket(f"code {highest:+d} does not release by {TARGET} V: "
                        f"the threshold is above it at the lowest setting")
    if low == lowest + 1 and judge(lowest):
        raise NoBracket(f"code {lowest:+d} releases by {TARGET} V: the "
                        f"threshold is at or below it at the highest setting")
    return low, rises


def is_released(measures):
    """por_n above half of VDD at the pin, at the ramp's end."""
    return measures["por_end"] > measures["half_end"]


#------------------------------------------------------------------------------
# ngspice logs
#------------------------------------------------------------------------------
ERROR_LINE = re.compile(r"^\s*error\b|\bfailed\b|\bfatal\b|\baborted\b"
                        r"|simulation interrupted|timestep too small"
                        r"|cannot compute|expression err", re.IGNORECASE)
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def read_measures(text, names):
    """The named measures of a log as floats; each must appear once."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise SimulationError(f"measure {name} printed twice")
        if not NUMBER.fullmatch(value):
            raise SimulationError(f"garbled measure line: {line.strip()}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no measure " + ", ".join(missing))
    return found


def read_log(path, names):
    """Measures of an ngspice log, refusing a missing log or an error."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no ngspice log {path}")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"{path.name}: {line.strip()}")
    try:
        return read_measures(text, names)
    except SimulationError as error:
        raise SimulationError(f"{path.name}: {error}") from None


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def deck_head(title, header, netlist, code):
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".param code = {code}\n")


# supply through the benches' harness
def deck_circuit(source):
    return ("\n* supply\n"
            f"VSRC    src   0     {source}\n"
            f".include {HARNESS}\n")


def search_deck(header, netlist, code):
    """Rise to the target, stopped and judged at the ramp's end."""
    return (deck_head(f"rise to {TARGET} V at code {code}, judged at its end",
                      header, netlist, code)
            + deck_circuit(f"pwl(0 0 {RAMP:g} {TARGET})")
            + "\n* run to the ramp's end, no hold\n"
            f".tran 5n {RAMP:g} 0 {RAMP / 4000:g} uic\n"
            f".meas tran por_end  find v(por_n) at={RAMP:g}\n"
            f".meas tran half_end find v(half)  at={RAMP:g}\n"
            ".end\n")


def threshold_deck(header, netlist, code):
    """Rise to {vdd}, V_TH,HIGH at the first release past VDD_START."""
    stop = RAMP + HOLD
    return (deck_head(f"rise to vdd at code {code}, release threshold",
                      header, netlist, code)
            + deck_circuit(f"pwl(0 0 {RAMP:g} {{vdd}} {stop:g} {{vdd}})")
            + "\n* run and measure\n"
            f".tran 5n {stop:g} 0 {RAMP / 4000:g} uic\n"
            ".meas tran vth_high find v(vddp) when v(por_n)=v(half) rise=1 "
            f"from={{{VDD_START}/vdd*{RAMP:g}}}\n"
            ".end\n")


class Simulator:
    """Runs the rises of one corner in its own folder."""

    def __init__(self, folder, header, netlist):
        self.folder  = Path(folder)
        self.header  = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.rises   = []
        self.thresholds = {}

    def run(self, stem, deck, names):
        deck_path = self.folder / f"{stem}.sp"
        log_path  = self.folder / f"{stem}.log"
        deck_path.write_text(deck)
        with open(log_path, "w") as log:
            status = subprocess.run(SPICE + [deck_path.name],
                                    cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        measures = read_log(log_path, names)
        if status != 0:
            raise SimulationError(f"{log_path.name}: ngspice exited "
                                  f"with {status}")
        return measures

    def released(self, code):
        measures = self.run(f"search_code_{code}",
                            search_deck(self.header, self.netlist, code),
                            ("por_end", "half_end"))
        outcome = is_released(measures)
        self.rises.append({"code": code, "released": outcome, **measures})
        print(f"rise to {TARGET} V at code {code:+d}: "
              f"{'released' if outcome else 'held'} "
              f"(por_n {measures['por_end']:.3f} V, "
              f"half of VDD {measures['half_end']:.3f} V)", flush=True)
        return outcome

    def threshold(self, code):
        if code not in self.thresholds:
            measures = self.run(f"threshold_code_{code}",
                                threshold_deck(self.header, self.netlist,
                                               code),
                                ("vth_high",))
            self.thresholds[code] = measures["vth_high"]
        return self.thresholds[code]


#------------------------------------------------------------------------------
# trim record
#------------------------------------------------------------------------------
RECORD_LINE = re.compile(r"^\.param\s+code_trimset(\d+)\s*=\s*([+-]?\d+)\s*$")


def read_record(path=RECORD):
    """Trimset to code, from trim/codes.spice."""
    codes = {}
    for line in Path(path).read_text().splitlines():
        match = RECORD_LINE.match(line.strip())
        if match:
            trimset, code = int(match.group(1)), int(match.group(2))
            if trimset in codes:
                raise ValueError(f"trimset {trimset} recorded twice in {path}")
            codes[trimset] = code
    return codes


def record_text(codes):
    """trim/codes.spice for trimset to code, the lowest trimset default."""
    trimsets = sorted(codes)
    select = f"code_trimset{trimsets[0]}"
    for trimset in reversed(trimsets[1:]):
        if "?" in select:
            select = f"({select})"
        select = f"trimset == {trimset} ? code_trimset{trimset} : {select}"
    lines = [RULE,
             "* codes.spice   Trim code for each trimset, written by trim/search.py",
             RULE,
             "* Generated file: edit trim/search.py and run make trim instead."]
    lines += [f".param code_trimset{trimset} = {codes[trimset]}"
              for trimset in trimsets]
    lines.append(f".param code = {{{select}}}")
    return "\n".join(lines) + "\n"


def table_text(results, when):
    """trim/record.md from the results of every corner."""
    lines = ["# Trim record",
             "",
             f"Written by `make trim` (trim/search.py --all) on {when}. "
             f"Binary search at {TEMPERATURE} C: 100 us rises from 0 to "
             f"{TARGET} V, each judged at the ramp's end; the code is the "
             f"lowest that releases while the code below does not. "
             f"V_TH,HIGH is VDD at the first release on a 100 us rise to "
             f"{results[0]['vdd']:g} V. trim/codes.spice holds the codes.",
             "",
             "| Corner | Trimset | Code | trim3..0 | V_TH,HIGH code 0 (V) "
             "| V_TH,HIGH trimmed (V) | Rises | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['corner']} | {result['trimset']} "
                     f"| {result['code']:+d} | {bits_text(result['code'])} "
                     f"| {result['vth_high_untrimmed']:.3f} "
                     f"| {result['vth_high_trimmed']:.3f} "
                     f"| {len(result['rises'])} "
                     f"| {result['run']}, {result['seconds']:.0f} s |")
    return "\n".join(lines) + "\n"


def gather_codes(results):
    """Trimset to code; corners that share a trimset must agree."""
    codes = {}
    for result in results:
        trimset, code = result["trimset"], result["code"]
        if codes.get(trimset, code) != code:
            raise ValueError(f"trimset {trimset}: corners disagree, "
                             f"codes {codes[trimset]} and {code}")
        codes[trimset] = code
    return codes


def read_corners(config=CONFIG):
    """(name, trimset) of every corner, following the included files."""
    corners, pending, seen = [], [ROOT / config], set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        pending += [ROOT / name for name in
                    ([include] if isinstance(include, str) else include)]
        for corner in data.get("corner", []):
            trimset = corner.get("params", {}).get("trimset", 0)
            corners.append((corner["name"], int(trimset)))
    return corners


#------------------------------------------------------------------------------
# command bench, one corner
#------------------------------------------------------------------------------
def signoff_files():
    """Folder, header and netlist that signoff gives a command bench."""
    try:
        return tuple(os.environ[name] for name in
                     ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} unset; run it through "
                              f"signoff sim {CONFIG} trim") from None


def check():
    try:
        folder, header, netlist = signoff_files()
    except SimulationError as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 2
    trimset = int(os.environ.get("SIGNOFF_TRIMSET", "0"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ.get("SIGNOFF_TEMP", TEMPERATURE))
    if temperature != TEMPERATURE:
        print(f"trim search: note, run at {temperature:g} C, "
              f"production trims at {TEMPERATURE} C", file=sys.stderr)

    # search and thresholds
    start = time.monotonic()
    simulator = Simulator(folder, header, netlist)
    try:
        code, _ = find_code(simulator.released)
        before = simulator.threshold(0)
        after  = simulator.threshold(code)
    except (SimulationError, NoBracket) as error:
        print(f"trim search failed at {corner}: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start

    # result for make trim
    result = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS"),
              "trimset": trimset, "temperature": temperature,
              "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
              "code": code, "pins": bits_text(code),
              "vth_high_untrimmed": before, "vth_high_trimmed": after,
              "rises": simulator.rises, "search_seconds": seconds}
    Path(folder, RESULT).write_text(json.dumps(result, indent=1) + "\n")

    # figures
    print(f"code = {code}")
    recorded = read_record(RECORD).get(trimset)
    if recorded is not None:
        print(f"code_drift = {abs(code - recorded)}")
    print(f"vth_high_untrimmed = {before:.6f}")
    print(f"vth_high_trimmed = {after:.6f}")
    if recorded is None:
        print(f"trim search: trim/codes.spice holds no code for trimset "
              f"{trimset}", file=sys.stderr)
        return 1
    return 0


def sweep(codes):
    """V_TH,HIGH at each code; exits non-zero unless it falls with the code."""
    try:
        simulator  = Simulator(*signoff_files())
        thresholds = [simulator.threshold(code) for code in sorted(codes)]
    except SimulationError as error:
        print(f"trim sweep failed: {error}", file=sys.stderr)
        return 1
    for code, threshold in zip(sorted(codes), thresholds):
        print(f"code {code:+d}: V_TH,HIGH {threshold:.4f} V")
    falling = all(later < earlier for earlier, later
                  in zip(thresholds, thresholds[1:]))
    print("monotonic" if falling else "not monotonic: the search needs "
          "a threshold that falls as the code rises")
    return 0 if falling else 1


#------------------------------------------------------------------------------
# every corner, make trim
#------------------------------------------------------------------------------
def run_corner(name, signoff):
    """signoff sim of the trim bench at one corner; its result or None."""
    out = Path("build", "trim", name)
    log = Path("build", "trim", f"{name}.log")
    command = [signoff, "sim", CONFIG, "trim", "--corner", name,
               "--at", f"temp={TEMPERATURE}", "-j", "1", "--out", str(out)]
    # a result left from an earlier run must not count
    shutil.rmtree(out, ignore_errors=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    found = sorted(out.glob(f"spec/trim/*/{RESULT}"))
    if len(found) != 1:
        return None
    result = json.loads(found[0].read_text())
    result["run"] = str(found[0].parent)
    result["seconds"] = seconds
    return result


def run_all(signoff, jobs):
    os.chdir(ROOT)
    Path("build", "trim").mkdir(parents=True, exist_ok=True)
    corners = read_corners()
    trimsets = dict(corners)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda corner: run_corner(corner[0], signoff),
                                corners))
    failed = [name for (name, _), result in zip(corners, results)
              if result is None]
    for name in failed:
        print(f"{name}: the search gave no result, see build/trim/{name}.log "
              f"and build/trim/{name}/spec/trim", file=sys.stderr)
    if failed:
        print("trim search: record left as it was", file=sys.stderr)
        return 1
    for result in results:
        if result["trimset"] != trimsets[result["corner"]]:
            print(f"{result['corner']}: ran with trimset {result['trimset']}, "
                  f"configuration says {trimsets[result['corner']]}",
                  file=sys.stderr)
            return 1
    try:
        codes = gather_codes(results)
    except ValueError as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 1

    # record and table
    when = datetime.datetime.now(datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")
    RECORD.write_text(record_text(codes))
    TABLE.write_text(table_text(results, when))
    for result in results:
        print(f"{result['corner']:8s} trimset {result['trimset']}  "
              f"code {result['code']:+d} ({bits_text(result['code'])})  "
              f"V_TH,HIGH {result['vth_high_untrimmed']:.3f} V untrimmed, "
              f"{result['vth_high_trimmed']:.3f} V trimmed  "
              f"{len(result['rises'])} rises, {result['seconds']:.0f} s")
    print(f"wrote {RECORD.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--check", action="store_true",
                      help="command bench of signoff, one corner")
    mode.add_argument("--all", action="store_true",
                      help="every corner, then write the trim record")
    mode.add_argument("--sweep", metavar="CODES",
                      help="command bench, V_TH,HIGH at codes like -8,-1,0,7")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2,
                        help=f"corners at a time, at most {MOST_JOBS}")
    options = parser.parse_args(arguments)
    if options.check:
        return check()
    if options.sweep:
        return sweep([int(code) for code in options.sweep.split(",")])
    if not 1 <= options.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie in 1..{MOST_JOBS}")
    return run_all(options.signoff, options.jobs)


if __name__ == "__main__":
    sys.exit(main())
