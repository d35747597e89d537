#------------------------------------------------------------------------------
# blocks.py   Block runs of REGARD for the model's parameters
#------------------------------------------------------------------------------
"""Block runs on the netlist being signed off, and the decks they use.

Each run drives one block through the inner nets of the macro (detb, filt)
and measures it at its own boundary; none of them looks at the whole
circuit's V_TH,HIGH.

    trip    bias, detector and hysteretic inverter: VDD where detb falls
            (release) and rises (assertion) through VDD/2, on a 1 ms ramp at
            codes -8, 0 and +7, and on a 100 us ramp at code 0 for the lag
    filter  charge current with detb low and discharge current with detb at
            VDD, into filt held by a source, against VDD and filt (DC)
    cap     capacitance on filt at a quarter of VDD, charging (AC, 1 MHz)
    schmitt filt swept up and down at four supplies: filt where por_n
            crosses VDD/2

Every run is made at -40, 27 and 125 C.
"""
import re
from pathlib import Path

TEMPERATURES = (-40.0, 27.0, 125.0)     # C, the model's temperature terms
TRIP_CODES   = (-8, 0, 7)               # codes of the slow trip runs
LAG_CODE     = 0
VMAX         = 3.6                      # V, top of every trip ramp
SLOW_RAMP    = 1e-3                     # s, trip levels (lag below 0.4 mV)
LAG_RAMP     = 100e-6                   # s, lag of the front end, at the rows' ramp
HOLD         = 50e-6                    # s, at VMAX between rise and fall
FILTER_VDD   = (1.8, 3.6, 0.15)         # V, supply sweep of the filter run
FILTER_STEP  = 0.05                     # V, filt sweep of the filter run
CAP_FREQ     = 1e6                      # Hz
CAP_SHARE    = 0.25                     # filt at this share of VDD
CAP_VDD      = 3.0                      # V
SCHMITT_VDD  = (1.8, 2.4, 3.0, 3.6)     # V
SCHMITT_EDGE = 100e-6                   # s, each edge of the filt triangle
OPEN_NETS    = ("detb", "filt")         # inner nets made ports of regard_open

RULE = "*" + "-" * 78


class BlockError(Exception):
    """A netlist without the nets a block run needs."""


#------------------------------------------------------------------------------
# netlist with inner nets as ports
#------------------------------------------------------------------------------
def open_netlist(text, nets=OPEN_NETS, name="regard_open"):
    """The subcircuit regard of a netlist renamed to name, with the inner
    nets added to its ports, so that a bench can drive and probe them."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\s*\.subckt\s+regard(\s|$)", line, re.I)), None)
    if start is None:
        raise BlockError("the netlist has no subcircuit regard")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise BlockError("the subcircuit regard has no .ends")

    # header with its continuation lines
    head_end = start + 1
    while head_end < end and lines[head_end].lstrip().startswith("+"):
        head_end += 1
    header = " ".join(line.lstrip("+ ").strip() if index else line.strip()
                      for index, line in enumerate(lines[start:head_end]))
    words = header.split()
    ports = [word for word in words[2:] if "=" not in word]
    body = lines[head_end:end]
    used = set()
    for line in body:
        if line.lstrip().startswith(("*", "+")) or not line.strip():
            continue
        used.update(word.lower() for word in line.split()[1:] if "=" not in word)
    for net in nets:
        if net in ports:
            raise BlockError(f"{net} is already a port of regard")
        if net.lower() not in used:
            raise BlockError(f"the netlist's regard has no net {net}")
    head = f".subckt {name} " + " ".join(ports + list(nets))
    return "\n".join([head] + body + [".ends"]) + "\n"


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def code_bits(code):
    """trim3..trim0 for a code -8..7, two's complement."""
    if code != int(code) or not -8 <= code <= 7:
        raise ValueError(f"trim code {code} outside -8..7")
    word = int(code) & 0xF
    return [(word >> bit) & 1 for bit in (3, 2, 1, 0)]


def macro(name, supply, code, ground="0", detb=None, filt=None, por=None):
    """One instance of regard_open with its trim pins tied for code; its
    output drives 20 fF, as the harness's load."""
    por  = por or f"por_{name}"
    detb = detb or f"detb_{name}"
    filt = filt or f"filt_{name}"
    pins = {bit: supply if level else ground
            for bit, level in zip(("trim3", "trim2", "trim1", "trim0"),
                                  code_bits(code))}
    return (f"X{name} {supply} {ground} {pins['trim0']} {pins['trim1']} "
            f"{pins['trim2']} {pins['trim3']} {por} {detb} {filt} regard_open\n"
            f"CL{name} {por} 0 20f\n")


def head(title, header, netlist, temperature):
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".temp {temperature:g}\n")


