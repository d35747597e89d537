#------------------------------------------------------------------------------
# search.py   Binary search of the trim code for each trimset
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

make trim searches once for each trimset that a corner of a configuration names, at the
first such corner, and keeps the codes of trimsets that no configuration names.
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
CONFIGS = ROOT / "signoff"
RESULT  = "trim.json"
SPICE   = ["ngspice", "-b"]

# search conditions
TARGET      = 2.78      # V, release target at the ramp's end
RAMP        = 100e-6    # s, every rise
STEPS       = 2000      # largest step a rise, 1.4-1.8 mV of VDD
HOLD        = 20e-6     # s, after the rise to vdd, as in the thresholds bench
VDD_START   = 0.1       # V, crossings count once VDD has passed this
TEMPERATURE = 27        # C, production trim
LOWEST      = -8
HIGHEST     = 7
MOST_JOBS   = 6         # searches at a time, one ngspice each

RULE = "*" + "-" * 78


class SimulationError(Exception):
    """A run that failed, left no log, logged an error or lacks a measure."""


class NoBracket(Exception):
    """No code in range releases within one step below the target."""

    def __init__(self, message, end):
        super().__init__(message)
        self.end = end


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


def step_codes(code):
    """Codes whose thresholds give the step at code: code - 1 and code, or
    code and code + 1 at the lowest code."""
    return (code - 1, code) if code > LOWEST else (code, code + 1)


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
                        f"the threshold is above it at the lowest setting",
                        highest)
    if low == lowest + 1 and judge(lowest):
        raise NoBracket(f"code {lowest:+d} releases by {TARGET} V: the "
                        f"threshold is at or below it at the highest setting",
                        lowest)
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
            f".tran 5n {RAMP:g} 0 {RAMP / STEPS:g} uic\n"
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
            f".tran 5n {stop:g} 0 {RAMP / STEPS:g} uic\n"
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

    def step(self, code):
        """V_TH,HIGH one code lower less that at code, at the end of the range
        the step above."""
        lower, upper = step_codes(code)
        return self.threshold(lower) - self.threshold(upper)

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
TABLE_ROW   = re.compile(r"^\|\s*(\d+)\s*\|")
NO_CODE     = "VNO_CODE_FOR_TRIMSET  no_code  0  trimset_has_no_code_in_trim_codes_spice"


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
    """trim/codes.spice for trimset to code, with a guard on other trimsets."""
    trimsets = sorted(codes)
    lines = [RULE,
             "* codes.spice   Trim code for each trimset, written by trim/search.py",
             RULE,
             "* Generated file: edit trim/search.py and run make trim instead."]
    lines += [f".param code_trimset{trimset} = {codes[trimset]}"
              for trimset in trimsets]

    # selector, the lowest trimset at the end of the chain
    if trimsets:
        select = f"code_trimset{trimsets[0]}"
        for trimset in reversed(trimsets[1:]):
            if "?" in select:
                select = f"({select})"
            select = f"trimset == {trimset} ? code_trimset{trimset} : {select}"
    else:
        select = "0"
    lines.append(f".param code = {{{select}}}")

    # guard
    lines += ["",
              "* trimset with no code",
              "* ngspice keeps the .param lines of every .if branch, so the chain above picks",
              "* the code and this guard stops any run whose trimset has no code here."]
    if trimsets:
        lines += [f".{'if' if index == 0 else 'elseif'} (trimset == {trimset})"
                  for index, trimset in enumerate(trimsets)]
        lines += [".else", NO_CODE, ".endif"]
    else:
        lines.append(NO_CODE)
    return "\n".join(lines) + "\n"


def read_table(path=TABLE):
    """Trimset to its row of trim/record.md, none for a missing file."""
    path = Path(path)
    if not path.is_file():
        return {}
    rows = {}
    for line in path.read_text().splitlines():
        match = TABLE_ROW.match(line)
        if match:
            rows[int(match.group(1))] = line
    return rows


def pairing_text(result):
    return f"{result['process']}, {result['res']}, {result['cap']}"


