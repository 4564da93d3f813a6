#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

WINDOW = 2e-6            # s, judged tail of the run
SETTLE_SPREAD = 0.002    # drive-period spread allowed over the window
LOCK_BAND = 0.005        # lock time band around the final period
VINT_LOW, VINT_HIGH = 0.4, 0.7
PHASE_LIMIT = 0.05       # mean crossing error as a share of the drive period
MIN_STEP = 0.01          # V, smallest VINT step an overshoot share is taken on
F_PER_DRIVE = 4          # clkgen divides F by four

COLUMNS = ("time", "f", "vint", "en", "loop_en", "vo", "qr", "vvdd")


class MeasureError(Exception):
    pass


def column_key(name):
    key = name.strip().lower()
    if key.endswith("#branch"):
        key = key[: -len("#branch")]
    if key[:2] in ("v(", "i(") and key.endswith(")"):
        key = key[2:-1]
    return key.rsplit(".", 1)[-1]


def read_run(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    keys = [column_key(name) for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in keys]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (header: {lines[0].strip()})")
    duplicated = {key for key in keys if keys.count(key) > 1 and key in COLUMNS}
    if duplicated:
        raise MeasureError(f"{path} has more than one column {', '.join(sorted(duplicated))}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(keys):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(keys)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    run = {name: data[:, keys.index(name)] for name in COLUMNS}
    if np.any(np.diff(run["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return run


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def time_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start)


def phase_errors(vo_edges, qr_edges, drive_period):
    errors = []
    for edge in qr_edges:
        nearest = vo_edges[np.argmin(np.abs(vo_edges - edge))] if len(vo_edges) else None
        if nearest is not None and abs(nearest - edge) < drive_period / 2:
            errors.append(nearest - edge)
    return errors


def measure(run):
    time = run["time"]
    t_end = time[-1]
    window_start = t_end - WINDOW
    vdd = np.median(run["en"][time >= window_start])
    if vdd < 0.5:
        raise MeasureError("en is not high over the judged window")
    level = vdd / 2

    en_rise = crossings(time, run["en"], level, True)
    if len(en_rise) == 0:
        raise MeasureError("en never rises")
    t_enable = en_rise[-1]
    if t_end - t_enable < WINDOW:
        raise MeasureError(f"run too short to judge: {1e6 * (t_end - t_enable):.2f} us after en rises")

    # F period
    f_edges = crossings(time, run["f"], level, True)
    f_edges = f_edges[f_edges > t_enable]
    tail = f_edges[f_edges >= window_start]
    if len(tail) < 2 * F_PER_DRIVE + 1:
        raise MeasureError(f"too few F edges in the last {WINDOW * 1e6:g} us: {len(tail)}")
    period = (tail[-1] - tail[0]) / (len(tail) - 1)
    drive_periods = (tail[F_PER_DRIVE:] - tail[:-F_PER_DRIVE]) / F_PER_DRIVE
    spread = np.max(np.abs(drive_periods - period)) / period
    drive_period = F_PER_DRIVE * period

    figures = {"locked": 0}
    notes = [f"F period {period * 1e9:.4f} ns, spread {100 * spread:.3f} %"]

    # VINT and supply
    vint = time_mean(time, run["vint"], window_start, t_end)
    idd = -time_mean(time, run["vvdd"], window_start, t_end)
    if idd <= 0:
        raise MeasureError("supply current is not drawn from vvdd (expects the current of the source feeding VDD)")
    notes.append(f"VINT {vint:.4f} V")

    # phase error on both edges
    errors = []
    for rising in (True, False):
        vo_edges = crossings(time, run["vo"], level, rising)
        qr_edges = crossings(time, run["qr"], level, rising)
        qr_edges = qr_edges[qr_edges >= window_start]
        vo_edges = vo_edges[vo_edges >= window_start - drive_period]
        pairs = phase_errors(vo_edges, qr_edges, drive_period)
        if len(pairs) < 2:
            edge = "rising" if rising else "falling"
            raise MeasureError(f"too few {edge} VO and QR edge pairs in the last {WINDOW * 1e6:g} us: {len(pairs)}")
        errors.extend(pairs)
    phase = np.mean(errors) / drive_period
    notes.append(f"phase error {100 * phase:.2f} % of the drive period")

    # loop closing
    close = crossings(time, run["loop_en"], level, True)
    close = close[close > t_enable]
    closed = len(close) > 0 and close[0] < window_start
    if not closed:
        notes.append("loop_en does not rise before the judged window")

    locked = (closed and spread <= SETTLE_SPREAD and VINT_LOW <= vint <= VINT_HIGH
              and abs(phase) <= PHASE_LIMIT)
    figures["locked"] = int(locked)

    if locked:
        # lock time from the last drive period outside the band
        spans = (f_edges[F_PER_DRIVE:] - f_edges[:-F_PER_DRIVE]) / F_PER_DRIVE
        span_end = f_edges[F_PER_DRIVE:]
        outside = np.nonzero(np.abs(spans - period) > LOCK_BAND * period)[0]
        t_lock = span_end[outside[-1] + 1] if len(outside) else span_end[0]
        figures["lock_time_us"] = 1e6 * (t_lock - t_enable)

    figures["period_ns"] = 1e9 * period
    figures["fout_mhz"] = 1e-6 / period
    figures["vint_lock_v"] = vint

    if locked:
        # overshoot of VINT averaged over drive periods, so ripple does not count
        t_close = close[0]
        preset = np.interp(t_close, time, run["vint"])
        step = vint - preset
        grid = f_edges[f_edges > t_close][::F_PER_DRIVE]
        averages = np.array([time_mean(time, run["vint"], a, b) for a, b in zip(grid[:-1], grid[1:])])
        if abs(step) < MIN_STEP:
            notes.append(f"VINT step {1e3 * step:.1f} mV is too small to judge overshoot")
        elif len(averages) == 0:
            notes.append("no drive period after the loop closes")
        else:
            excess = (averages.max() - vint) if step > 0 else (vint - averages.min())
            figures["overshoot_pct"] = 100 * max(excess, 0.0) / abs(step)

    figures["idd_ua"] = 1e6 * idd
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock figures of a loop run written by wrdata.")
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/loop.dat)")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("loopmeasure: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "loop.dat")

    try:
        figures, notes = measure(read_run(path))
    except MeasureError as error:
        print(f"loopmeasure: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"loopmeasure: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
