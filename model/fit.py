#------------------------------------------------------------------------------
# fit.py   The model's parameters from the block runs
#------------------------------------------------------------------------------
"""Parameters of regard_model.sv, one set a temperature, from block runs.

    V_REL(code) = v_rel0 - code * v_rel_step      front end's release trip (DC)
    V_AST(code) = v_ast0 - code * v_ast_step      front end's assertion trip (DC)
    tau_rel, tau_ast                              front end's lag, each way
    I_UP(vdd) = g_up * (vdd - v_up0)              filter charge current
    I_DN(vdd) = k_dn * (vdd - v_dn0)^2            filter discharge current
    c_filt                                        capacitance on filt
    V_SH(vdd) = v_sh0 + v_sh1 * vdd               Schmitt trigger, rising
    V_SL(vdd) = v_sl0 + v_sl1 * vdd               Schmitt trigger, falling
    I_J = c_filt * CLAMP_RATE * exp((filt - vdd - v_junction) / v_junction_slope)
          up to its knee, then a series resistance r_junction
                                                  filt's clamp above vdd
    c_bo                                          capacitance on tmr
    V_ARM(vdd) = v_arm0 + v_arm1 * vdd            tmr while released
    I_BO(vdd) = g_bo * (vdd - v_bo0)              timer's run-down current
    V_LET(vdd) = v_let0 + v_let1 * vdd            tmr where the clamp lets go
    V_RST(vdd) = v_rst0 + v_rst1 * vdd            tmr held by the restart follower
    c_sen                                         sentinel: its recovery takes
                                                  c_sen * vdd / I_UP(vdd)
    L_C(kick / vdd) through (kick_knee, level_knee),
    (kick_mid, level_mid), (kick_deep, level_deep)
                                                  the Schmitt trigger's falling
                                                  level after a fast return of
                                                  vdd, kick a high pass of vdd
                                                  with tau_kick
    w_shallow                                     W of the front end's dose
    ls_rel_n, ls_rel_p                            shifter, por_n's rise to
                                                  por_n_lv's rise, por_lv's fall
    ls_ast_n, ls_ast_p                            and por_n's fall to theirs
    ls_vdd                                        vdd below which the shifter
                                                  shows reset whatever por_n

Trip levels are taken on a 1 ms ramp and the lag from a 100 us ramp; both
come out of the two runs' difference, so the trips are the DC ones. The filter
currents are the effective ones over the swing the filter makes: from 0 to
V_SH while charging, from vdd to V_SL while discharging; the run-down current
likewise over the timer's swing, from V_ARM to V_LET. v_junction is filt less
vdd where the clamp carries the filter's own rate, CLAMP_RATE, out of c_filt,
and the clamp's current grows by e every v_junction_slope above it until the
line of the series resistance r_junction, with the same slope there, takes
over; a short dip therefore empties filt only in part.
The shortest tripping widths come from the bench's search (model/bench.py).
At V_AST - 0.3 V the detector trips: the model trips when the dose, the
integral of dt / W(vdd) below V_AST, reaches 1, with W linear between V_AST
(tau_ast) and that depth and flat below, and W there is set so that the
shortest tripping dip found, its 5 ns edges included, brings the dose to
exactly 1. Deeper dips trip by the collapse: filt empties into the junctions
while vdd is low, and a fast return of vdd lifts the Schmitt trigger's middle
node through its wake-up coupling, which the armed timer's clamp makes
regenerative. The collapse run gives, with the timer armed and 5 ns edges,
the knee (the shallowest depth at which a dip of 100 ns trips) and the
shortest tripping dips 0.2 V and 0.7 V below it; for each, the model's own
equations give filt and the kick at the end of the dip's return, and the
falling level L_C must meet filt there. L_C is linear between these three
knots, flat beyond the deepest, and below the knee's kick it falls to V_SL
along the first segment. The kick is vdd's rise filtered by a first-order high pass
of tau_kick, so that a linear return of dV in T gives dV (tau_kick / T)
(1 - exp(-T / tau_kick)); tau_kick comes from the kick run, the Schmitt
trigger alone with filt held halfway between its levels, as the ratio of the
swings that reset it on returns of 5 ns and 10 ns.
The shifter's figures come as the block run prints them, at the corner's vdd
and vdd_lv. Its input trips below VDD/2, so a release delay may be negative
(the model takes it at 0); an assertion delay may not.
"""
import math
import re
from pathlib import Path