def figure_text(result, name, scale=1.0, form=".3f"):
    value = result.get(name)
    return "-" if value is None else f"{value * scale:{form}}"


def table_row(result):
    """Row of trim/record.md for one trimset's search."""
    run = f"{result['run']}, {result['seconds']:.0f} s, {result['when']}"
    where = f"{result['corner']} ({Path(result['config']).stem})"
    step = figure_text(result, "step", 1e3, ".1f")
    if result["code"] is None:
        code, pins = "none", "-"
        run += f" ({result['failure']})"
    else:
        code, pins = f"{result['code']:+d}", bits_text(result["code"])
    return (f"| {result['trimset']} | {pairing_text(result)} | {where} "
            f"| {code} | {pins} | {figure_text(result, 'vth_high_untrimmed')} "
            f"| {figure_text(result, 'vth_high_trimmed')} | {step} "
            f"| {len(result.get('rises', []))} | {run} |")


def table_text(rows, codes):
    """trim/record.md from one row a trimset."""
    lines = ["# Trim record",
             "",
             "Generated by trim/search.py (make trim); do not edit. Binary search "
             f"at {TEMPERATURE} C: 100 us rises from 0 to {TARGET} V, each judged "
             "at the ramp's end; the code is the lowest that releases while the "
             "code below does not. V_TH,HIGH is VDD at the first release on a "
             "100 us rise to 3.3 V, and the step is V_TH,HIGH one code lower "
             "less that at the code found (at the range's end for a trimset "
             "with no bracket). trim/codes.spice holds the codes. A row is "
             "rewritten only when a configuration names its trimset, so each row "
             "gives its own run and date. A trimset without a code has no "
             "corner run that can use it.",
             "",
             "| Trimset | Process, res, cap | Searched at | Code | trim3..0 "
             "| V_TH,HIGH code 0 (V) | V_TH,HIGH trimmed (V) | Step (mV) "
             "| Rises | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for trimset in sorted(set(rows) | set(codes)):
        if trimset in rows:
            lines.append(rows[trimset])
        else:
            lines.append(f"| {trimset} | - | - | {codes[trimset]:+d} "
                         f"| {bits_text(codes[trimset])} | - | - | - | - "
                         "| kept from an earlier record without a row |")
    return "\n".join(lines) + "\n"


def merge(results, codes, rows):
    """Codes and rows with the searched trimsets replaced; no code where none was found."""
    codes, rows = dict(codes), dict(rows)
    for result in results:
        trimset = result["trimset"]
        if result["code"] is None:
            codes.pop(trimset, None)
        else:
            codes[trimset] = result["code"]
        rows[trimset] = table_row(result)
    return codes, rows


#------------------------------------------------------------------------------
# configurations and their corners
#------------------------------------------------------------------------------
def signoff_configs():
    """Every configuration in signoff/, the locked limits files aside."""
    return sorted(path for path in CONFIGS.glob("*.toml")
                  if not path.name.endswith(".limits.toml"))


def read_corners(config):
    """Corners of a configuration and its included files, with their trimset."""
    config = Path(config)
    top = config if config.is_absolute() else ROOT / config
    name = str(top.relative_to(ROOT)) if top.is_relative_to(ROOT) else str(top)
    corners, pending, seen = [], [top], set()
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
            trimset = corner.get("params", {}).get("trimset")
            if trimset is None or trimset != int(trimset) or trimset < 0:
                raise ValueError(f"{path.name}: corner {corner['name']} has no "
                                 f"trimset of its own, so no code to use")
            corners.append({"config": name,
                            "corner": corner["name"],
                            "process": corner["process"],
                            "res": corner.get("res", "typ"),
                            "cap": corner.get("cap", "typ"),
                            "trimset": int(trimset)})
    return corners


def plan_searches(corners):
    """First corner of each trimset; a trimset must not join unlike corners."""
    chosen = {}
    for corner in corners:
        first = chosen.setdefault(corner["trimset"], corner)
        if pairing_text(first) != pairing_text(corner):
            raise ValueError(
                f"trimset {corner['trimset']} joins {first['corner']} "
                f"({first['config']}: {pairing_text(first)}) and "
                f"{corner['corner']} ({corner['config']}: "
                f"{pairing_text(corner)}); each pairing of process and "
                f"res, cap needs its own trimset")
    return [chosen[trimset] for trimset in sorted(chosen)]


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
                              "signoff sim CONFIG trim") from None