def trip_deck(header, netlist, temperature, code, ramp):
    """Rise to VMAX, hold, fall to 0: VDD where detb crosses VDD/2."""
    rise_end = ramp + HOLD
    stop = 2 * ramp + HOLD
    return (head(f"trip of the front end, code {code}, {ramp:g} s ramps",
                 header, netlist, temperature)
            + f"VDD vdd 0 pwl(0 0 {ramp:g} {VMAX} {rise_end:g} {VMAX} "
              f"{stop:g} 0)\n"
            + "EHALF half 0 vdd 0 0.5\n"
            + macro("T", "vdd", code, detb="detb", filt="filt", por="por")
            + f".tran {ramp / 4000:g} {stop:g} 0 {ramp / 4000:g} uic\n"
            + f".meas tran v_release find v(vdd) when v(detb)=v(half) "
              f"fall=last from={0.1 / VMAX * ramp:g} to={rise_end:g}\n"
            + f".meas tran v_assert find v(vdd) when v(detb)=v(half) "
              f"rise=1 from={rise_end:g}\n"
            + ".end\n")


def frange(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 9) for index in range(count + 1)]


def filter_deck(header, netlist, temperature, data):
    """Currents into filt held by a source: XU charging (detb at 0), XD
    discharging (detb at VDD), over filt and VDD."""
    low, high, step = FILTER_VDD
    return (head("filter currents against filt and VDD",
                 header, netlist, temperature)
            + "VDD vdd 0 dc 3.3\n"
            + "VFU fu 0 dc 0\n"
            + "EFD fd 0 fu 0 1\n"
            + "VMD fd fdm 0\n"
            + macro("U", "vdd", 0, detb="0", filt="fu")
            + macro("D", "vdd", 0, detb="vdd", filt="fdm")
            + f".dc VFU 0 {high:g} {FILTER_STEP:g} VDD {low:g} {high:g} {step:g}\n"
            + ".control\n"
            + "run\n"
            + f"wrdata {data} v(vdd) v(fu) i(vfu) i(vmd)\n"
            + "quit\n"
            + ".endc\n"
            + ".end\n")


def cap_deck(header, netlist, temperature):
    """Capacitance on filt, charging, at CAP_SHARE of CAP_VDD."""
    return (head("capacitance on filt", header, netlist, temperature)
            + f"VDD vdd 0 dc {CAP_VDD:g}\n"
            + f"VFA fa 0 dc {CAP_SHARE * CAP_VDD:g} ac 1\n"
            + macro("A", "vdd", 0, detb="0", filt="fa")
            + f".ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}\n"
            + ".control\n"
            + "run\n"
            + f"let c_filt = -imag(i(vfa))/(2*pi*{CAP_FREQ:g})\n"
            + "print c_filt\n"
            + "quit\n"
            + ".endc\n"
            + ".end\n")


def schmitt_deck(header, netlist, temperature, vdd):
    """filt up and down at one supply: filt where por_n crosses VDD/2."""
    start = 5e-6
    top = start + SCHMITT_EDGE
    stop = top + SCHMITT_EDGE
    step = SCHMITT_EDGE / 2000
    return (head(f"Schmitt trigger levels at {vdd:g} V", header, netlist,
                 temperature)
            + f"VDD vdd 0 pwl(0 0 1u {vdd:g})\n"
            + f"VF f 0 pwl(0 0 {start:g} 0 {top:g} {vdd:g} {stop:g} 0)\n"
            + macro("S", "vdd", 0, filt="f", por="p")
            + f".tran {step:g} {stop:g} 0 {step:g} uic\n"
            + f".meas tran v_up find v(f) when v(p)={vdd / 2:g} rise=1 "
              f"from={start:g}\n"
            + f".meas tran v_down find v(f) when v(p)={vdd / 2:g} fall=1 "
              f"from={top:g}\n"
            + ".end\n")


def decks(header, netlist, data_folder):
    """Every block deck: (stem, text), at each temperature."""
    found = []
    for temperature in TEMPERATURES:
        tag = f"{temperature:+.0f}C"
        for code in TRIP_CODES:
            found.append((f"trip_code{code:+d}_{tag}",
                          trip_deck(header, netlist, temperature, code,
                                    SLOW_RAMP)))
        found.append((f"lag_code{LAG_CODE:+d}_{tag}",
                      trip_deck(header, netlist, temperature, LAG_CODE,
                                LAG_RAMP)))
        found.append((f"filter_{tag}",
                      filter_deck(header, netlist, temperature,
                                  Path(data_folder) / f"filter_{tag}.txt")))
        found.append((f"cap_{tag}", cap_deck(header, netlist, temperature)))
        for index, vdd in enumerate(SCHMITT_VDD):
            found.append((f"schmitt{index}_{tag}",
                          schmitt_deck(header, netlist, temperature, vdd)))
    return found