import blocks

PARAMETERS = ("v_rel0", "v_rel_step", "v_ast0", "v_ast_step",
              "tau_rel", "tau_ast", "g_up", "v_up0", "k_dn", "v_dn0",
              "c_filt", "v_sh0", "v_sh1", "v_sl0", "v_sl1",
              "v_junction", "v_junction_slope", "r_junction", "c_bo", "v_arm0",
              "v_arm1", "g_bo", "v_bo0", "v_let0", "v_let1", "w_shallow",
              "ls_rel_n", "ls_rel_p", "ls_ast_n", "ls_ast_p", "ls_vdd",
              "v_rst0", "v_rst1", "c_sen", "tau_kick", "kick_knee", "level_knee",
              "kick_mid", "level_mid", "kick_deep", "level_deep")
DIPS = ("w_shallow",)      # in the order of blocks.DIP_DEPTHS
KICK = ("tau_kick", "kick_knee", "level_knee", "kick_mid", "level_mid", "kick_deep",
        "level_deep")
RETURN_STEPS = 200  # vdd's steps a sloped edge, as model/tb_profile.sv takes them
SHIFTER = ("ls_rel_n", "ls_rel_p", "ls_ast_n", "ls_ast_p", "ls_vdd")
LS_LONGEST = 1e-6   # s, the longest shifter delay taken as a measurement
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FIT_LOW = 2.0       # V, least supply of the current fits: the trips lie above
CLAMP_RATE = 1e6    # V/s, the filter's own rate (about 1.2 uA into 1.1 pF)
JUNCTION_KNEE = 30  # the exponential fit of the clamp stops at 30 times that current
SERIES_SHARE = 1 / 3    # the top third of the clamp sweep gives its series resistance


class FitError(Exception):
    """Block results that are missing, garbled or give no sensible fit."""


