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
    clamp   current out of filt held above VDD, at a VDD of 1.0 V with detb
            low (a dip that the front end ignores), against filt - VDD (DC)
    arm     tmr, left free, against VDD with por_n held at VDD (DC); beside
            it a second macro in reset (por_n at 0 V) with detb and armd
            held at VDD, so that the restart follower holds its tmr
    rundown current out of tmr held by a source, por_n held low, against
            VDD and tmr (DC)
    letgo   filt, left free and charging (detb low), against tmr held by a
            source with por_n held low, at five supplies (DC)
    timer cap  capacitance on tmr, por_n low (AC, 1 MHz)
    sentinel   in reset with tmr held at 1.0 V and armd at VDD, detb
            falls from VDD: the time until the restart follower lets go of
            tmr, at 3.0 and 3.6 V

The search decks bisect in ngspice's control block, each trial a short run
from the operating point at DIP_VDD, where the macro can only be released,
through the benches' 2 ohm and 100 pF of supply; a trial trips when por_n is
below VDD/2 SEARCH_JUDGE after the dip's return, and a deck stops with an
error where por_n is not high at a dip's start.

    dose    the timer held idle: the shortest dip (5 ns edges) to V_AST -
            0.3 V that trips, the detector's dose
    collapse   the timer armed, as a released macro always has it: the knee,
            the shallowest depth at which a dip of KNEE_WIDTH trips, and the
            shortest tripping dips 0.2 V and 0.7 V below it
    kick    the Schmitt trigger alone, filt held halfway between its levels
            from the dip's start on: the depth at which a return in 5 ns and
            one in 10 ns reset por_n
    dip     one dip, a run of its own, for the model bench's searches near the
            model's own boundary: trips when por_n is below VDD/2 for at least
            DIP_LEAST while VDD is above 2.0 V, within the judging time after
            the dip's end

