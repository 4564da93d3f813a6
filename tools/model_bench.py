#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loopmodel  # noqa: E402
from loopmodel import MeasureError  # noqa: E402

SUPPLY_LOW, SUPPLY_HIGH = 1.08, 1.32
TEMP_ENDS = (-40.0, 125.0)
# VINT points of the tuning curve as offsets from the measured VREF, which is a
# fixed share of VDD. They run down from the top so that the ring runs as far as
# it can, then up again to find where a stopped ring starts.
SWEEP_DOWN = (0.25, 0.1, 0.0, -0.08, -0.15)
SWEEP_UP = (-0.05,)
SWEEP_SHORT = (0.2, 0.05, -0.1, -0.2)
PUMP_POINTS = (0.15, 0.4, 0.55, 0.7)            # V, VINT points of the pump currents
# Each window is judged over its second half, and a ring with fewer than two full
# edges there is taken as stopped. The windows below set the lowest F read.
WINDOW = 0.8                                     # us, a point at or above VREF (2.5 MHz)
WINDOW_LOW = 1.2                                 # us, a point below VREF (1.7 MHz)
WINDOW_FLOOR = 8.0                               # us, VINT = 0 V (0.5 MHz)
# At -40 C code 63 gave its first ring period about 1.1 us after EN, with erratic
# edges before it, so a sweep's first window, which is not judged, lasts past that
# at the high codes.
SWEEP_SETTLE = 0.8                               # us
SWEEP_SETTLE_HIGH = 1.6                          # us, codes 48 and above
# The band search holds code 0 while bias, ring and preset start, and so does the
# search run. Code 63 is judged there with the divider, codes 32 and 0 in a run
# without it, where long windows cost little.
SEARCH_START = 0.8                               # us, code 0 from EN
SEARCH_WINDOW = 1.6                              # us, code 63 (two whole P periods down to 7.5 MHz)
SEARCH_LOW_CODES = (32, 0)
SEARCH_LOW_WINDOW = 1.6                          # us (1.25 MHz)
# A larger time step lets the solver run through the counter's clock skew, and the
# counter then miscounts on transistors that divide by four exactly at this step.
DIVIDER_STEP = 0.2                               # ns, largest time step of the divider run
SWEEP_STEP = 2.0                                 # ns, largest time step of the ring alone
RELEASE_PHASES = 8
# The first model search only picks the code to sweep, and the ring's lag is measured
# on that sweep, so the search runs with a lag of one model step.
NO_LAG = {"tau_ref": 1.0, "exponent": 0.0, "f_floor": 1.0}
RETRY_OPTIONS = ("", ".option maxord=1", ".option method=trap", ".option reltol=1e-4 maxord=1")
STOP_MAIN = 60.0                                 # us, past the specification's 40 us lock time


class BenchError(Exception):
    pass


class Notes(list):
    """Notes printed as they are taken, so that a run cut short still shows them."""

    def append(self, text):
        print(f"model: {text}", file=sys.stderr, flush=True)
        super().append(text)


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    setting = {name: os.environ[name] for name in names}
    setting["vdd"] = float(setting["SIGNOFF_VDD"])
    setting["temp"] = float(setting["SIGNOFF_TEMP"])
    with open(setting["SIGNOFF_HEADER"]) as handle:
        setting["header"] = handle.read()
    for pattern in (r"^\.temp\s", r"^\.param\s+vdd\s*="):
        if not re.search(pattern, setting["header"], re.MULTILINE):
            raise BenchError(f"the header has no line matching '{pattern}'")
    return setting


def header_at(setting, temp, vdd):
    text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", setting["header"], flags=re.MULTILINE)
    return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text, flags=re.MULTILINE)


def write_spiceinit(folder, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {os.path.join(osdi, name)}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# NGSPICE
def simulate(setting, name, title, body, temp, vdd, columns, zero_start=False):
    """Runs one deck in SIGNOFF_DIR and returns its wrdata columns by name. With
    zero_start, a deck whose operating point is not found is run from zero."""
    folder = setting["SIGNOFF_DIR"]
    header = os.path.join(folder, f"{name}.header.spice")
    with open(header, "w") as handle:
        handle.write(header_at(setting, temp, vdd))
    data = f"{name}.dat"
    deck = "\n".join([
        title,
        f".include {header}",
        f".include {setting['SIGNOFF_NETLIST']}",
        body.replace("{data}", data).replace("{columns}", " ".join(columns)),
        ".end",
        "",
    ])
    # PSP103 has no Newton limiting, so a run can stop with "timestep too small" at
    # one set of options and pass at another. Each retry adds the next option set.
    for attempt, options in enumerate(RETRY_OPTIONS):
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck.replace("\n.control\n", f"\n{options}\n.control\n", 1) if options else deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model: {name} took {after.ru_utime - before.ru_utime:.1f} CPU s"
              + (f" with '{options}'" if options else ""), file=sys.stderr)
        with open(os.path.join(folder, f"{name}.log")) as handle:
            text = handle.read()
        stopped = "timestep too small" in text.lower()
        if not stopped or attempt == len(RETRY_OPTIONS) - 1:
            break
    # Where no option set finds an operating point, a tuning deck starts from every
    # node at 0 V with the supplies on from t = 0. It judges nothing in its first
    # window, in which EN rises and bias and ring start, so the start is forgotten
    # before the first figure is read.
    if zero_start and stopped and "initial timepoint" in text:
        with open(path, "w") as handle:
            handle.write(re.sub(r"^(tran\s.*)$", r"\1 uic", deck, count=1, flags=re.MULTILINE))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model: {name} took {after.ru_utime - before.ru_utime:.1f} CPU s from a zero start (uic)",
              file=sys.stderr)
        with open(os.path.join(folder, f"{name}.log")) as handle:
            text = handle.read()
    problems = [line for line in text.splitlines()
                if re.search(r"^error|\serror:|timestep too small|simulation interrupted|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(problems[:3])}")
    try:
        table = np.loadtxt(os.path.join(folder, data), ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: cannot read {data}: {error}")
    if table.shape[1] != 2 * len(columns) or len(table) < 10 or not np.all(np.isfinite(table)):
        raise BenchError(f"{name}: {data} does not hold {len(columns)} finite columns")
    run = {"time": table[:, 0]}
    for index, column in enumerate(columns):
        run[column] = table[:, 2 * index + 1]
    return run


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def full_edges(time, value, vdd):
    """Rising crossings of VDD/2 by edges that swing from below 0.2 VDD to above
    0.8 VDD, so that a runt from a ring that is starting or stalling is not counted."""
    rises = crossings(time, value, vdd / 2, True)
    lows = crossings(time, value, 0.2 * vdd, False)
    highs = crossings(time, value, 0.8 * vdd, True)
    edges, armed = [], value[0] < 0.2 * vdd
    events = sorted([(t, 0) for t in lows] + [(t, 1) for t in rises] + [(t, 2) for t in highs])
    pending = None
    for t, kind in events:
        if kind == 0:
            armed, pending = True, None
        elif kind == 1 and armed:
            pending = t
        elif kind == 2 and pending is not None:
            edges.append(pending)
            armed, pending = False, None
    return np.array(edges)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}u {v:.6g}" for t, v in points) + ")"