#------------------------------------------------------------------------------
# straight lines
#------------------------------------------------------------------------------
def line(xs, ys):
    """Least-squares intercept and slope of y against x."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("a line needs two points or more")
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise FitError("a line needs two different abscissae")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - slope * mx, slope


#------------------------------------------------------------------------------
# trips and lag
#------------------------------------------------------------------------------
def trips(slow, lag, slow_ramp=blocks.SLOW_RAMP, lag_ramp=blocks.LAG_RAMP,
          vmax=blocks.VMAX, lag_code=blocks.LAG_CODE):
    """Trip lines and lags from the slow runs {code: (release, assert)} and
    the lag run (release, assert) at lag_code.

    A first-order lag tau moves a trip by tau times the ramp's slope: later
    on a rise, earlier on a fall. The two ramps give tau, and the DC trips."""
    if lag_code not in slow:
        raise FitError(f"no slow trip run at the lag's code {lag_code}")
    slow_rate, lag_rate = vmax / slow_ramp, vmax / lag_ramp
    if lag_rate <= slow_rate:
        raise FitError("the lag run must ramp faster than the slow runs")
    release, assertion = slow[lag_code]
    tau_rel = (lag[0] - release) / (lag_rate - slow_rate)
    tau_ast = (assertion - lag[1]) / (lag_rate - slow_rate)
    if tau_rel < 0 or tau_ast < 0:
        raise FitError(f"the front end leads, which a lag cannot hold: "
                       f"release {tau_rel * 1e9:.1f} ns, assertion "
                       f"{tau_ast * 1e9:.1f} ns")
    codes = sorted(slow)
    dc_rel = [slow[code][0] - slow_rate * tau_rel for code in codes]
    dc_ast = [slow[code][1] + slow_rate * tau_ast for code in codes]
    v_rel0, rel_slope = line(codes, dc_rel)
    v_ast0, ast_slope = line(codes, dc_ast)
    if rel_slope >= 0 or ast_slope >= 0:
        raise FitError("trips must fall as the code rises")
    if v_ast0 >= v_rel0:
        raise FitError("assertion trip not below release trip: no hysteresis")
    return {"v_rel0": v_rel0, "v_rel_step": -rel_slope,
            "v_ast0": v_ast0, "v_ast_step": -ast_slope,
            "tau_rel": tau_rel, "tau_ast": tau_ast}


#------------------------------------------------------------------------------
# Schmitt trigger
#------------------------------------------------------------------------------
def schmitt(levels):
    """Lines of the rising and falling levels from {vdd: (up, down)}."""
    supplies = sorted(levels)
    for vdd in supplies:
        up, down = levels[vdd]
        if not 0 < down < up < vdd:
            raise FitError(f"Schmitt levels at {vdd:g} V out of order: "
                           f"down {down:.3f} V, up {up:.3f} V")
    v_sh0, v_sh1 = line(supplies, [levels[vdd][0] for vdd in supplies])
    v_sl0, v_sl1 = line(supplies, [levels[vdd][1] for vdd in supplies])
    return {"v_sh0": v_sh0, "v_sh1": v_sh1, "v_sl0": v_sl0, "v_sl1": v_sl1}


#------------------------------------------------------------------------------
# filter currents
#------------------------------------------------------------------------------
def read_filter(path):
    """Filter DC run: {vdd: [(filt, up, down)]}, from wrdata columns
    (sweep, vdd, sweep, filt, sweep, i_up, sweep, i_down)."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no filter data {path}")
    table = {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        fields = text.split()
        if not fields:
            continue
        if len(fields) != 8 or not all(NUMBER.fullmatch(f) for f in fields):
            raise FitError(f"{path.name}, line {number}: garbled: {text.strip()}")
        values = [float(field) for field in fields]
        vdd = round(values[1], 6)
        table.setdefault(vdd, []).append((values[3], values[5], values[7]))
    if not table:
        raise FitError(f"{path.name}: no points")
    return table


def interpolate(points, x):
    """Linear interpolation in sorted (x, y) points, refusing to extrapolate."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise FitError(f"{x:.3f} V lies outside the swept filt range")


def charge_time_per_farad(points, start, stop):
    """Integral of dV / I from start to stop (s/F) through points (V, I),
    trapezoids on the grid with the ends interpolated."""
    low, high = min(start, stop), max(start, stop)
    inner = [(v, i) for v, i in points if low < v < high]
    grid = [(low, interpolate(points, low))] + inner + \
           [(high, interpolate(points, high))]
    total = 0.0
    for (v0, i0), (v1, i1) in zip(grid, grid[1:]):
        if i0 <= 0 or i1 <= 0:
            raise FitError(f"no current between {v0:.2f} and {v1:.2f} V")
        total += (v1 - v0) * 0.5 * (1 / i0 + 1 / i1)
    return total


def currents(table, shape, low=FIT_LOW):
    """Effective charge and discharge currents against vdd, and their fits.

    shape gives V_SH(vdd) and V_SL(vdd). The charge runs filt from 0 to V_SH,
    the discharge from vdd to V_SL."""
    supplies = [vdd for vdd in sorted(table) if vdd >= low - 1e-9]
    if len(supplies) < 3:
        raise FitError(f"fewer than three supplies at or above {low} V")
    up, down = [], []
    for vdd in supplies:
        rows = sorted(row for row in table[vdd] if row[0] <= vdd + 1e-9)
        v_sh = shape["v_sh0"] + shape["v_sh1"] * vdd
        v_sl = shape["v_sl0"] + shape["v_sl1"] * vdd
        charging = [(filt, i_up) for filt, i_up, _ in rows]
        falling = [(filt, i_dn) for filt, _, i_dn in rows]
        up.append(v_sh / charge_time_per_farad(charging, 0.0, v_sh))
        down.append((vdd - v_sl) / charge_time_per_farad(falling, v_sl,
                                                          rows[-1][0]))
    v_up_cross, g_up = line(supplies, up)
    root_k_cross, root_k = line(supplies, [math.sqrt(i) for i in down])
    if g_up <= 0 or root_k <= 0:
        raise FitError("filter currents do not grow with the supply")
    return {"g_up": g_up, "v_up0": -v_up_cross / g_up,
            "k_dn": root_k ** 2, "v_dn0": -root_k_cross / root_k}, \
           list(zip(supplies, up, down))


#------------------------------------------------------------------------------
# DC sweeps written by wrdata
#------------------------------------------------------------------------------
def read_wrdata(path, count):
    """Rows of count vectors from wrdata's (sweep, value) column pairs."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no data {path}")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        fields = text.split()
        if not fields:
            continue
        if len(fields) != 2 * count or not all(NUMBER.fullmatch(f) for f in fields):
            raise FitError(f"{path.name}, line {number}: garbled: {text.strip()}")
        rows.append(tuple(float(field) for field in fields[1::2]))
    if not rows:
        raise FitError(f"{path.name}: no points")
    return rows


def crossing(points, level):
    """First x where y, through sorted (x, y) points, reaches level from
    the side of the first point."""
    rising = points[0][1] < level
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            return x0 + (x1 - x0) * (level - y0) / (y1 - y0)
    raise FitError(f"the sweep never reaches {level:.4g}")


#------------------------------------------------------------------------------
# filt's clamp and the timer
#------------------------------------------------------------------------------
def junction(rows, c_filt, rate=CLAMP_RATE, knee=JUNCTION_KNEE, series=SERIES_SHARE):
    """The clamp of filt above vdd from (filt - vdd, current out of filt):
    v_junction, the offset where it carries c_filt * rate; v_junction_slope,
    the volts a factor e of current, from a straight line through
    ln(current) against the offset where the current lies between a tenth
    and `knee` times c_filt * rate; r_junction, the series resistance that
    takes over above, from a straight line through the current over the top
    `series` of the sweep."""
    points = sorted(rows)
    if points[0][0] > 1e-9 or any(current < -1e-9 for _, current in points):
        raise FitError("the clamp sweep must start at vdd and draw current out of filt")
    unit = c_filt * rate
    used = [(offset, math.log(current)) for offset, current in points
            if 0.1 * unit <= current <= knee * unit]
    if len(used) < 3:
        raise FitError("the clamp sweep has too few points for its slope")
    _, slope = line([offset for offset, _ in used], [log for _, log in used])
    if not slope > 0:
        raise FitError("the clamp's current does not grow with the offset")
    top = [(offset, current) for offset, current in points
           if offset >= (1 - series) * points[-1][0]]
    if len(top) < 3 or top[-1][1] < knee * unit:
        raise FitError("the clamp sweep does not reach its series resistance")
    _, conductance = line([offset for offset, _ in top], [current for _, current in top])
    if not conductance > 0:
        raise FitError("the clamp's current does not grow at the top of the sweep")
    return {"v_junction": crossing(points, unit), "v_junction_slope": 1.0 / slope,
            "r_junction": 1.0 / conductance}


def arm(rows, low=FIT_LOW):
    """Line of tmr's start level against vdd from (vdd, tmr) while released."""
    points = [(vdd, tmr) for vdd, tmr in sorted(rows) if vdd >= low - 1e-9]
    if len(points) < 3:
        raise FitError(f"fewer than three supplies at or above {low} V")
    for vdd, tmr in points:
        if not 0 < tmr < vdd:
            raise FitError(f"tmr {tmr:.3f} V at {vdd:g} V lies outside 0..vdd")
    v_arm0, v_arm1 = line(*zip(*points))
    if v_arm1 <= 0:
        raise FitError("tmr's start level must rise with the supply")
    return {"v_arm0": v_arm0, "v_arm1": v_arm1}


def let_go(rows):
    """Line of V_LET against vdd from (vdd, tmr, filt): at each supply the
    tmr at which filt, charging, falls through vdd/2 as tmr rises."""
    table = {}
    for vdd, tmr, filt in rows:
        table.setdefault(round(vdd, 6), []).append((tmr, filt))
    if len(table) < 2:
        raise FitError("the let-go run needs two supplies or more")
    supplies = sorted(table)
    levels = []
    for vdd in supplies:
        points = sorted(table[vdd])
        if points[0][1] < vdd / 2:
            raise FitError(f"filt already below vdd/2 at the lowest tmr, {vdd:g} V")
        levels.append(crossing(points, vdd / 2))
    v_let0, v_let1 = line(supplies, levels)
    return {"v_let0": v_let0, "v_let1": v_let1}


def rundown(rows, shape, low=FIT_LOW):
    """I_BO = g_bo * (vdd - v_bo0) from (vdd, tmr, current out of tmr), the
    effective current over tmr's swing from V_ARM(vdd) to V_LET(vdd); shape
    holds those lines."""
    table = {}
    for vdd, tmr, current in rows:
        table.setdefault(round(vdd, 6), []).append((tmr, current))
    supplies = [vdd for vdd in sorted(table) if vdd >= low - 1e-9]
    if len(supplies) < 3:
        raise FitError(f"fewer than three supplies at or above {low} V")
    currents_found = []
    for vdd in supplies:
        top = shape["v_arm0"] + shape["v_arm1"] * vdd
        bottom = shape["v_let0"] + shape["v_let1"] * vdd
        if not 0 < bottom < top:
            raise FitError(f"V_LET {bottom:.3f} V not below V_ARM {top:.3f} V at {vdd:g} V")
        points = sorted(table[vdd])
        currents_found.append((top - bottom) / charge_time_per_farad(points, bottom, top))
    cross, g_bo = line(supplies, currents_found)
    if g_bo <= 0:
        raise FitError("the run-down current must grow with the supply")
    return {"g_bo": g_bo, "v_bo0": -cross / g_bo}


def restart_level(rows, low=FIT_LOW):
    """Line of V_RST against vdd from (vdd, tmr held by the arm, tmr held by
    the restart follower); the restart must hold tmr above the arm."""
    points = [(vdd, held) for vdd, _, held in sorted(rows) if vdd >= low - 1e-9]
    if len(points) < 3:
        raise FitError(f"fewer than three supplies at or above {low} V")
    for (vdd, armed, held) in [row for row in sorted(rows) if row[0] >= low - 1e-9]:
        if not armed < held < vdd:
            raise FitError(f"restart level {held:.3f} V at {vdd:g} V is not between "
                           f"the arm's {armed:.3f} V and vdd")
    v_rst0, v_rst1 = line(*zip(*points))
    return {"v_rst0": v_rst0, "v_rst1": v_rst1}


def timer(arm_rows, letgo_rows, rundown_rows, c_bo):
    """Every parameter of the timer at one temperature; arm_rows hold
    (vdd, tmr by the arm, tmr by the restart follower)."""
    if not 1e-15 < c_bo < 1e-9:
        raise FitError(f"capacitance on tmr {c_bo:g} F is not sensible")
    shape = arm([(vdd, armed) for vdd, armed, _ in arm_rows]) | let_go(letgo_rows)
    return shape | rundown(rundown_rows, shape) | {"c_bo": c_bo} | \
        restart_level(arm_rows)


def sentinel(times, shape, supplies=blocks.SENTINEL_VDD):
    """c_sen from the sentinel's recovery times, one at each supply, and
    the filter's charge line in shape: the mean of t * I_UP(vdd) / vdd."""
    if len(times) != len(supplies):
        raise FitError(f"{len(supplies)} sentinel times needed, {len(times)} given")
    found = []
    for vdd, t in zip(supplies, times):
        if not 10e-9 < t < 10e-6:
            raise FitError(f"the sentinel's recovery {t:g} s at {vdd:g} V is not sensible")
        current = shape["g_up"] * (vdd - shape["v_up0"])
        if current <= 0:
            raise FitError(f"no charge current at {vdd:g} V")
        found.append(t * current / vdd)
    return {"c_sen": sum(found) / len(found)}


def relaxed(offset, dt, p, rate=CLAMP_RATE):
    """filt less vdd after dt of the junctions' pull, vdd held, as the model
    takes it: exponential below the knee, a series resistance above."""
    v_j, v_s, r_j, c = (p[name] for name in ("v_junction", "v_junction_slope",
                                             "r_junction", "c_filt"))
    i_k = v_s / r_j
    u_k = v_j + v_s * math.log(i_k / (c * rate))
    rest = dt
    if offset > u_k:
        tau = r_j * c
        w = offset - u_k + i_k * r_j
        t_knee = tau * math.log(w / (i_k * r_j))
        if rest < t_knee:
            return u_k - i_k * r_j + w * math.exp(-rest / tau)
        offset, rest = u_k, rest - t_knee
    return v_j - v_s * math.log(math.exp(-(offset - v_j) / v_s) + rate * rest / v_s)


def return_state(p, depth, width, edge, top=blocks.DIP_VDD, steps=RETURN_STEPS):
    """(filt, kick / vdd) at the end of a dip's return as the model steps
    them, the front end released throughout: from top, filt charged, a fall
    of `edge` to depth, held `width`, a return of `edge`; vdd held between
    `steps` steps an edge, and filt charged by I_UP, emptied above vdd."""
    filt, kick, held = top, 0.0, top

    def step(level, dt):
        nonlocal filt, kick, held
        current = max(p["g_up"] * (held - p["v_up0"]), 0.0)
        ceiling = max(filt, held)
        filt = min(filt + current * dt / p["c_filt"], ceiling)
        if filt > held:
            filt = relaxed(filt - held, dt, p) + held
        kick = max(kick * math.exp(-dt / p["tau_kick"]) + level - held, 0.0)
        held = level

    for index in range(1, steps + 1):
        step(top + (depth - top) * index / steps, edge / steps)
    step(depth, width)
    for index in range(1, steps + 1):
        step(depth + (top - depth) * index / steps, edge / steps)
    return filt, kick / top


def kick_levels(shape, cases=blocks.KICK_CASES, top=blocks.DIP_VDD):
    """(edge, filt) of each kick case: its share of the way from V_SL to
    V_SH at top, from the Schmitt trigger's lines in shape."""
    v_sh = shape["v_sh0"] + shape["v_sh1"] * top
    v_sl = shape["v_sl0"] + shape["v_sl1"] * top
    if not 0 < v_sl < v_sh < top:
        raise FitError(f"Schmitt levels at {top:g} V out of order: {v_sl:.3f}, {v_sh:.3f} V")
    return [(edge, v_sl + share * (v_sh - v_sl)) for edge, share in cases]


def kick_time(depths, cases=blocks.KICK_CASES, top=blocks.DIP_VDD):
    """tau_kick from the kick run's depths, one for each case: the same
    share on a return of T and of 2 T takes swings in the ratio
    g(2 T) / g(T) = (1 + exp(-T / tau_kick)) / 2."""
    if len(depths) != 2 or len(cases) != 2:
        raise FitError(f"two kick depths needed, {len(depths)} given")
    (fast, share_a), (slow, share_b) = cases
    if share_a != share_b or abs(slow - 2 * fast) > 1e-15:
        raise FitError("the kick cases must share a level, the second returning in twice the time")
    for depth in depths:
        if not 0.01 < depth < top - 0.01:
            raise FitError(f"the kick run ends at {depth:.3f} V: no switch inside the search")
    ratio = (top - depths[0]) / (top - depths[1])
    if not 0.5 < ratio < 1:
        raise FitError(f"the slower return keeps {ratio:.3f} of the kick: no tau fits")
    return {"tau_kick": -fast / math.log(2 * ratio - 1)}


def collapse(knee, points, p, tau, top=blocks.DIP_VDD, knee_width=blocks.KNEE_WIDTH,
             edge=blocks.DIP_EDGE):
    """The knots of L_C from the collapse run: knee, the shallowest depth
    at which a dip held knee_width trips, and points, (depth, shortest
    tripping width) below it, deepest last; p holds the filter's, the
    junctions' and the Schmitt trigger's parameters."""
    runs = [(knee, knee_width)] + list(points)
    if len(runs) != 3:
        raise FitError(f"a knee and two collapse points needed, {len(runs)} given")
    for depth, width in runs:
        if not 0 <= depth < top or not 0 < width <= knee_width:
            raise FitError(f"collapse run {width:g} s at {depth:g} V is not sensible")
    if not runs[0][0] > runs[1][0] > runs[2][0]:
        raise FitError("the collapse points must lie deeper and deeper below the knee")
    knots = [return_state(p | {"tau_kick": tau}, depth, width, edge, top)
             for depth, width in runs]
    kicks = [kick for _, kick in knots]
    if not kicks[0] < kicks[1] < kicks[2]:
        raise FitError("a deeper dip must leave more kick")
    if not knots[0][0] < knots[1][0]:
        raise FitError(f"the collapse level falls from the knee ({knots[0][0]:.3f} V) "
                       f"to the point below it ({knots[1][0]:.3f} V)")
    names = ("knee", "mid", "deep")
    return {"tau_kick": tau} | {f"kick_{name}": kick for name, (_, kick) in zip(names, knots)} \
        | {f"level_{name}": level for name, (level, _) in zip(names, knots)}


#------------------------------------------------------------------------------
# the level shifter
#------------------------------------------------------------------------------
def shifter(figures, longest=LS_LONGEST, vmax=blocks.VMAX):
    """The shifter's parameters from the block run's printed figures:
    delays within +-longest, assertion delays not negative (por_n passes
    VDD/2 before the shifter's input trips), ls_vdd within 0..vmax."""
    found = {}
    for name in SHIFTER:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"no sensible shifter figure {name}: {value}")
        found[name] = float(value)
    for name in ("ls_rel_n", "ls_rel_p", "ls_ast_n", "ls_ast_p"):
        if abs(found[name]) > longest:
            raise FitError(f"{name} {found[name] * 1e9:.1f} ns lies beyond "
                           f"{longest * 1e9:g} ns")
    for name in ("ls_ast_n", "ls_ast_p"):
        if found[name] < 0:
            raise FitError(f"{name} {found[name] * 1e9:.2f} ns: an output leads "
                           "por_n's fall, edges swapped?")
    if not 0 < found["ls_vdd"] < vmax:
        raise FitError(f"ls_vdd {found['ls_vdd']:.3f} V lies outside 0..{vmax:g} V")
    return found