Every run but the model bench's own dips is made at -40, 27 and 125 C.
Unless a run says otherwise, the released-once flag armd is held at 0 V, so
that no restart acts.
"""
import re
from pathlib import Path

TEMPERATURES = (-40.0, 27.0, 125.0)     # C, the model's temperature terms
TRIP_CODES   = (-8, 0, 7)               # codes of the slow trip runs
LAG_CODE     = 0
VMAX         = 3.6                      # V, top of every trip ramp
TRIP_POINTS  = 1000                     # steps a trip ramp at most, 3.6 mV of VDD each
SLOW_RAMP    = 1e-3                     # s, trip levels (lag below 0.4 mV)
LAG_RAMP     = 100e-6                   # s, lag of the front end, at the rows' ramp
HOLD         = 50e-6                    # s, at VMAX between rise and fall
FILTER_VDD   = (1.8, 3.6, 0.3)          # V, supply sweep of the filter run
FILTER_STEP  = 0.05                     # V, filt sweep of the filter run
CAP_FREQ     = 1e6                      # Hz
CAP_SHARE    = 0.25                     # filt at this share of VDD
CAP_VDD      = 3.0                      # V
SCHMITT_VDD  = (1.8, 2.7, 3.6)          # V, the levels are lines in VDD
SCHMITT_EDGE = 100e-6                   # s, each edge of the filt triangle
OPEN_NETS    = ("detb", "filt", "tmr", "armd")  # inner nets made ports of regard_open
CLAMP_VDD    = 1.0                      # V, supply of the clamp run
CLAMP_STEP   = 0.01                     # V, filt - VDD sweep of the clamp run
CLAMP_TOP    = 3.0                      # V, top of that sweep
TIMER_VDD    = (1.8, 3.6, 0.15)         # V, supply sweep of the timer runs
TIMER_STEP   = 0.05                     # V, tmr sweep of the run-down run
LETGO_VDD    = (2.0, 2.4, 2.8, 3.2, 3.6)  # V
LETGO_TOP    = 1.5                      # V, top of the tmr sweep of the let-go run
LETGO_STEP   = 0.005                    # V
TIMER_LEVEL  = 1.4                      # V, tmr of the timer's capacitance run
DIP_VDD      = 3.3                      # V, from which every dip falls
DIP_EDGE     = 5e-9                     # s, each edge of a dip
DIP_JUDGE    = 5e-6                     # s after the dip's end, the model's own search
DIP_FLOOR    = 2.0                      # V, por_n judged above this VDD
DIP_SHALLOW  = 0.3                      # V below V_AST(code 0), first depth
DIP_DEPTHS   = ("shallow",)             # V, the depths of the detector's dose
DIP_LEAST    = 50e-9                    # s of por_n low that make a trip
SEARCH_START = 0.1e-6                   # s, a searched dip starts from the operating point
SEARCH_JUDGE = 0.15e-6                  # s after its return, por_n read
DOSE_WIDTHS  = (50e-9, 5e-6)            # s, the dose's search
DOSE_STEPS   = 5                        # halvings, to 1.16
KNEE_WIDTH   = 100e-9                   # s, the collapse's knee: the shallowest dip this long that trips
KNEE_DEPTHS  = (0.3, 1.8)               # V, its search
KNEE_STEPS   = 5                        # halvings, to 47 mV
COLLAPSE_BELOW = (0.2, 0.7)             # V below the knee, the collapse's width searches
COLLAPSE_LONGEST = (100e-9, 20e-9)      # s, a dip that trips there
COLLAPSE_SHORTEST = (1e-9, 0.05e-9)     # s
COLLAPSE_STEPS = 5                      # halvings, to 1.21 at most
KICK_CASES   = ((5e-9, 0.5), (10e-9, 0.5))  # return edge, share of V_SH - V_SL
KICK_HELD    = 50e-9                    # s at the depth
KICK_STEPS   = 5                        # halvings of the depth, 0.1 V at 3.3 V
SENTINEL_VDD = (3.0, 3.6)               # V
SENTINEL_START = 0.2e-6                 # s, detb falls
SENTINEL_STOP  = 2e-6                   # s
SENTINEL_TMR = 1.0                      # V, tmr held below the follower's level
SENTINEL_CURRENT = 1e-6                 # A into tmr, the follower's let-go
LS_START     = 2e-6                     # s, filt's rise, the supplies up since 1 us
LS_CHARGE    = 3e-6                     # s, filt from 0 to vdd: about 1.1 V/us, I_UP / c_filt
LS_ASSERT    = 7e-6                     # s, filt's fall
LS_DISCHARGE = 50e-9                    # s, filt from vdd to 0: about I_DN / c_filt
LS_AGAIN     = 8e-6                     # s, filt's second rise
LS_RUNDOWN   = 13e-6                    # s, vdd and filt down to 0 V from here
LS_FALL      = 10e-6                    # s, in this time: 1 mV in 3 ns

RULE = "*" + "-" * 78


class BlockError(Exception):
    """A netlist without the nets a block run needs."""


#------------------------------------------------------------------------------
# netlist with inner nets as ports
#------------------------------------------------------------------------------
def subcircuits(lines):
    """{name: (start, end)} of every .subckt in lines, end at its .ends."""
    found, name, start = {}, None, 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            name, start = words[1].lower(), index
        elif words and words[0].lower() == ".ends" and name is not None:
            found[name] = (start, index)
            name = None
    if name is not None:
        raise BlockError(f"the subcircuit {name} has no .ends")
    return found


def joined(lines):
    """Lines with their + continuations joined, comments and blanks left out."""
    out = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and out:
            out[-1] += " " + text[1:].strip()
        else:
            out.append(text)
    return out


def nodes_of(card):
    """Net names of an instance card: its words after the name, up to the
    first parameter, less the subcircuit or model name at the end."""
    words = [word for word in card.split()[1:] if "=" not in word]
    return words[:-1] if card[0] in "xX" else words


def open_netlist(text, nets=OPEN_NETS, name="regard_open"):
    """The netlist with its subcircuit regard renamed to name and the inner
    nets added to its ports, so that a bench can drive and probe them.

    A net of regard's own body (the flat extraction) is made a port as it is,
    or under its flattened name XBLOCK_NET where the extraction gives a
    block's inner net that name; one found only inside a block that regard
    instantiates (the schematic) is brought out through a copy of that block,
    named BLOCK_open. Every other subcircuit of the netlist is kept."""
    lines = text.splitlines()
    blocks_found = subcircuits(lines)
    if "regard" not in blocks_found:
        if any(re.match(r"\s*\.subckt\s+regard(\s|$)", line, re.I) for line in lines):
            raise BlockError("the subcircuit regard has no .ends")
        raise BlockError("the netlist has no subcircuit regard")
    start, end = blocks_found["regard"]
    header, *body = joined(lines[start:end])
    ports = [word for word in header.split()[2:] if "=" not in word]
    body = [card for card in body if not card.startswith(".")]
    used = {net.lower() for card in body for net in nodes_of(card)}

    outside = lines[:start] + lines[end + 1:]
    opened = {}         # instance index: (block, its head, its body, nets brought out)
    names = []
    for net in nets:
        names.append(net)
        if net in ports:
            raise BlockError(f"{net} is already a port of regard")
        if net.lower() in used:
            continue

        # a block's net in a flat extraction carries its instance's name
        flat = sorted(name for name in used
                      if re.fullmatch(r"x[a-z0-9]+_" + re.escape(net.lower()), name))
        if len(flat) > 1:
            raise BlockError(f"the net {net} stands as {', '.join(flat)} in regard")
        if flat:
            names[-1] = flat[0]
            continue
        holders = []
        for index, card in enumerate(body):
            if card[0] not in "xX":
                continue
            block = card.split()[len(nodes_of(card)) + 1].lower()
            if block not in blocks_found:
                continue
            first, last = blocks_found[block]
            inner_head, *inner = joined(lines[first:last])
            inner_ports = [w.lower() for w in inner_head.split()[2:] if "=" not in w]
            inner_nets = {n.lower() for c in inner if not c.startswith(".")
                          for n in nodes_of(c)}
            if net.lower() in inner_nets and net.lower() not in inner_ports:
                holders.append((index, block, inner_head, inner))
        if not holders:
            raise BlockError(f"the netlist's regard has no net {net}")
        if len(holders) > 1:
            raise BlockError(f"the net {net} lies in more than one block of regard")
        index, block, inner_head, inner = holders[0]
        opened.setdefault(index, (block, inner_head, inner, []))[3].append(net)

    # each block that holds such nets, copied once with all of them as ports
    copies = []
    for index, (block, inner_head, inner, added) in opened.items():
        copy = f"{block}_open"
        copies.append("\n".join([f"{inner_head.replace(inner_head.split()[1], copy, 1)} "
                                 + " ".join(added)] + inner + [".ends"]))
        words = body[index].split()
        count = len(nodes_of(body[index]))
        body[index] = " ".join(words[:count + 1] + added + [copy] + words[count + 2:])
    head = f".subckt {name} " + " ".join(ports + names)
    return "\n".join(outside + copies + [head] + body + [".ends"]) + "\n"


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------
def code_bits(code):
    """trim3..trim0 for a code -8..7, two's complement."""
    if code != int(code) or not -8 <= code <= 7:
        raise ValueError(f"trim code {code} outside -8..7")
    word = int(code) & 0xF
    return [(word >> bit) & 1 for bit in (3, 2, 1, 0)]