def held(levels, hold, edge=0.02):
    holds = hold if isinstance(hold, (list, tuple)) else [hold] * len(levels)
    points, start = [], 0.0
    for index, (level, length) in enumerate(zip(levels, holds)):
        points.append((start + (edge if index else 0.0), level))
        start += length
        points.append((start, level))
    return points


# TUNING CURVE OF GM AND CCO
DIVIDER = """
* CLKGEN ON THE RING, BRIDGE AS ITS LOAD
xclk f en vbn p pb pm qr vdd 0 clkgen
xppf p pb x y 0 ppf
xwp p 0 cparasitic c=12f
xwpb pb 0 cparasitic c=12f
"""

def window_length(offset):
    return WINDOW if offset >= 0 else WINDOW_LOW


def tuning(setting, name, start, windows, holds, temp, vdd, divider=False, preset=False, step=SWEEP_STEP, lag=False):
    """F at each (code, VINT) window after a start window that is not judged, 0 where
    the ring does not run. holds gives the length of each window, the start first.
    With the divider, clkgen is driven by the ring itself and loaded with the bridge,
    and the F edges in each P period and the counter states advanced on each F edge
    are counted. With lag, the ring's lag law fitted to the F edges after each
    VINT step, or the reason why it could not be fitted, is returned after VREF."""
    # EN rises after the operating point, so the ring starts from its reset state as
    # it does at power-up.
    windows = [start] + list(windows)
    if len(holds) != len(windows):
        raise BenchError(f"{name}: {len(holds)} window lengths for {len(windows)} windows")
    starts = np.concatenate([[0.0], np.cumsum(holds)])
    stop = float(starts[-1])
    vint = pwl(held([v for _, v in windows], holds))
    bits = []
    for bit in range(6):
        levels = [vdd * ((code >> bit) & 1) for code, _ in windows]
        bits.append(f"vc{bit} c{bit}s 0 {pwl(held(levels, holds))}\nrc{bit} c{bit}s c{bit} 1k")
    body = f"""
* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
ven ens 0 pwl(0 0 0.1u 0 0.102u {{vdd}})
ren ens en 1k
iib vdd ibs 2u
rib ibs ibias 10k

* CODE AND VINT
{chr(10).join(bits)}
{{vint_lines}}

* GM AND CCO WITH THEIR LOADS
xgm vint c0 c1 c2 c3 c4 c5 en ibias vbn vref ictrl vdd 0 gm
xcco ictrl en f vdd 0 cco
xwi ictrl 0 cparasitic c=5f
xwf f 0 cparasitic c=10f
xwr vref 0 cparasitic c=50f
xfout fout f vdd 0 sg13g2_buf_1
{{divider_lines}}.option reltol=1e-4
.control
set num_threads=1
save v(f) v(vref){{divider_save}}
tran {step:g}n {stop:g}u
wrdata {{data}} {{columns}}
.endc
"""
    # at the preset VINT is tied to the gm's own reference, as the pump's follower holds it
    vint_lines = "rv vref vint 1k" if preset else f"vv vs 0 {vint}\nrv vs vint 1k"
    body = body.replace("{vint_lines}", vint_lines)
    columns = ["v(f)", "v(vref)"] + (["v(p)", "v(qr)"] if divider else [])
    body = body.replace("{divider_save}", " v(p) v(qr)" if divider else "").replace("{divider_lines}", DIVIDER if divider else "")
    run = simulate(setting, name, "tuning curve of gm and cco", body, temp, vdd, columns, zero_start=True)
    time = run["time"] * 1e6
    edges = full_edges(time, run["v(f)"], vdd)
    results = []
    for index, (code, v) in enumerate(windows):
        judged, end = starts[index] + 0.5 * holds[index], starts[index + 1]
        inside = edges[(edges > judged) & (edges <= end)]
        if index == 0:
            continue
        f_mhz = (len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 2 else 0.0
        results.append((code, v, f_mhz))
    inside = (time > starts[1] + 0.5 * holds[1]) & (time <= starts[2])
    vref = float(np.mean(run["v(vref)"][inside]))
    if preset:
        results = [(code, vref, f_mhz) for code, _, f_mhz in results]
    if lag:
        steps = [(1e3 * (starts[k] + 0.01), 1e3 * starts[k + 1]) for k in range(1, len(windows))
                 if windows[k][1] != windows[k - 1][1] and windows[k][0] == windows[k - 1][0]]
        try:
            return results, vref, loopmodel.ring_lag(1e3 * edges, steps)
        except MeasureError as error:
            return results, vref, f"{name}: {error}"
    if not divider:
        return results, vref
    # F edges in every P period after the start window, each of which must be four
    marks = crossings(time, run["v(p)"], vdd / 2, True)
    marks = marks[marks > starts[1]]
    counts = [int(np.count_nonzero((edges > a + 0.001) & (edges <= b + 0.001))) for a, b in zip(marks[:-1], marks[1:])]
    return results, vref, counts, divide_pattern(time, run, vdd, starts[1])


def divide_pattern(time, run, vdd, start):
    """Counter states advanced on each F edge from the first rising edge after start,
    read from P and QR. The QR replica lags by a few ns, so each state is read just
    before the next F edge."""
    rising = crossings(time, run["v(f)"], vdd / 2, True)
    rising = rising[rising > start]
    if len(rising) < 3:
        return []
    falling = crossings(time, run["v(f)"], vdd / 2, False)
    edges = np.sort(np.concatenate([rising, falling[falling > rising[0]]]))
    marks = 0.5 * (edges[:-1] + edges[1:]) + 0.4 * np.diff(edges)
    index = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}
    states = [index[(int(np.interp(m, time, run["v(p)"]) > vdd / 2), int(np.interp(m, time, run["v(qr)"]) > vdd / 2))]
              for m in marks]
    steps = [(b - a) % 4 for a, b in zip(states[:-1], states[1:])][1:]
    return steps[:len(steps) // 2 * 2]


# PUMP
def pump(setting, vref, temp, vdd, widths):
    """UP and DN currents over VINT, charge per pulse beyond current times width
    with pulses as wide as the PFD's reset delays, the net charge of an UP and DN
    pair as the PFD gives at lock, C_INT and the preset settling, from two pump
    instances."""
    hold = 0.2
    levels = []
    for v in PUMP_POINTS:
        levels += [v, v, v]
    up_levels = [vdd if k % 3 == 1 else 0.0 for k in range(len(levels))]
    dn_levels = [vdd if k % 3 == 2 else 0.0 for k in range(len(levels))]
    stop_held = hold * len(levels)
    pulse_start = stop_held + 0.2
    pulses = 6
    period = 0.1
    train = pulses * period + 0.2
    # UP alone, DN alone, then both together
    width_up, width_dn = (max(w, 0.3) * 1e-3 for w in widths)
    up_pulse = []
    dn_pulse = []
    for k in range(pulses):
        for t0, pulse, width in ((pulse_start, up_pulse, width_up), (pulse_start + train, dn_pulse, width_dn),
                                 (pulse_start + 2 * train, up_pulse, width_up),
                                 (pulse_start + 2 * train, dn_pulse, width_dn)):
            t0 += k * period
            pulse += [(t0, 0.0), (t0 + 0.0002, vdd), (t0 + width, vdd), (t0 + width + 0.0002, 0.0)]
    up_pulse.sort()
    dn_pulse.sort()
    rest = [(stop_held + 0.002, 0.0)]
    up_points = held(up_levels, hold) + rest + up_pulse
    dn_points = held(dn_levels, hold) + rest + dn_pulse
    stop = pulse_start + 3 * train + 0.1
    hold_level = vref
    vint_points = held(levels, hold) + [(stop_held + 0.02, hold_level), (stop, hold_level)]
    free_up = [(0.0, 0.0), (2.9, 0.0), (2.902, vdd), (3.9, vdd), (3.902, 0.0), (max(stop, 4.0), 0.0)]
    stop = max(stop, 4.0)
    body = f"""
* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
iib vdd vbn 2u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vref vrefs 0 {vref:.6g}
rref vrefs vref 10k

* PFD OUTPUTS THROUGH KIT BUFFERS
vup ups 0 {pwl(up_points)}
xbup up ups vdd 0 sg13g2_buf_1
vdn dns 0 {pwl(dn_points)}
xbdn dn dns vdd 0 sg13g2_buf_1
vle les 0 pwl(0 0 0.05u 0 0.07u {{vdd}})
rle les le 1k
vlo los 0 0
xblo lo los vdd 0 sg13g2_buf_1
vfup fups 0 {pwl(free_up)}
xbfup fup fups vdd 0 sg13g2_buf_1
vfle fles 0 pwl(0 0 2.8u 0 2.82u {{vdd}})
rfle fles fle 1k

* HELD PUMP AND FREE PUMP
vvint vs 0 {pwl(vint_points)}
xpump up dn le vbn vref vs vdd 0 cp
xfree fup lo fle vbn vref vfree vdd 0 cp
xwv vfree 0 cparasitic c=5f
.ic v(vfree)=0
.control
set num_threads=1
save i(vvint) v(up) v(dn) v(vfree)
tran 2n {stop:g}u
wrdata {{data}} {{columns}}
.endc
"""
    run = simulate(setting, "pump", "pump currents, charge per pulse, integrator and preset", body, temp, vdd,
                   ["i(vvint)", "v(up)", "v(dn)", "v(vfree)"])
    time = run["time"] * 1e6
    current = run["i(vvint)"] * 1e6         # uA from the pump into the held VINT

    def mean(a, b):
        inside = (time >= a) & (time <= b)
        if np.count_nonzero(inside) < 3:
            raise BenchError(f"pump: no samples from {a} to {b} us")
        return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    table = []
    for index, v in enumerate(PUMP_POINTS):
        windows = [((3 * index + k) * hold + 0.5 * hold, (3 * index + k + 1) * hold - 0.01) for k in range(3)]
        idle, up_on, dn_on = (mean(a, b) for a, b in windows)
        i_up, i_dn = up_on - idle, idle - dn_on
        if i_up <= 0.05 or i_dn <= 0.05:
            raise BenchError(f"pump: no up or down current at VINT {v} V ({i_up:.3f}, {i_dn:.3f} uA)")
        table.append((v, i_up, i_dn))

    # charge per pulse beyond the current times the measured width
    def pulse_edges(signal, start):
        rise = crossings(time, run[signal], vdd / 2, True)
        fall = crossings(time, run[signal], vdd / 2, False)
        rise = rise[(rise > start - 0.01) & (rise < start + pulses * period)]
        fall = fall[(fall > start - 0.01) & (fall < start + pulses * period + 0.05)]
        if len(rise) != pulses or len(fall) != pulses or np.any(fall <= rise):
            raise BenchError(f"pump: {signal} pulses not seen ({len(rise)} and {len(fall)} edges)")
        return (fall - rise) * 1e3                 # ns

    def train_charge(start):
        inside = (time >= start - 0.05) & (time <= start + pulses * period - 0.05)
        idle = mean(start - 0.12, start - 0.02)
        return float(np.trapezoid(current[inside] - idle, time[inside])) / pulses * 1e3     # fC per pulse

    # uA times ns is fC
    i_hold = [float(np.interp(hold_level, [p[0] for p in table], [p[k] for p in table])) for k in (1, 2)]
    charges, applied = [], []
    for k, signal in enumerate(("v(up)", "v(dn)")):
        start = pulse_start + k * train
        width = float(np.mean(pulse_edges(signal, start)))
        sign = 1.0 if k == 0 else -1.0
        charges.append(sign * train_charge(start) - i_hold[k] * width)
        applied.append(width)
    start = pulse_start + 2 * train
    pair_widths = [float(np.mean(pulse_edges(signal, start))) for signal in ("v(up)", "v(dn)")]
    pair = train_charge(start)
    predicted = (i_hold[0] * pair_widths[0] + charges[0]) - (i_hold[1] * pair_widths[1] + charges[1])

    # preset slew and settling, and C_INT, from the free pump
    v_free = run["v(vfree)"]
    preset = float(np.mean(v_free[(time > 2.6) & (time < 2.78)]))
    if abs(preset - vref) > 0.05:
        raise BenchError(f"pump: the preset holds {preset:.3f} V against VREF {vref:.3f} V")
    marks = []
    for share in (0.2, 0.6, 0.8, 0.95):
        reach = crossings(time, v_free, share * preset, True)
        if len(reach) == 0:
            raise BenchError(f"pump: the preset never reaches {100 * share:.0f} % of its value")
        marks.append(reach[0])
    slew = 0.4 * preset / (marks[1] - marks[0])                              # V/us
    settle = (marks[3] - marks[2]) / math.log(4.0) * 1000.0                  # ns
    v0 = float(np.interp(3.0, time, v_free))
    v1 = float(np.interp(3.8, time, v_free))
    if v1 - v0 < 0.01:
        raise BenchError(f"pump: the free integrator does not ramp ({v0:.3f} to {v1:.3f} V)")
    i_ramp = np.interp(0.5 * (v0 + v1), [p[0] for p in table], [p[1] for p in table])
    c_int = i_ramp * 0.8 / (v1 - v0)                                         # uA us / V = pF
    return {"table": table, "q_up": charges[0], "q_dn": charges[1], "widths": applied,
            "pair_fc": pair, "pair_model_fc": predicted, "preset_v": preset,
            "preset_slew": slew, "preset_tau": settle, "c_int": c_int}


# BRIDGE
def bridge_crossing(tau, step, period):
    """Crossing after the drive edge of the loaded bridge in steady state, ns."""
    return tau * math.log(2.0 * (1.0 + step) / (1.0 + math.exp(-period / (2.0 * tau))))


def bridge(setting, temp, vdd):
    """tau and jump of the bridge from its crossings at three drive frequencies."""
    periods = (300.0, 500.0, 800.0)        # ns, drive period
    cycles = 6
    points, start = [], 0.0
    sources = []
    for period in periods:
        for k in range(cycles):
            t0 = start + k * period
            points += [(t0, 0.0), (t0 + 0.3, vdd), (t0 + period / 2, vdd), (t0 + period / 2 + 0.3, 0.0)]
        start += cycles * period
    p_points = " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)
    pb_points = " ".join(f"{t:.6g}n {vdd - v:.6g}" for t, v in points)
    sources.append(f"vp ps 0 pwl({p_points})\nrp ps p 30\nvpb pbs 0 pwl({pb_points})\nrpb pbs pb 30")
    body = f"""
{sources[0]}
xppf p pb x y 0 ppf
xwx x 0 cparasitic c=6f
xwy y 0 cparasitic c=6f
.control
set num_threads=1
save v(p) v(x) v(y)
tran 0.5n {start:g}n
wrdata {{data}} {{columns}}
.endc
"""
    run = simulate(setting, "bridge", "bridge crossing against drive period", body, temp, vdd,
                   ["v(p)", "v(x)", "v(y)"])
    time = run["time"] * 1e9
    rise = crossings(time, run["v(p)"], vdd / 2, True)
    zero = crossings(time, run["v(x)"] - run["v(y)"], 0.0, True)
    measured, start = [], 0.0
    for period in periods:
        edge = rise[(rise > start + (cycles - 1) * period - 1.0)][0]
        after = zero[zero > edge]
        if len(after) == 0 or after[0] - edge > period / 2:
            raise BenchError(f"bridge: no crossing in the last drive period at {period} ns")
        measured.append(after[0] - edge)
        start += cycles * period
    def misfit(tau, step):
        return sum((bridge_crossing(tau, step, p) - m) ** 2 for p, m in zip(periods, measured))

    best = min((misfit(tau, step), tau, step)
               for step in np.linspace(0.2, 0.45, 51) for tau in np.linspace(50.0, 400.0, 351))
    span_tau, span_step = 1.0, 0.005
    for _ in range(4):
        _, tau0, step0 = best
        best = min((misfit(tau, step), tau, step)
                   for step in np.linspace(step0 - span_step, step0 + span_step, 21)
                   for tau in np.linspace(tau0 - span_tau, tau0 + span_tau, 21))
        span_tau, span_step = span_tau / 10, span_step / 10
    error, tau, step = best
    residual = math.sqrt(error / len(periods))
    if residual > 0.5:
        raise BenchError(f"bridge: one pole does not fit its crossings (rms {residual:.2f} ns)")
    return {"bridge_tau": tau, "bridge_step": step, "crossings": list(zip(periods, measured))}


def lock_drive_period(tau, step):
    """Drive period at which the crossing falls a quarter period after the edge."""
    low, high = 1.0, 20000.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if bridge_crossing(tau, step, middle) > middle / 4:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# DETECTION PATH
def path(setting, drive_period, temp, vdd):
    """clkgen and core from a bench clock 13 % below lock, so that UP pulses
    stand clear: delays from F to P, PM and QR, the bridge crossing, and the
    crossing-to-PFD delay that makes the measured pulses."""
    f_period = drive_period / 4
    drives = 3
    stop = 20.0 + drives * drive_period + 20.0
    body = f"""
.include {loopmodel.ROOT}/circuits/core.spice

* SUPPLY, BIAS AND CLOCK
vdd vdd 0 {{vdd}}
ven ens 0 {{vdd}}
ren ens en 1k
iib vdd vbn 2u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vref vrefs 0 0.5
rref vrefs vref 10k
vf fs 0 pulse(0 {{vdd}} 10n 0.3n 0.3n {f_period / 2 - 0.3:.4f}n {f_period:.4f}n)
xbf f fs vdd 0 sg13g2_buf_2
vle les 0 pwl(0 0 5n 0 5.2n {{vdd}})
rle les le 1k
vvint vs 0 0.55
rv vs vint 1k

* CLOCK GENERATOR AND CORE WITH THEIR WIRE LOADS
xclk f en vbn p pb pm qr vdd 0 clkgen
xcore p pb pm qr le vbn vref vint vdd 0 core
xwp p 0 cparasitic c=12f
xwpb pb 0 cparasitic c=12f
xwpm pm 0 cparasitic c=5f
xwqr qr 0 cparasitic c=5f
.control
set num_threads=1
save v(f) v(p) v(pm) v(qr) v(xcore.x) v(xcore.y) v(xcore.up) v(xcore.dn)
tran 0.5n {stop:g}n
wrdata {{data}} {{columns}}
.endc
"""
    columns = ["v(f)", "v(p)", "v(pm)", "v(qr)", "v(xcore.x)", "v(xcore.y)", "v(xcore.up)", "v(xcore.dn)"]
    run = simulate(setting, "path", "detection path from a bench clock", body, temp, vdd, columns)
    time = run["time"] * 1e9
    half = vdd / 2
    f_rise = crossings(time, run["v(f)"], half, True)
    judged = 20.0 + (drives - 1.5) * drive_period

    def delay_after(edges, reference):
        edges = edges[edges > judged]
        if len(edges) < 2:
            raise BenchError("path: too few edges in the judged drive periods")
        values = [e - reference[reference < e][-1] for e in edges]
        return float(np.mean(values)), edges

    p_delay, p_edges = delay_after(np.concatenate([crossings(time, run["v(p)"], half, r) for r in (True, False)]), f_rise)
    pm_delay, _ = delay_after(np.concatenate([crossings(time, run["v(pm)"], half, r) for r in (True, False)]), f_rise)
    qr_delay, _ = delay_after(np.concatenate([crossings(time, run["v(qr)"], half, r) for r in (True, False)]), f_rise)
    if not (0 < p_delay < f_period / 2 and 0 < pm_delay < f_period / 2 and 0 < qr_delay < f_period / 2):
        raise BenchError(f"path: a clkgen delay is not below half an F period ({p_delay:.2f}, {pm_delay:.2f}, {qr_delay:.2f} ns)")

    difference = run["v(xcore.x)"] - run["v(xcore.y)"]
    crossing_times = np.sort(np.concatenate([crossings(time, difference, 0.0, r) for r in (True, False)]))
    p_all = np.sort(p_edges)
    crossing = []
    for edge in p_all[:-1]:
        after = crossing_times[(crossing_times > edge) & (crossing_times < edge + drive_period / 2)]
        if len(after) != 1:
            raise BenchError("path: not one bridge crossing in a half period")
        crossing.append(after[0] - edge)
    crossing = float(np.mean(crossing))

    pulses = {}
    for side, signal in (("up", "v(xcore.up)"), ("dn", "v(xcore.dn)")):
        pulses[side] = (crossings(time, run[signal], half, True), crossings(time, run[signal], half, False))
    starts, reset = pfd_pulses(pulses["up"], pulses["dn"], p_all[:-1], drive_period / 2)
    # VO edge = P edge + crossing + det_delay, QR edge = next F edge + qr_delay
    det_delay = float(np.mean(starts)) + f_period + qr_delay - p_delay - crossing
    return {"p_delay": p_delay, "pm_delay": pm_delay, "qr_delay": qr_delay, "det_delay": det_delay,
            "crossing": crossing, "reset_up": reset[0], "reset_dn": reset[1]}


def pfd_pulses(up, dn, halves, length):
    """UP start less DN start in every half period from each of halves that holds
    one pulse on each side, and the mean time from the later start to the end of
    the UP and of the DN pulse. up and dn are (rising, falling) crossing arrays."""
    offsets, ends_up, ends_dn = [], [], []
    for edge in halves:
        seen = []
        for rise, fall in (up, dn):
            rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
            inside = rise[(rise > edge) & (rise < edge + length)]
            if len(inside) > 1:
                raise BenchError("path: more than one PFD pulse on a side in a half period")
            if len(inside) == 0:
                seen.append(None)
                continue
            after = fall[fall > inside[0]]
            if len(after) == 0:
                raise BenchError("path: a PFD pulse does not end")
            seen.append((inside[0], after[0]))
        if None in seen:
            continue
        (up_start, up_end), (dn_start, dn_end) = seen
        later = max(up_start, dn_start)
        offsets.append(up_start - dn_start)
        ends_up.append(up_end - later)
        ends_dn.append(dn_end - later)
    if len(offsets) < 2:
        raise BenchError("path: fewer than two half periods with an UP and a DN pulse")
    reset = (float(np.mean(ends_up)), float(np.mean(ends_dn)))
    if min(reset) <= 0:
        raise BenchError(f"path: a PFD pulse ends before the later edge ({reset[0]:.3f}, {reset[1]:.3f} ns)")
    return np.array(offsets), reset


# TUNING TABLE
def tuning_table(code, down, up, at_preset, floor=None):
    """Running curve at the code found, with F at the preset and F at VINT = 0 V
    started by EN where they were measured, the same shape scaled to F at the preset
    of every other searched code, and the ring's stop and start frequencies."""
    points = {v: f for _, v, f in down}
    points.update({v: f for other, v, f in at_preset if other == code and f > 0})
    if floor is not None:
        points[0.0] = floor
    curve = sorted(points.items())
    running = [(v, f) for v, f in curve if f > 0]
    if len(running) < 2:
        raise BenchError(f"the ring runs at fewer than two VINT points at code {code}")
    lowest = running[0][1]
    started = [v for _, v, f in up if f > 0]
    if started:
        start = float(np.interp(min(started), [v for v, _ in running], [f for _, f in running]))
    else:
        start = running[min(1, len(running) - 1)][1]
    table = [(code, v, f) for v, f in curve]
    for other, v_preset, f_preset in at_preset:
        reference = float(np.interp(v_preset, [v for v, _ in running], [f for _, f in running]))
        if other != code:
            table += [(other, v, f * f_preset / reference) for v, f in curve]
    return table, 0.5 * lowest, max(start, 0.5 * lowest)


# PARAMETER FILES
def write_parameters(path, vdd, bridge_fit, timing, pump_fit, curve, cco_fstop, cco_fstart, lag, divide=()):
    running = [f for _, _, f in curve if f > 0]
    if not running:
        raise BenchError("the ring never runs on the tuning curve")
    lines = [
        f"vdd {vdd:.6g}",
        f"bridge_tau {bridge_fit['bridge_tau']:.6g}",
        f"bridge_step {bridge_fit['bridge_step']:.6g}",
        "det_offset 0",
        f"det_delay {timing['det_delay']:.6g}",
        f"reset_up {timing['reset_up']:.6g}",
        f"reset_dn {timing['reset_dn']:.6g}",
        f"p_delay {timing['p_delay']:.6g}",
        f"pm_delay {timing['pm_delay']:.6g}",
        f"qr_delay {timing['qr_delay']:.6g}",
        f"c_int {pump_fit['c_int']:.6g}",
        f"q_up {pump_fit['q_up']:.6g}",
        f"q_dn {pump_fit['q_dn']:.6g}",
        f"preset_v {pump_fit['preset_v']:.6g}",
        f"preset_tau {pump_fit['preset_tau']:.6g}",
        f"preset_slew {pump_fit['preset_slew']:.6g}",
        f"cco_tau {lag['tau_ref']:.6g}",
        f"cco_tau_exp {lag['exponent']:.6g}",
        f"cco_tau_floor {lag['f_floor']:.6g}",
        f"cco_fstop {cco_fstop:.6g}",
        f"cco_fstart {cco_fstart:.6g}",
    ]
    lines += [f"pump {v:.6g} {i_up:.6g} {i_dn:.6g}" for v, i_up, i_dn in pump_fit["table"]]
    lines += [f"tune {code} {v:.6g} {f:.6g}" for code, v, f in curve]
    lines += [f"divide {step}" for step in divide]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# LOOP GAIN
def update_gain(parameters, code, vint, drive_period):
    """Pump step per update over the timing error it corrects, times the timing
    error per unit ln F and the slope of ln F against VINT, all at the lock point,
    with F(VINT) interpolated as the model does."""
    tau, step = parameters["bridge_tau"], parameters["bridge_step"]

    def error(scale):
        period = drive_period / scale
        return bridge_crossing(tau, step, period) - period / 4

    slope_time = abs(error(1.01) - error(0.99)) / (math.log(1.01) - math.log(0.99))     # ns
    curve = sorted((v, f) for c, v, f in parameters["curve"] if c == code)
    vs = np.array([v for v, _ in curve])
    fs = np.array([f for _, f in curve])
    delta = 0.005
    f_lock = float(np.interp(vint, vs, fs))
    if len(vs) < 2 or f_lock <= 0 or not (vs[0] <= vint - delta and vint + delta <= vs[-1]):
        raise BenchError(f"VINT at lock {vint:.3f} V is outside the running part of the tuning curve")
    dlnf = (np.interp(vint + delta, vs, fs) - np.interp(vint - delta, vs, fs)) / (2 * delta) / f_lock
    i_cp = float(np.interp(vint, [p[0] for p in parameters["pump"]],
                           [0.5 * (p[1] + p[2]) for p in parameters["pump"]]))
    volts_per_ns = i_cp * 1e-6 * 1e-9 / (parameters["c_int"] * 1e-12)
    return float(dlnf * volts_per_ns * slope_time)


def measured_range(params):
    """VINT span of the running tuning points in a parameter file."""
    points = []
    with open(params) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["tune"] and float(fields[3]) > 0:
                points.append(float(fields[2]))
    if not points:
        raise BenchError(f"{params} has no running tuning point")
    return min(points), max(points)


def other_temperature(temp):
    return TEMP_ENDS[1] if temp < sum(TEMP_ENDS) / 2 else TEMP_ENDS[0]


def sweep_at(setting, name, code, offsets, vref, temp, vdd):
    """Tuning points at offsets from VREF, VREF measured there and the ring's lag
    law fitted to the steps, or the reason why it could not be fitted."""
    points = [(code, vref + offset) for offset in offsets]
    holds = [SWEEP_SETTLE_HIGH if code >= 48 else SWEEP_SETTLE] + [window_length(offset) for offset in offsets]
    return tuning(setting, name, points[0], points, holds, temp, vdd, lag=True)


def conditions(setting, code, vref, temp, vdd):
    """Parameters at another temperature or supply: the bridge and the tuning curve
    at the code found are simulated there, the pump and detection path are taken
    from this corner. vref is VREF there, for the sweep points."""
    bridge_fit = bridge(setting, temp, vdd)
    sweep, measured, lag = sweep_at(setting, f"sweep_{temp:g}_{vdd:g}", code, SWEEP_SHORT, vref, temp, vdd)
    return bridge_fit, sweep, measured, tuning_table(code, sweep, [], []), lag


def lag_at(lag, fallback, notes):
    """The lag fitted on a short sweep, or the corner's own where too few steps ran."""
    if isinstance(lag, str):
        notes.append(f"{lag}; the lag measured at the corner is used there")
        return fallback
    notes.append(f"ring lag {lag['tau_ref']:.1f} ns at 10 MHz, exponent {lag['exponent']:.3f}, "
                 f"over {lag['f_floor']:.2f} to {lag['f_top']:.2f} MHz")
    return lag


def main():
    usage_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    setting = environment()
    folder = setting["SIGNOFF_DIR"]
    write_spiceinit(folder, setting["PDK_ROOT"])
    vdd, temp = setting["vdd"], setting["temp"]
    notes = Notes()

    # BLOCKS AT THIS CORNER
    bridge_fit = bridge(setting, temp, vdd)
    lock_period = lock_drive_period(bridge_fit["bridge_tau"], bridge_fit["bridge_step"])
    timing = path(setting, 1.15 * lock_period, temp, vdd)
    search_start = (0, 0.0)
    search_curve, vref, counts, divide = tuning(setting, "search", search_start, [(63, 0.0)], [SEARCH_START, SEARCH_WINDOW],
                                                temp, vdd, divider=True, preset=True, step=DIVIDER_STEP)
    low_curve, _ = tuning(setting, "search_low", search_start, [(code, 0.0) for code in SEARCH_LOW_CODES],
                          [SEARCH_START] + [SEARCH_LOW_WINDOW] * len(SEARCH_LOW_CODES), temp, vdd, preset=True)
    search_curve += low_curve
    pump_fit = pump(setting, vref, temp, vdd, (timing["reset_up"], timing["reset_dn"]))
    figures = {}
    if counts:
        figures["divider_ok"] = int(all(count == 4 for count in counts))
    else:
        notes.append("the ring ran no whole P period at the preset, so the divider is not checked")
    notes.append(f"bridge tau {bridge_fit['bridge_tau']:.2f} ns, step {bridge_fit['bridge_step']:.4f}, "
                 f"lock near F = {4e3 / lock_period:.3f} MHz")
    notes.append(f"delays F to P {timing['p_delay']:.3f}, PM {timing['pm_delay']:.3f}, QR {timing['qr_delay']:.3f} ns, "
                 f"crossing to PFD {timing['det_delay']:.3f} ns, PFD reset to the end of UP {timing['reset_up']:.3f} "
                 f"and of DN {timing['reset_dn']:.3f} ns")
    notes.append(f"pump {pump_fit['table']}, q_up {pump_fit['q_up']:.2f} fC, q_dn {pump_fit['q_dn']:.2f} fC, "
                 f"C_INT {pump_fit['c_int']:.3f} pF, preset {pump_fit['preset_v']:.3f} V; an UP and DN pair of "
                 f"{pump_fit['widths'][0]:.3f} and {pump_fit['widths'][1]:.3f} ns gives {pump_fit['pair_fc']:.3f} fC "
                 f"against {pump_fit['pair_model_fc']:.3f} fC in the model")
    notes.append(f"F at the preset, VREF {vref:.3f} V: {[(c, round(float(f), 3)) for c, _, f in search_curve]} MHz; "
                 f"F edges per P period {counts}")
    figures["det_delay_ns"] = timing["det_delay"]
    figures["reset_up_ns"] = timing["reset_up"]
    figures["reset_dn_ns"] = timing["reset_dn"]
    figures["pair_charge_fc"] = pump_fit["pair_fc"]
    figures["c_int_pf"] = pump_fit["c_int"]
    figures["i_up_ua"] = float(np.interp(0.55, [p[0] for p in pump_fit["table"]], [p[1] for p in pump_fit["table"]]))
    figures["i_dn_ua"] = float(np.interp(0.55, [p[0] for p in pump_fit["table"]], [p[2] for p in pump_fit["table"]]))
    # A divider that miscounts is carried into the model as the states that the
    # transistor counter advanced on each F edge.
    if figures.get("divider_ok", 1):
        divide = ()
    elif divide:
        notes.append(f"clkgen driven by the ring does not divide by four; the model repeats its measured "
                     f"states per F edge: {' '.join(map(str, divide))}")
    else:
        notes.append("clkgen driven by the ring does not divide by four and too few F edges were seen to carry "
                     "its pattern into the model, so no loop figure is printed")
        return finish(figures, notes, usage_before)

    if not any(f > 0 for _, _, f in search_curve):
        notes.append("the ring runs at no searched code with VINT at the preset, so the loop cannot start")
        figures["locked"] = 0
        return finish(figures, notes, usage_before)

    # SEARCH ON THE MODEL
    binary = loopmodel.compile_model(folder)
    first = os.path.join(folder, "search.params")
    lowest = min([f for _, _, f in search_curve if f > 0], default=0.0)
    write_parameters(first, vdd, bridge_fit, timing, pump_fit, search_curve, 0.5 * lowest, 0.5 * lowest, NO_LAG,
                     divide=divide)
    record = loopmodel.run_model(binary, first, os.path.join(folder, "search.rec"), 80.0, vint0=0.0)
    closes = [event for event in record["closes"] if event[1] == 1]
    if not closes:
        raise BenchError("the band search on the model never closed the loop")
    code = closes[0][2]

    # MAIN RUN FROM EN
    # The curve is swept at the code that the first search found. Where the main run
    # finds another code, that code's curve is the swept one scaled to its F at the
    # preset. A second sweep took the bench past its time at typical.
    main_params = os.path.join(folder, "loop.params")
    sweep, _, lag = sweep_at(setting, f"sweep_{code}", code, SWEEP_DOWN + SWEEP_UP, vref, temp, vdd)
    if isinstance(lag, str):
        raise BenchError(f"no ring lag at code {code}: {lag}")
    notes.append(f"ring lag at code {code}: {lag['tau_ref']:.1f} ns at 10 MHz times (10 MHz / F) to the power "
                 f"{lag['exponent']:.3f}, fitted over {lag['f_floor']:.2f} to {lag['f_top']:.2f} MHz in "
                 f"{lag['windows']} steps, rms {lag['rms_cycles']:.4f} cycles")
    figures["ring_lag_ns"] = lag["tau_ref"]
    figures["ring_lag_exp"] = lag["exponent"]
    floor, _ = tuning(setting, f"floor_{code}", (code, 0.0), [(code, 0.0)], [0.4, WINDOW_FLOOR], temp, vdd)
    curve, fstop, fstart = tuning_table(code, sweep[:len(SWEEP_DOWN)], sweep[len(SWEEP_DOWN):], search_curve,
                                        floor=floor[0][2])
    notes.append(f"tuning at code {code}: {[(round(v, 3), round(float(f), 3)) for _, v, f in sweep]} MHz, "
                 f"{floor[0][2]:.3f} MHz at 0 V started by EN, "
                 f"ring stops below {fstop:.3f} MHz and starts above {fstart:.3f} MHz")
    write_parameters(main_params, vdd, bridge_fit, timing, pump_fit, curve, fstop, fstart, lag, divide=divide)
    record = loopmodel.run_model(binary, main_params, os.path.join(folder, "main.rec"), STOP_MAIN, vint0=0.0)
    result = loopmodel.lock_figures(record, vint_range=measured_range(main_params))
    if result.get("code", code) != code:
        notes.append(f"the main run found code {result['code']}, whose curve was scaled from code {code}")
    swept = code
    figures["floor_mhz"] = floor[0][2]
    figures["locked"] = result["locked"]
    figures["code"] = result.get("code", code)
    if not result["locked"]:
        notes.append(f"the main run does not settle in its {STOP_MAIN:g} us, so the cases are not run")
        return finish(figures, notes, usage_before)
    for name in ("lock_time_us", "overshoot_pct", "vint_lock_v", "period_ns"):
        figures[name] = result[name]
    drive = 4 * result["period_ns"]
    parameters = dict(bridge_fit, c_int=pump_fit["c_int"], pump=pump_fit["table"], curve=curve)
    figures["update_gain"] = update_gain(parameters, swept, result["vint_lock_v"], drive)

    code = result["code"]

    def locks(name, params, stop, final_params=None, **settings):
        run = loopmodel.run_model(binary, params, os.path.join(folder, f"{name}.rec"), stop, **settings)
        outcome = loopmodel.lock_figures(run, vint_range=measured_range(final_params or params))
        notes.append(f"{name}: locked {outcome['locked']}" +
                     (f", VINT {outcome['vint_lock_v']:.3f} V" if outcome["locked"] else ""))
        return outcome["locked"]

    # A mismatch sample is judged on its lock alone, so the cases run at the nominal corners only.
    with open(setting["SIGNOFF_HEADER"]) as handle:
        if "_mismatch" in handle.read():
            notes.append("mismatch sample: release, re-enable, recovery, band hold and supply step not run")
            return finish(figures, notes, usage_before)

    # RELEASE PHASES
    # The code is given and LOOP_EN steps over one drive period, so each run skips the search.
    release = [locks(f"release_{k}", main_params, STOP_MAIN, code=code, loop_en_us=f"{4.0 + k * drive / RELEASE_PHASES / 1000:.6f}")
               for k in range(RELEASE_PHASES)]
    figures["release_locked"] = int(all(release))

    # EN TOGGLED WHILE LOCKED
    off = 1.0 + result["lock_time_us"] + 2.0
    figures["reenable_locked"] = locks("reenable", main_params, off + 1.0 + result["lock_time_us"] + 6.0,
                                       vint0=0.0, en_off_us=off, en_on_us=off + 1.0)

    # VINT AT 0 V WITH THE LOOP CLOSED
    # The floor ring runs at about 1 MHz, so VINT climbs slowly from 0 V.
    figures["recovery_locked"] = locks("recovery", main_params, STOP_MAIN, code=code, loop_en_us=0.0, vint0=0.0)

    # BAND HOLD AT THE OTHER TEMPERATURE END
    other = other_temperature(temp)
    bridge_other, points, vref_other, sweep_other, lag_other = conditions(setting, code, vref, other, vdd)
    lag_other = lag_at(lag_other, lag, notes)
    notes.append(f"code {code} at {other:g} C, VREF {vref_other:.3f} V: {[(round(v, 3), round(float(f), 3)) for _, v, f in points]} MHz, lock near "
                 f"F = {4e3 / lock_drive_period(bridge_other['bridge_tau'], bridge_other['bridge_step']):.3f} MHz")
    hold_params = os.path.join(folder, "hold.params")
    write_parameters(hold_params, vdd, bridge_other, timing, pump_fit, *sweep_other, lag_other, divide=divide)
    figures["band_hold_locked"] = locks("band_hold", hold_params, STOP_MAIN, code=code, loop_en_us=4.0)

    # SUPPLY STEP FROM 1.08 V TO 1.32 V WHILE LOCKED
    supply_params = {}
    for level in (SUPPLY_LOW, SUPPLY_HIGH):
        if abs(level - vdd) < 1e-6:
            supply_params[level] = main_params
            continue
        # VREF is a fixed share of VDD
        bridge_level, points, vref_level, sweep_level, lag_level = conditions(setting, code, vref * level / vdd,
                                                                               temp, level)
        lag_level = lag_at(lag_level, lag, notes)
        notes.append(f"code {code} at {level:g} V, VREF {vref_level:.3f} V: {[(round(v, 3), round(float(f), 3)) for _, v, f in points]} MHz, lock near "
                     f"F = {4e3 / lock_drive_period(bridge_level['bridge_tau'], bridge_level['bridge_step']):.3f} MHz")
        path_level = os.path.join(folder, f"supply_{level:g}.params")
        write_parameters(path_level, level, bridge_level, timing, pump_fit, *sweep_level, lag_level, divide=divide)
        supply_params[level] = path_level
    # The step comes 26 us after LOOP_EN, once the loop at 1.08 V has settled.
    figures["supply_step_locked"] = locks("supply_step", supply_params[SUPPLY_LOW], STOP_MAIN,
                                          final_params=supply_params[SUPPLY_HIGH], code=code, loop_en_us=4.0,
                                          step_us=30.0, step_params=supply_params[SUPPLY_HIGH])
    return finish(figures, notes, usage_before)


def finish(figures, notes, usage_before):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - usage_before.ru_utime - usage_before.ru_stime
    notes.append(f"{cpu:.1f} CPU s in ngspice and the model")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