#------------------------------------------------------------------------------
# the front end's dose on a dip
#------------------------------------------------------------------------------
def dose_below(levels, widths, depth):
    """Integral of dv / W(v) from depth up to levels[0], W linear between the
    (level, width) points, levels falling and ending at or below depth."""
    total = 0.0
    for upper, lower, w_upper, w_lower in zip(levels, levels[1:], widths, widths[1:]):
        if lower >= upper:
            raise FitError("the dip levels must fall")
        if upper <= depth:
            break
        bottom = max(lower, depth)
        w_bottom = w_lower + (w_upper - w_lower) * (bottom - lower) / (upper - lower)
        if abs(w_upper - w_bottom) < 1e-9 * w_upper:
            total += (upper - bottom) / w_upper
        else:
            total += (upper - bottom) * math.log(w_upper / w_bottom) / (w_upper - w_bottom)
    return total


def dose_widths(measured, tau_ast, v_ast, top=blocks.DIP_VDD, edge=blocks.DIP_EDGE):
    """{w_shallow}: W at V_AST - 0.3 V such that
    the shortest tripping dip measured at each depth (held for its width,
    with edges of `edge` from and back to `top`) gives a dose of exactly 1.
    Solved from the shallowest depth down, each by bisection on log W. Where
    the bare edges trip (a width of 0), W is 0 there: the model trips as vdd
    reaches that depth, and no deeper depth may follow."""
    if not tau_ast > 0:
        raise FitError(f"tau_ast {tau_ast:g} s is not sensible")
    levels = [v_ast] + [v_ast - blocks.DIP_SHALLOW if depth == "shallow" else depth
                        for depth in blocks.DIP_DEPTHS]
    if any(lower >= upper for upper, lower in zip(levels, levels[1:])) or levels[-1] < 0:
        raise FitError("the dip depths must fall below V_AST")
    widths, found = [tau_ast], {}
    for name, depth in zip(DIPS, levels[1:]):
        if widths[-1] == 0:
            raise FitError(f"{name} lies below a depth whose bare edges trip")
        width = measured.get(name)
        if width is None or not width >= 0:
            raise FitError(f"no sensible shortest dip for {name}: {width}")
        ramp = 2 * edge / (top - depth)
        if width == 0:
            # the bare edges trip: the dose must run away as vdd reaches depth
            widths.append(0.0)
            found[name] = 0.0
            continue

        def dose(w):
            return width / w + ramp * dose_below(levels[:len(widths) + 1], widths + [w], depth)
        low, high = 1e-13, 1e-2
        if dose(high) >= 1.0:
            raise FitError(f"the edges alone trip at {depth:g} V: no W for {name}")
        if dose(low) <= 1.0:
            raise FitError(f"no W short enough for {name} at {depth:g} V")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if dose(middle) > 1.0:
                low = middle
            else:
                high = middle
        widths.append(high)
        found[name] = high
    return found