def macro(name, supply, code, ground="0", detb=None, filt=None, por=None,
          tmr=None, core="0", armd="0"):
    """One instance of regard_open with its trim pins tied for code; its
    output drives 20 fF, as the harness's load. The core side sits on core
    (vss by default: the shifter then draws nothing), its outputs on
    por_n_lv_NAME and por_lv_NAME. The released-once flag armd sits on vss
    unless given, so that no restart of the timer acts in a block run."""
    por  = por or f"por_{name}"
    detb = detb or f"detb_{name}"
    filt = filt or f"filt_{name}"
    tmr  = tmr or f"tmr_{name}"
    pins = {bit: supply if level else ground
            for bit, level in zip(("trim3", "trim2", "trim1", "trim0"),
                                  code_bits(code))}
    return (f"X{name} {supply} {ground} {pins['trim0']} {pins['trim1']} "
            f"{pins['trim2']} {pins['trim3']} {por} {core} por_n_lv_{name} "
            f"por_lv_{name} {detb} {filt} {tmr} {armd} regard_open\n"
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
            + f".tran {ramp / TRIP_POINTS:g} {stop:g} 0 {ramp / TRIP_POINTS:g} uic\n"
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
    """filt up and down at one supply: filt where por_n crosses VDD/2. The
    timer is held idle: its clamp would only load the source on filt, and at
    ff, -40 C it stalled the run on 'timestep too small' at por_n's fall."""
    start = 5e-6
    top = start + SCHMITT_EDGE
    stop = top + SCHMITT_EDGE
    step = SCHMITT_EDGE / 2000
    return (head(f"Schmitt trigger levels at {vdd:g} V", header, netlist,
                 temperature)
            + f"VDD vdd 0 pwl(0 0 1u {vdd:g})\n"
            + f"VF f 0 pwl(0 0 {start:g} 0 {top:g} {vdd:g} {stop:g} 0)\n"
            + "VTM tm 0 0\n"
            + macro("S", "vdd", 0, filt="f", por="p", tmr="tm")
            + f".tran {step:g} {stop:g} 0 {step:g} uic\n"
            + f".meas tran v_up find v(f) when v(p)={vdd / 2:g} rise=1 "
              f"from={start:g}\n"
            + f".meas tran v_down find v(f) when v(p)={vdd / 2:g} fall=1 "
              f"from={top:g}\n"
            + ".end\n")


def dc_data(sweep, data, vectors):
    """A DC sweep that writes its vectors to data."""
    return (f".dc {sweep}\n"
            + ".control\n"
            + "run\n"
            + f"wrdata {data} {vectors}\n"
            + "quit\n"
            + ".endc\n"
            + ".end\n")


def clamp_deck(header, netlist, temperature, data):
    """Current out of filt held above VDD: the junctions and the pull-up's
    channel that clamp filt when VDD falls under it."""
    return (head("clamp of filt above VDD", header, netlist, temperature)
            + f"VDD vdd 0 dc {CLAMP_VDD:g}\n"
            + "VJ fj vdd dc 0\n"
            + "VTM tm 0 0\n"
            + macro("J", "vdd", 0, detb="0", filt="fj", tmr="tm")
            + dc_data(f"VJ 0 {CLAMP_TOP:g} {CLAMP_STEP:g}", data,
                      "v(fj) i(vj)"))


def arm_deck(header, netlist, temperature, data):
    """tmr against VDD while released: the arm's level (A); and in reset
    with the restart enabled: the restart follower's level (R)."""
    low, high, step = TIMER_VDD
    return (head("timer's start and restart levels against VDD", header,
                 netlist, temperature)
            + "VDD vdd 0 dc 3.3\n"
            + "EPOR pa 0 vdd 0 1\n"
            + macro("A", "vdd", 0, por="pa", tmr="ta")
            + macro("R", "vdd", 0, detb="vdd", por="0", tmr="tr", armd="vdd")
            + dc_data(f"VDD {low:g} {high:g} {step:g}", data,
                      "v(vdd) v(ta) v(tr)"))


def rundown_deck(header, netlist, temperature, data):
    """Current out of tmr held by a source, in reset, over tmr and VDD."""
    low, high, step = TIMER_VDD
    return (head("timer's run-down current against tmr and VDD", header,
                 netlist, temperature)
            + "VDD vdd 0 dc 3.3\n"
            + "VPR pr 0 0\n"
            + "VTR tr 0 dc 0\n"
            + macro("R", "vdd", 0, por="pr", tmr="tr")
            + dc_data(f"VTR 0 {high:g} {TIMER_STEP:g} VDD {low:g} {high:g} {step:g}",
                      data, "v(vdd) v(tr) i(vtr)"))


def letgo_deck(header, netlist, temperature, data):
    """filt, charging and free, against tmr held by a source, in reset."""
    return (head("level of tmr at which the clamp lets filt go", header,
                 netlist, temperature)
            + "VDD vdd 0 dc 3.3\n"
            + "VPL pl 0 0\n"
            + "VTL tl 0 dc 0\n"
            + macro("L", "vdd", 0, detb="0", por="pl", tmr="tl")
            + dc_data(f"VTL 0 {LETGO_TOP:g} {LETGO_STEP:g} VDD "
                      f"{LETGO_VDD[0]:g} {LETGO_VDD[-1]:g} "
                      f"{LETGO_VDD[1] - LETGO_VDD[0]:g}",
                      data, "v(vdd) v(tl) v(filt_l)"))


def timer_cap_deck(header, netlist, temperature):
    """Capacitance on tmr in reset, at TIMER_LEVEL."""
    return (head("capacitance on tmr", header, netlist, temperature)
            + f"VDD vdd 0 dc {CAP_VDD:g}\n"
            + "VPC pc 0 0\n"
            + f"VTC tc 0 dc {TIMER_LEVEL:g} ac 1\n"
            + macro("C", "vdd", 0, por="pc", tmr="tc")
            + f".ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}\n"
            + ".control\n"
            + "run\n"
            + f"let c_bo = -imag(i(vtc))/(2*pi*{CAP_FREQ:g})\n"
            + "print c_bo\n"
            + "quit\n"
            + ".endc\n"
            + ".end\n")


def sentinel_deck(header, netlist, temperature):
    """In reset, tmr held at SENTINEL_TMR and armd at VDD, detb falls from
    VDD in 5 ns: t_sen_K, the time until the current into tmr falls through
    SENTINEL_CURRENT at SENTINEL_VDD[K], as the restart follower lets go."""
    lines = [head("sentinel's recovery after detb falls", header, netlist,
                  temperature)]
    edge = SENTINEL_START + DIP_EDGE
    for index, vdd in enumerate(SENTINEL_VDD):
        lines += [f"VDD{index} vdd{index} 0 dc {vdd:g}\n",
                  f"VDB{index} db{index} 0 pwl(0 {vdd:g} {SENTINEL_START:g} {vdd:g} "
                  f"{edge:g} 0)\n",
                  f"VTS{index} ts{index} 0 dc {SENTINEL_TMR:g}\n",
                  macro(f"S{index}", f"vdd{index}", 0, detb=f"db{index}", por="0",
                        tmr=f"ts{index}", armd=f"vdd{index}")]
    lines += [f".tran 1n {SENTINEL_STOP:g} 0 10n\n", ".control\n", "run\n"]
    for index in range(len(SENTINEL_VDD)):
        lines += [f"meas tran i_on{index} find i(vts{index}) at={SENTINEL_START:g}\n",
                  f"meas tran t_off{index} when i(vts{index})={SENTINEL_CURRENT:g} "
                  f"fall=1 from={SENTINEL_START:g}\n",
                  f"let t_sen{index} = t_off{index} - {SENTINEL_START + DIP_EDGE / 2:g}\n"]
    lines += ["print " + " ".join(f"i_on{index} t_sen{index}"
                                  for index in range(len(SENTINEL_VDD))) + "\n",
              "quit\n", ".endc\n", ".end\n"]
    return "".join(lines)


# The supply of the search and dip decks, as the benches' harness has it. From an
# ideal source, the corner where a long dip to about 0.5 V returns stalls the
# kit's MOS at 'timestep too small' at 125 C.
SUPPLY = ("RSRC vsrc vdd 2\n"
          "CSUP vdd 0 100p\n")


def dip_trial(width, depth, top, por="p", judge=SEARCH_JUDGE, start=SEARCH_START,
              edge=DIP_EDGE):
    """Control-block lines of one trial of a search deck: the dip in vector
    dip (from dip_vector) set to depth and width (numbers or vector names),
    run from the operating point, and tripped set to 1 where por_n is below
    VDD/2 `judge` after the return; quits with an error where por_n is not
    high at the dip's start."""
    return [f"let dip[5] = {depth}\n",
            f"let dip[6] = {start + edge:.6g} + {width}\n",
            f"let dip[7] = {depth}\n",
            f"let dip[8] = {start + 2 * edge:.6g} + {width}\n",
            "alter @vdd[pwl] = dip\n",
            f"let t_read = {start + 2 * edge + judge:.6g} + {width}\n",
            "let t_stop = t_read + 1n\n",
            "tran 1n $&t_stop 0 50n\n",
            f"meas tran por_start find v({por}) at={start:.6g}\n",
            f"meas tran por_end find v({por}) at=$&t_read\n",
            f"if por_start < {top / 2:g}\n",
            "echo search: not released at the dip's start\n",
            "quit 1\n",
            "end\n",
            f"let tripped = por_end lt {top / 2:g}\n"]


def dip_vector(top, start=SEARCH_START, edge=DIP_EDGE):
    """The compose line of the dip vector that dip_trial rewrites."""
    return (f"compose dip values 0 {top:g} {start:.6g} {top:g} {start + edge:.6g} 0 "
            f"{start + 2 * edge:.6g} 0 {start + 2 * edge:.6g} {top:g}\n")


def width_search(result, depth, top, shortest, longest, steps):
    """Lines of a search for the shortest dip to depth that trips, by halving
    the ratio between shortest and longest. result: the geometric middle of
    the last bracket, next to an end where the whole bracket trips or none
    of it (model/bench.py refuses that)."""
    lines = [f"let low = {shortest:.6g}\n", f"let high = {longest:.6g}\n",
              "let k = 0\n", f"while k < {steps}\n",
              "let middle = exp((ln(low) + ln(high)) / 2)\n"]
    lines += dip_trial("middle", depth, top)
    lines += ["if tripped > 0.5\n", "let high = middle\n", "else\n", "let low = middle\n",
              "end\n", "let k = k + 1\n", "end\n",
              f"let {result} = exp((ln(low) + ln(high)) / 2)\n"]
    return lines


def search_head(title, header, netlist, temperature, top, idle):
    """A search deck's circuit: vdd from a source that dip_trial rewrites,
    the macro released at the operating point, its timer idle or armed."""
    timer = dict(tmr="0") if idle else dict(armd="armd_D")
    return [head(title, header, netlist, temperature),
            ".option rshunt=1e12\n",
            f"VDD vsrc 0 pwl(0 {top:g} 1 {top:g})\n",
            SUPPLY,
            macro("D", "vdd", 0, por="p", **timer),
            ".control\n",
            "* every vector before the first run, in the constant plot\n",
            "let low = 0\n", "let high = 0\n", "let middle = 0\n", "let k = 0\n",
            "let t_stop = 0\n", "let t_read = 0\n", "let tripped = 0\n",
            "let por_start = 0\n",
            "let por_end = 0\n", dip_vector(top)]


def dose_deck(header, netlist, temperature, depth, top=DIP_VDD):
    """The timer held idle, from the operating point at top: w_trip, the
    shortest dip to depth that trips."""
    lines = search_head(f"the detector's dose: the shortest dip to {depth:.4g} V that trips",
                        header, netlist, temperature, top, idle=True)
    lines += ["let w_trip = 0\n"]
    lines += width_search("w_trip", f"{depth:.6g}", top, *DOSE_WIDTHS, DOSE_STEPS)
    lines += ["print w_trip\n", "quit\n", ".endc\n", ".end\n"]
    return "".join(lines)


def collapse_deck(header, netlist, temperature, top=DIP_VDD):
    """The timer armed, from the operating point at top: knee, the
    shallowest depth at which a dip held KNEE_WIDTH trips; w_collapse<K>,
    the shortest dip that trips at the knee less COLLAPSE_BELOW[K] (at least
    0.05 V). A long dip to about 0.5 V stalls the kit's MOS at 'timestep too
    small' on its return now and then, so each search is kept to the
    widths that it needs (COLLAPSE_LONGEST)."""
    low, high = KNEE_DEPTHS
    lines = search_head("the collapse: its knee and its shortest dips", header, netlist,
                        temperature, top, idle=False)
    lines += ["let knee = 0\n"]
    lines += [f"let depth{index} = 0\n" for index in range(len(COLLAPSE_BELOW))]
    lines += [f"let w_collapse{index} = 0\n" for index in range(len(COLLAPSE_BELOW))]
    lines += ["* the knee\n",
              f"let low = {low:g}\n", f"let high = {high:g}\n",
              "let k = 0\n", f"while k < {KNEE_STEPS}\n",
              "let middle = (low + high) / 2\n"]
    lines += dip_trial(f"{KNEE_WIDTH:.6g}", "middle", top)
    lines += ["if tripped > 0.5\n", "let low = middle\n", "else\n", "let high = middle\n",
              "end\n", "let k = k + 1\n", "end\n", "let knee = (low + high) / 2\n"]
    for index, below in enumerate(COLLAPSE_BELOW):
        lines += [f"* {below:g} V below the knee\n",
                  f"let depth{index} = knee - {below:g}\n",
                  f"if depth{index} < 0.05\n", f"let depth{index} = 0.05\n", "end\n"]
        lines += width_search(f"w_collapse{index}", f"depth{index}", top,
                              COLLAPSE_SHORTEST[index], COLLAPSE_LONGEST[index],
                              COLLAPSE_STEPS)
    lines += ["print knee " + " ".join(f"depth{index} w_collapse{index}"
                                        for index in range(len(COLLAPSE_BELOW))) + "\n",
              "quit\n", ".endc\n", ".end\n"]
    return "".join(lines)


def kick_deck(header, netlist, temperature, levels, top=DIP_VDD):
    """The Schmitt trigger alone on a dip from top, the timer idle: filt held
    at top, then from the dip's start at a level; levels holds (edge, level)
    cases. depth<K>, by KICK_STEPS halvings: the depth (held KICK_HELD, edges
    of case K) at which the return resets por_n, as the middle of the last
    bracket. From the operating point, released; quits with an error where
    it is not."""
    start, held = SEARCH_START, KICK_HELD
    lines = [head("Schmitt trigger reset by the return of vdd", header, netlist,
                  temperature),
             ".option rshunt=1e12\n",
             f"VDD vdd 0 pwl(0 {top:g} 1 {top:g})\n",
             f"VF f 0 pwl(0 {top:g} 1 {top:g})\n",
             macro("K", "vdd", 0, filt="f", por="p", tmr="0"),
             ".control\n",
             "* every vector before the first run, in the constant plot\n",
             "let low = 0\n", "let high = 0\n", "let middle = 0\n", "let k = 0\n",
             "let por_start = 0\n", "let por_end = 0\n"]
    for index, (edge, level) in enumerate(levels):
        lines += [f"compose fl{index} values 0 {top:g} {start:g} {top:g} "
                  f"{start + edge:g} {level:.6g}\n",
                  f"compose su{index} values 0 {top:g} {start:g} {top:g} "
                  f"{start + edge:g} 0 {start + edge + held:g} 0 "
                  f"{start + 2 * edge + held:g} {top:g}\n",
                  f"let depth{index} = 0\n"]
    for index, (edge, level) in enumerate(levels):
        stop = start + 2 * edge + held + SEARCH_JUDGE
        lines += [f"* case {index}: return in {edge:g} s, filt at {level:.4f} V\n",
                  "let low = 0\n",
                  f"let high = {top:g}\n",
                  "let k = 0\n",
                  f"while k < {KICK_STEPS}\n",
                  "let middle = (low + high) / 2\n",
                  f"let su{index}[5] = middle\n",
                  f"let su{index}[7] = middle\n",
                  f"alter @vf[pwl] = fl{index}\n",
                  f"alter @vdd[pwl] = su{index}\n",
                  f"tran 0.1n {stop:g} 0 5n\n",
                  f"meas tran por_end find v(p) at={stop:g}\n",
                  f"meas tran por_start find v(p) at={start:g}\n",
                  f"if por_start < {top / 2:g}\n",
                  "echo kick: not released at the dip's start\n",
                  "quit 1\n",
                  "end\n",
                  f"if por_end < {top / 2:g}\n",
                  "let low = middle\n",
                  "else\n",
                  "let high = middle\n",
                  "end\n",
                  "let k = k + 1\n",
                  "end\n",
                  f"let depth{index} = (low + high) / 2\n"]
    lines += ["print " + " ".join(f"depth{index}" for index in range(len(levels))) + "\n",
              "quit\n", ".endc\n", ".end\n"]
    return "".join(lines)


def dip_points(start, top, depth, width, edge=DIP_EDGE):
    """(time, VDD) corners of one dip from top to depth, held width."""
    if width < 0 or edge <= 0:
        raise ValueError("a dip needs a width of 0 or more and an edge")
    return [(start, top), (start + edge, depth), (start + edge + width, depth),
            (start + 2 * edge + width, top)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points) + ")"


def dip_deck(header, netlist, temperature, depth, width, top=DIP_VDD, code=0,
             idle=True, edge=DIP_EDGE, start=SEARCH_START, judge=SEARCH_JUDGE):
    """One dip of a released macro, held width between its edges: low_s, the
    time that por_n spends below VDD/2 with VDD above DIP_FLOOR, from the
    dip's start to `judge` after its end; released_v, por_n less VDD/2 at
    the dip's start. From the operating point at top. idle holds the timer
    idle (tmr and armd at 0 V); otherwise the operating point finds it
    armed, as after a release, and a trip holds reset to the window's end."""
    end = start + 2 * edge + width
    stop = end + judge
    points = [(0.0, top)] + \
        dip_points(start, top, depth, width, edge) + [(stop, top)]
    timer = dict(tmr="0") if idle else dict(armd="armd_D")
    return (head(f"dip to {depth:g} V for {width:g} s, timer "
                 + ("idle" if idle else "armed"), header, netlist, temperature)
            + ".option rshunt=1e12\n"
            + f"VDD vsrc 0 {pwl(points)}\n"
            + SUPPLY
            + "EHALF half 0 vdd 0 0.5\n"
            + macro("D", "vdd", code, por="por", **timer)
            + f".tran 1n {stop:.12g} 0 50n\n"
            + ".control\n"
            + "run\n"
            + f"let low = (v(por) lt v(half)) * (v(vdd) gt {DIP_FLOOR:g})\n"
            + f"meas tran low_s integ low from={start:.12g} to={stop:.12g}\n"
            + "let released = v(por) - v(half)\n"
            + f"meas tran released_v find released at={start:.12g}\n"
            + "quit\n"
            + ".endc\n"
            + ".end\n")


def shifter_deck(header, netlist, temperature):
    """por_n released and asserted by filt, then vdd run down under a
    released macro: ls_rel_n, ls_rel_p, ls_ast_n, ls_ast_p, the time from
    por_n at VDD/2 to por_n_lv and por_lv at vdd_lv/2 on its rise (release)
    and fall (assertion), and ls_vdd, vdd where the first output shows
    reset on the run-down. The timer is held idle. The release delays may
    be negative: the shifter's input trips below VDD/2."""
    top = LS_START + LS_CHARGE
    low = LS_ASSERT + LS_DISCHARGE
    again = LS_AGAIN + LS_CHARGE
    stop = LS_RUNDOWN + LS_FALL + 2e-6
    down = f"{LS_RUNDOWN:g} {{vdd}} {LS_RUNDOWN + LS_FALL:g} 0"
    return (head("shifter delays and the lowest vdd it passes a release at",
                 header, netlist, temperature)
            + f"VDD vdd 0 pwl(0 0 1u {{vdd}} {down})\n"
            + "VLV vlv 0 pwl(0 0 1u {vdd_lv})\n"
            + f"VF f 0 pwl(0 0 {LS_START:g} 0 {top:g} {{vdd}} {LS_ASSERT:g} {{vdd}} "
              f"{low:g} 0 {LS_AGAIN:g} 0 {again:g} {{vdd}} {down})\n"
            + "EHALF half 0 vdd 0 0.5\n"
            + "EHALFLV halflv 0 vlv 0 0.5\n"
            + "VTM tm 0 0\n"
            + macro("S", "vdd", 0, filt="f", por="p", tmr="tm", core="vlv")
            + "* loads of the harness\n"
            + "XLP lp p vdd vdd sg13_hv_pmos w=2u l=0.5u\n"
            + "XLN lp p 0 0 sg13_hv_nmos w=1u l=0.5u\n"
            + "XLPN ln por_n_lv_S vlv vlv sg13_lv_pmos w=1.12u l=0.13u\n"
            + "XLNN ln por_n_lv_S 0 0 sg13_lv_nmos w=0.74u l=0.13u\n"
            + "CLN por_n_lv_S 0 20f\n"
            + "XLPR lr por_lv_S vlv vlv sg13_lv_pmos w=1.12u l=0.13u\n"
            + "XLNR lr por_lv_S 0 0 sg13_lv_nmos w=0.74u l=0.13u\n"
            + "CLR por_lv_S 0 20f\n"
            + f".tran 1n {stop:g} 0 50n uic\n"
            + ".control\n"
            + "run\n"
            + f"meas tran t_rel   when v(p)=v(half) rise=1 from={LS_START:g}\n"
            + f"meas tran t_rel_n when v(por_n_lv_S)=v(halflv) rise=1 from={LS_START:g}\n"
            + f"meas tran t_rel_p when v(por_lv_S)=v(halflv) fall=1 from={LS_START:g}\n"
            + f"meas tran t_ast   when v(p)=v(half) fall=1 from={LS_ASSERT:g}\n"
            + f"meas tran t_ast_n when v(por_n_lv_S)=v(halflv) fall=1 from={LS_ASSERT:g}\n"
            + f"meas tran t_ast_p when v(por_lv_S)=v(halflv) rise=1 from={LS_ASSERT:g}\n"
            + f"meas tran v_off_n find v(vdd) when v(por_n_lv_S)=v(halflv) fall=1 "
              f"from={LS_RUNDOWN:g}\n"
            + f"meas tran v_off_p find v(vdd) when v(por_lv_S)=v(halflv) rise=1 "
              f"from={LS_RUNDOWN:g}\n"
            + "let ls_rel_n = t_rel_n - t_rel\n"
            + "let ls_rel_p = t_rel_p - t_rel\n"
            + "let ls_ast_n = t_ast_n - t_ast\n"
            + "let ls_ast_p = t_ast_p - t_ast\n"
            + "let ls_vdd = (v_off_n gt v_off_p)*v_off_n + (v_off_n le v_off_p)*v_off_p\n"
            + "print ls_rel_n ls_rel_p ls_ast_n ls_ast_p ls_vdd\n"
            + "quit\n"
            + ".endc\n"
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
        for kind, deck in (("clamp", clamp_deck), ("arm", arm_deck),
                           ("rundown", rundown_deck), ("letgo", letgo_deck)):
            found.append((f"{kind}_{tag}",
                          deck(header, netlist, temperature,
                               Path(data_folder) / f"{kind}_{tag}.txt")))
        found.append((f"timercap_{tag}",
                      timer_cap_deck(header, netlist, temperature)))
        found.append((f"sentinel_{tag}",
                      sentinel_deck(header, netlist, temperature)))
        found.append((f"shifter_{tag}",
                      shifter_deck(header, netlist, temperature)))
    return found
