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

Prints vth_high_model, vth_high_transistors, vth_high_error_mv,
vth_high_untrimmed_max, vth_high_untrimmed_min and filter_delay_model_us (the
model's time from the front end's release to por_n's on the shared rise), and
exits non-zero when any run fails.
"""
import concurrent.futures
import datetime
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
RAMP        = 100e-6        # s, the rise that the model and transistors share
UNTRIMMED_T = [float(t) for t in range(-40, 126, 5)]
JOBS        = int(os.environ.get("REGARD_MODEL_JOBS", "3"))
SOURCES     = [HERE / "regard_model.sv", HERE / "tb_ramp.sv"]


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
    open_path = folder / "regard_open.spice"
    open_path.write_text(blocks.open_netlist(Path(netlist).read_text()))
    runs = blocks.decks(Path(header).resolve(), open_path, folder)
    wanted = {"trip": ("v_release", "v_assert"), "lag": ("v_release", "v_assert"),
              "filter": (), "cap": ("c_filt",), "schmitt": ("v_up", "v_down")}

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
        sets[temperature] = fit.parameter_set(
            slow, lag, levels, table, results[f"cap_{tag}"]["c_filt"])
    return sets


#------------------------------------------------------------------------------
# the model
#------------------------------------------------------------------------------
def compile_model(folder):
    binary = Path(folder, "tb_ramp.vvp")
    status = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                            + [str(source) for source in SOURCES],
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
            f"netlist {shown(netlist)}, the one signoff gives the bench\n"
            f"header {shown(header)}")


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main():
    try:
        folder, header, netlist, vdd, temperature, code = corner_settings()
        sets = block_runs(folder, header, netlist)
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
        untrimmed = [release(model_ramp(binary, params, vdd, 0, t), f"untrimmed at {t:g} C")
                     for t in UNTRIMMED_T]
        highest, lowest = worst(untrimmed)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
