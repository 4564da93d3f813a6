import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("model/vigmet_loop.sv", "model/vigmet_loop_tb.sv", "rtl/search.sv")

F_PER_DRIVE = 4         # clkgen divides F by four
LOCK_BAND = 0.001       # drive period within 0.1 % of its final value
TAIL = 1000.0           # ns, end of the run that sets the final value
MIN_STEP = 0.01         # V, smallest VINT step an overshoot share is taken on


class MeasureError(Exception):
    pass


# MODEL RUNS
def compile_model(folder):
    binary = os.path.join(folder, "loop.vvp")
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{result.stderr}")
    return binary


def run_model(binary, params, record, stop_us, **settings):
    arguments = ["vvp", "-n", binary, f"+params={params}", f"+record={record}", f"+stop_us={stop_us}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise MeasureError(f"model run failed ({' '.join(arguments[3:])}):\n{result.stdout}{result.stderr}")
    return read_record(record)


# RECORD
def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines or not lines[0].startswith("# time_ns kind value"):
        raise MeasureError(f"{path} is not a model record")

    edges, samples, enables, closes = [], [], [], []
    end = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            time = float(fields[0])
            kind = fields[1]
            if kind in ("f", "v"):
                value = float(fields[2])
                samples.append((time, value))
                if kind == "f":
                    edges.append(time)
            elif kind == "en":
                enables.append((time, int(fields[2])))
            elif kind == "loop_en":
                closes.append((time, int(fields[2]), int(fields[3])))
            elif kind == "step":
                pass
            elif kind == "end":
                end = time
            else:
                raise ValueError(kind)
        except (IndexError, ValueError):
            raise MeasureError(f"{path} line {number}: cannot read '{line}'")
    if end is None:
        raise MeasureError(f"{path} has no end line, so the run did not finish")

    record = {
        "edges": np.array(edges),
        "samples": np.array(samples).reshape(-1, 2),
        "enables": enables,
        "closes": closes,
        "end": end,
    }
    if len(record["edges"]) and np.any(np.diff(record["edges"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return record


def last_rise(events, before=None):
    times = [event[0] for event in events if event[1] == 1 and (before is None or event[0] <= before)]
    return times[-1] if times else None


# MEASUREMENTS
def drive_periods(edges):
    """Drive period ending at each F rising edge, in ns, over four F periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) <= F_PER_DRIVE:
        raise MeasureError(f"too few F edges for a drive period: {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("F edges are not in time order")
    return edges[F_PER_DRIVE:], edges[F_PER_DRIVE:] - edges[:-F_PER_DRIVE]


def final_period(times, periods, end, tail=TAIL, band=LOCK_BAND):
    """Mean drive period over the tail, or None when the tail is not settled."""
    inside = times >= end - tail
    if np.count_nonzero(inside) < 2 or times[-1] < end - 2 * float(np.max(periods)):
        return None
    final = float(np.mean(periods[inside]))
    if np.max(np.abs(periods[inside] - final)) > band * final:
        return None
    return final


def lock_time(times, periods, start, closed, end, tail=TAIL, band=LOCK_BAND):
    """Time from start to the edge after which every drive period stays within the
    band around its final value, not earlier than the loop closing; None when the
    run does not settle."""
    times = np.asarray(times, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if times.shape != periods.shape or times.size == 0:
        raise MeasureError("drive periods and their times do not match")
    final = final_period(times, periods, end, tail, band)
    if final is None:
        return None, None
    outside = np.nonzero(np.abs(periods - final) > band * final)[0]
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    return max(settled, closed) - start, final


def overshoot(samples, closed, final, periods_edges, min_step=MIN_STEP):
    """VINT overshoot past its final value after the loop closes, in percent of the
    step from its value at closing (at least min_step), with VINT averaged over each
    drive period so that pump ripple does not count."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 2 or len(samples) < 2:
        raise MeasureError("no VINT samples")
    time, vint = samples[:, 0], samples[:, 1]
    start = float(np.interp(closed, time, vint))
    step = final - start
    grid = np.asarray(periods_edges, dtype=float)
    grid = grid[grid > closed][::F_PER_DRIVE]
    if len(grid) < 2:
        raise MeasureError("no whole drive period after the loop closes")
    averages = []
    for a, b in zip(grid[:-1], grid[1:]):
        points = np.linspace(a, b, 33)
        averages.append(np.trapezoid(np.interp(points, time, vint), points) / (b - a))
    averages = np.array(averages)
    excess = (averages.max() - final) if step >= 0 else (final - averages.min())
    return 100.0 * max(excess, 0.0) / max(abs(step), min_step)


def final_vint(samples, end, tail=TAIL):
    samples = np.asarray(samples, dtype=float)
    inside = samples[:, 0] >= end - tail
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no VINT samples in the tail of the run")
    return float(np.mean(samples[inside, 1]))


def lock_figures(record, vint_range=(0.0, float("inf"))):
    """Lock time from EN, locked drive period, final VINT and overshoot of one run.
    A settled period with VINT outside vint_range, where the tuning curve is held
    at its end point, is no lock."""
    enable = last_rise(record["enables"])
    closed = last_rise(record["closes"])
    if enable is None:
        raise MeasureError("EN never rises")
    if closed is None:
        return {"locked": 0}
    closed = max(closed, enable)
    edges = record["edges"]
    edges = edges[edges > enable]
    if len(edges) <= F_PER_DRIVE:
        return {"locked": 0}                # the ring stopped or never started
    times, periods = drive_periods(edges)
    elapsed, final = lock_time(times, periods, enable, closed, record["end"])
    if elapsed is None:
        return {"locked": 0}
    vint = final_vint(record["samples"], record["end"])
    if not vint_range[0] <= vint <= vint_range[1]:
        return {"locked": 0}
    return {
        "locked": 1,
        "lock_time_us": elapsed / 1000.0,
        "period_ns": final / F_PER_DRIVE,
        "vint_lock_v": vint,
        "overshoot_pct": overshoot(record["samples"], closed, vint, edges),
        "code": [event[2] for event in record["closes"] if event[1] == 1][-1],
    }


# RING STOPS
GRID_WINDOW = 250.0     # ns, half width of the window that F is read over
GRID_EDGES = 3          # rising F edges a window needs for F to be read


def f_on_grid(edges, times, window=GRID_WINDOW, least=GRID_EDGES):
    """F in MHz from the rising F edges (ns) within window of each time (ns), or None
    where fewer than least edges fall there, as the ring is read as stopped."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("F edges must be finite and in time order")
    values = []
    for time in np.asarray(times, dtype=float):
        inside = edges[(edges > time - window) & (edges < time + window)]
        values.append((len(inside) - 1) / (inside[-1] - inside[0]) * 1e3 if len(inside) >= least else None)
    return values


def restarts(values):
    """How often F comes back on the grid after reading as stopped (None)."""
    count, stopped = 0, False
    for value in values:
        if value is None:
            stopped = True
        elif stopped:
            count, stopped = count + 1, False
    return count


# RING LAG
# The ring's frequency follows its current through the gm's mirror nodes, whose
# time constant grows as their current falls. The lag is taken as
#     dF/dt = (F_target - F) / tau(F),   tau(F) = tau_ref (LAG_REFERENCE / F) ** exponent
# on the ring's own present frequency, and fitted to the F edges after each step
# of a held VINT, with F at the step and F_target free in every window.
LAG_REFERENCE = 10.0    # MHz, frequency at which tau_ref is given
LAG_GRID = 2.0          # ns, integration step of the fit
LAG_MIN_PERIODS = 4     # whole periods after a step for its window to count


def lag_tau(f_mhz, tau_ref, exponent, f_floor):
    return tau_ref * (LAG_REFERENCE / np.maximum(f_mhz, f_floor)) ** exponent


def lag_cycles(edges, start, f0, target, tau_ref, exponent, f_floor):
    """Ring cycles between successive edges (ns) after a step at start, for arrays
    of starting and target frequencies (MHz) and lag laws that broadcast together."""
    f0, target, tau_ref, exponent = np.broadcast_arrays(*(np.asarray(x, dtype=float)
                                                          for x in (f0, target, tau_ref, exponent)))
    steps = int(np.ceil((edges[-1] - start) / LAG_GRID)) + 1
    position = (np.asarray(edges) - start) / LAG_GRID
    index = np.minimum(np.floor(position).astype(int), steps - 1)
    fraction = position - index
    wanted = {}
    for k in np.unique(np.concatenate([index, index + 1])):
        wanted[int(k)] = None
    f = f0.copy()
    cycles = np.zeros(f.shape)
    if 0 in wanted:
        wanted[0] = cycles.copy()
    for k in range(1, steps + 1):
        previous = f
        f = target + (f - target) * np.exp(-LAG_GRID / lag_tau(f, tau_ref, exponent, f_floor))
        cycles = cycles + 0.5 * (previous + f) * 1e-3 * LAG_GRID
        if k in wanted:
            wanted[k] = cycles
    at_edges = np.array([wanted[i] + fr * (wanted[i + 1] - wanted[i]) for i, fr in zip(index, fraction)])
    return np.diff(at_edges, axis=0)


def lag_windows(edges, steps, min_periods=LAG_MIN_PERIODS):
    """F edges (ns) after each step time up to the next, with F over the last whole
    period before it. Windows with fewer than min_periods whole periods are left out."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("F edges must be finite and in time order")
    windows = []
    for start, end in steps:
        if not end > start:
            raise MeasureError(f"a lag window ends before it starts ({start}, {end})")
        inside = edges[(edges > start) & (edges <= end)]
        before = edges[edges <= start]
        if len(inside) < min_periods + 1 or len(before) < 2:
            continue
        windows.append((float(start), inside, 1e3 / (before[-1] - before[-2])))
    return windows


def fit_windows(windows, tau_ref, exponent, f_floor, rounds=4, points=11):
    """Sum over the windows of the squared cycle errors of each window's best
    starting and target F, for an array of lag laws."""
    tau_ref, exponent = np.broadcast_arrays(np.asarray(tau_ref, dtype=float), np.asarray(exponent, dtype=float))
    laws = tau_ref.size
    total = np.zeros(laws)
    for start, edges, before in windows:
        periods = 1e3 / np.diff(edges)
        centre = np.tile([before, periods[-1]], (laws, 1))
        span = np.tile([0.5 * before, 0.6 * max(periods.max(), before)], (laws, 1))
        offsets = np.linspace(-1.0, 1.0, points)
        a, b = (grid.ravel() for grid in np.meshgrid(offsets, offsets))
        for _ in range(rounds):
            f0 = np.maximum(centre[:, :1] + a * span[:, :1], 0.01)
            target = np.maximum(centre[:, 1:] + b * span[:, 1:], 0.0)
            cycles = lag_cycles(edges, start, f0, target, tau_ref.reshape(-1, 1), exponent.reshape(-1, 1), f_floor)
            errors = np.sum((cycles - 1.0) ** 2, axis=0)
            index = np.argmin(errors, axis=1)
            rows = np.arange(laws)
            centre = np.stack([f0[rows, index], target[rows, index]], axis=1)
            span = span * 2.5 / (points - 1)
        total += errors[rows, index]
    return total


def ring_lag(edges, steps):
    """Lag law of the ring from its F edges (ns) after VINT steps, given as
    (step time, next step time) pairs in ns. Returns tau_ref (ns at LAG_REFERENCE),
    the exponent, the F span (MHz) it was fitted over and the rms cycle error."""
    windows = lag_windows(edges, steps)
    if len(windows) < 2:
        raise MeasureError(f"the ring lag needs two steps with {LAG_MIN_PERIODS} whole periods each, "
                           f"{len(windows)} found")
    periods = np.concatenate([1e3 / np.diff(w[1]) for w in windows] + [[w[2] for w in windows]])
    f_floor = float(periods.min())
    taus, exponents = np.meshgrid(np.geomspace(10.0, 5000.0, 19), np.linspace(0.0, 2.0, 9))
    errors = fit_windows(windows, taus.ravel(), exponents.ravel(), f_floor)
    best = int(np.argmin(errors))
    tau0, exponent0 = taus.ravel()[best], exponents.ravel()[best]
    tau_span, exponent_span = (5000.0 / 10.0) ** (1.0 / 18.0), 0.25
    for _ in range(3):
        taus, exponents = np.meshgrid(tau0 * np.geomspace(1.0 / tau_span, tau_span, 5),
                                      np.maximum(np.linspace(exponent0 - exponent_span, exponent0 + exponent_span, 5), 0.0))
        errors = fit_windows(windows, taus.ravel(), exponents.ravel(), f_floor)
        best = int(np.argmin(errors))
        tau0, exponent0 = taus.ravel()[best], exponents.ravel()[best]
        tau_span, exponent_span = tau_span ** 0.5, exponent_span / 2.0
    count = sum(len(w[1]) - 1 for w in windows)
    return {"tau_ref": float(tau0), "exponent": float(exponent0), "f_floor": f_floor, "f_top": float(periods.max()),
            "rms_cycles": float(np.sqrt(errors[best] / count)), "windows": len(windows)}