#------------------------------------------------------------------------------
# whole set, and the file the model reads
#------------------------------------------------------------------------------
def parameter_set(slow, lag, levels, table, c_filt, extra=None, sentinel_times=None):
    """Every parameter at one temperature but the dips' and the kick's;
    extra holds the clamp's, the timer's and the shifter's."""
    if not 1e-15 < c_filt < 1e-9:
        raise FitError(f"capacitance on filt {c_filt:g} F is not sensible")
    shape = schmitt(levels)
    fitted, _ = currents(table, shape)
    found = trips(slow, lag) | shape | fitted | {"c_filt": c_filt} | (extra or {})
    if sentinel_times is not None:
        found |= sentinel(sentinel_times, fitted)
    missing = [name for name in PARAMETERS
               if name not in found and name not in DIPS and name not in KICK]
    if missing:
        raise FitError("no value for " + ", ".join(missing))
    return found


def params_text(sets, title):
    """Parameter file: comment lines, then 'name temperature value' lines."""
    lines = [f"# {line}" for line in title.splitlines()]
    for temperature in sorted(sets):
        for name in PARAMETERS:
            lines.append(f"{name} {temperature:g} {sets[temperature][name]:.9e}")
    return "\n".join(lines) + "\n"


def value_at(sets, name, temperature):
    """A parameter at a temperature: the parabola through the three, as the
    model takes it."""
    temperatures = sorted(sets)
    if len(temperatures) != 3:
        raise FitError("a parameter needs three temperatures")
    total = 0.0
    for i, ti in enumerate(temperatures):
        weight = 1.0
        for j, tj in enumerate(temperatures):
            if j != i:
                weight *= (temperature - tj) / (ti - tj)
        total += weight * sets[ti][name]
    return total


def read_params(path):
    """{temperature: {name: value}} of a parameter file, every name at every
    temperature."""
    sets = {}
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        if not text.strip() or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3 or fields[0] not in PARAMETERS or \
                not all(NUMBER.fullmatch(f) for f in fields[1:]):
            raise FitError(f"{path}, line {number}: garbled: {text.strip()}")
        sets.setdefault(float(fields[1]), {})[fields[0]] = float(fields[2])
    if len(sets) != 3 or any(set(values) != set(PARAMETERS)
                             for values in sets.values()):
        raise FitError(f"{path}: needs every parameter at three temperatures")
    return sets