def check():
    try:
        folder, header, netlist = signoff_files()
        trimset = int(os.environ["SIGNOFF_TRIMSET"])
    except SimulationError as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 2
    except (KeyError, ValueError):
        print("trim search: the corner has no integer parameter trimset",
              file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ.get("SIGNOFF_TEMP", TEMPERATURE))
    if temperature != TEMPERATURE:
        print(f"trim search: note, run at {temperature:g} C, "
              f"production trims at {TEMPERATURE} C", file=sys.stderr)
    result = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS"),
              "res": os.environ.get("SIGNOFF_RES"),
              "cap": os.environ.get("SIGNOFF_CAP"),
              "trimset": trimset, "temperature": temperature,
              "vdd": float(os.environ.get("SIGNOFF_VDD", "nan"))}

    # search and thresholds
    start = time.monotonic()
    simulator = Simulator(folder, header, netlist)
    try:
        code, _ = find_code(simulator.released)
        before = simulator.threshold(0)
        after  = simulator.threshold(code)
        step   = simulator.step(code)
    except NoBracket as error:
        # the record must drop this trimset's code, so say why in the result;
        # the untrimmed threshold and the step at the range's end still count
        print(f"trim search failed at {corner}: {error}", file=sys.stderr)
        result |= {"code": None, "failure": f"no bracket, {error}",
                   "rises": simulator.rises}
        try:
            result |= {"vth_high_untrimmed": simulator.threshold(0),
                       "step": simulator.step(error.end),
                       "step_codes": step_codes(error.end)}
        except SimulationError as failure:
            print(f"trim search: {failure}", file=sys.stderr)
        Path(folder, RESULT).write_text(json.dumps(result, indent=1) + "\n")
        return 1
    except SimulationError as error:
        print(f"trim search failed at {corner}: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start

    # result for make trim
    result |= {"code": code, "pins": bits_text(code),
               "vth_high_untrimmed": before, "vth_high_trimmed": after,
               "step": step, "step_codes": step_codes(code),
               "rises": simulator.rises, "search_seconds": seconds}
    Path(folder, RESULT).write_text(json.dumps(result, indent=1) + "\n")

    # figures
    print(f"code = {code}")
    recorded = read_record(RECORD).get(trimset)
    if recorded is not None:
        print(f"code_drift = {abs(code - recorded)}")
    print(f"vth_high_untrimmed = {before:.6f}")
    print(f"vth_high_trimmed = {after:.6f}")
    print(f"trim_step_mv = {step * 1e3:.3f}")
    if recorded is None:
        print(f"trim search: trim/codes.spice holds no code for trimset "
              f"{trimset}", file=sys.stderr)
        return 1
    return 0


def code_name(code):
    """Figure name of V_TH,HIGH at a code: vth_high_code_m8, _0, _p7."""
    sign = "m" if code < 0 else ("p" if code > 0 else "")
    return f"vth_high_code_{sign}{abs(code)}"


def sweep(codes):
    """V_TH,HIGH at each code, printed as figures; exits non-zero unless it
    falls with the code."""
    try:
        simulator  = Simulator(*signoff_files())
        thresholds = [simulator.threshold(code) for code in sorted(codes)]
    except SimulationError as error:
        print(f"trim sweep failed: {error}", file=sys.stderr)
        return 1
    for code, threshold in zip(sorted(codes), thresholds):
        print(f"{code_name(code)} = {threshold:.6f}")
    falling = all(later < earlier for earlier, later
                  in zip(thresholds, thresholds[1:]))
    print(f"monotonic = {int(falling)}")
    if not falling:
        print("trim sweep: V_TH,HIGH does not fall as the code rises, which "
              "the search needs", file=sys.stderr)
    return 0 if falling else 1


#------------------------------------------------------------------------------
# every trimset, make trim
#------------------------------------------------------------------------------
def run_corner(corner, signoff):
    """signoff sim of the trim bench at one corner; its result, failed or not."""
    stem = Path(corner["config"]).stem
    out = Path("build", "trim", stem, corner["corner"])
    log = Path("build", "trim", stem, f"{corner['corner']}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", corner["config"], "trim",
               "--corner", corner["corner"], "--at", f"temp={TEMPERATURE}",
               "--at", "vdd=3.3", "-j", "1", "--out", str(out)]

    # a result left from an earlier run must not count
    shutil.rmtree(out, ignore_errors=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    when = datetime.datetime.now(datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")
    result = dict(corner, code=None, run=str(log), seconds=seconds, when=when)

    found = sorted(out.glob(f"spec/trim/*/{RESULT}"))
    if len(found) != 1:
        result["failure"] = f"the search gave no result, see {log}"
        return result
    written = json.loads(found[0].read_text())
    if written.get("trimset") != corner["trimset"]:
        result["failure"] = (f"ran with trimset {written.get('trimset')}, "
                             f"the configuration says {corner['trimset']}")
        return result
    for name in ("code", "failure", "vth_high_untrimmed", "vth_high_trimmed",
                 "step", "step_codes", "rises"):
        if name in written:
            result[name] = written[name]
    result["run"] = str(found[0].parent)
    return result


def search(signoff, jobs, configs):
    """Searches every trimset of the configurations and rewrites the record.

    Returns the results, one a trimset. A trimset whose search failed loses
    its code; the others are written all the same.
    """
    os.chdir(ROOT)
    corners = [corner for config in configs for corner in read_corners(config)]
    planned = plan_searches(corners)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, signoff),
                                planned))

    # record and table
    old_codes = read_record(RECORD) if RECORD.is_file() else {}
    codes, rows = merge(results, old_codes, read_table(TABLE))
    RECORD.write_text(record_text(codes))
    TABLE.write_text(table_text(rows, codes))
    return results


def summary(result):
    where = f"trimset {result['trimset']} ({pairing_text(result)}) at " \
            f"{result['corner']}"
    if result["code"] is None:
        return f"{where}: no code, {result['failure']}"
    return (f"{where}: code {result['code']:+d} ({bits_text(result['code'])}), "
            f"V_TH,HIGH {figure_text(result, 'vth_high_untrimmed')} V "
            f"untrimmed, {figure_text(result, 'vth_high_trimmed')} V trimmed, "
            f"step {figure_text(result, 'step', 1e3, '.1f')} mV, "
            f"{len(result['rises'])} rises, {result['seconds']:.0f} s")


def run_all(signoff, jobs, extra=()):
    configs = [*signoff_configs(), *(Path(config) for config in extra)]
    try:
        results = search(signoff, jobs, configs)
    except (ValueError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"trim search: {error}; nothing run, record left as it was",
              file=sys.stderr)
        return 2
    for result in results:
        print(summary(result))
    print(f"wrote {RECORD.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")
    failed = [result for result in results if result["code"] is None]
    for result in failed:
        print(f"trim search failed: trimset {result['trimset']} has no code; "
              f"list it in signoff/pending", file=sys.stderr)
    return 1 if failed else 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--check", action="store_true",
                      help="command bench of signoff, one corner")
    mode.add_argument("--all", action="store_true",
                      help="every trimset of every configuration, then "
                           "write the trim record")
    mode.add_argument("--sweep", metavar="CODES",
                      help="command bench, V_TH,HIGH at codes like -8,-1,0,7")
    parser.add_argument("--config", action="append", default=[],
                        help="with --all, one more configuration (repeatable)")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2,
                        help=f"searches at a time, at most {MOST_JOBS}")
    options = parser.parse_args(arguments)
    if options.config and not options.all:
        parser.error("--config goes with --all")
    if options.check:
        return check()
    if options.sweep:
        return sweep([int(code) for code in options.sweep.split(",")])
    if not 1 <= options.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie in 1..{MOST_JOBS}")
    return run_all(options.signoff, options.jobs, options.config)


if __name__ == "__main__":
    sys.exit(main())
