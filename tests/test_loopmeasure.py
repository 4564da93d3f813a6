import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import loopmeasure  # noqa: E402

VDD = 1.2
EDGE = 0.2e-9
T_ENABLE = 1e-6
T_CLOSE = 14e-6
SETTLE = 4e-6
PERIOD = 122e-9
SEARCH_RATIOS = (1.5, 0.8, 1.2, 0.95, 1.1, 1.03)


# SYNTHETIC LOOP RUN
def period_at(t, start_ratio, glitches, t_close):
    if t < t_close:
        step = int((t - T_ENABLE) / ((t_close - T_ENABLE) / 6))
        ratio = SEARCH_RATIOS[min(step, 5)]
    elif t < t_close + SETTLE:
        ratio = start_ratio + (1 - start_ratio) * (t - t_close) / SETTLE
    else:
        ratio = 1.0
    for start, length, factor in glitches:
        if start <= t < start + length:
            ratio *= factor
    return PERIOD * ratio


def logic_wave(edges, levels):
    times, values = [0.0], [0.0]
    level = 0.0
    for edge, new in sorted(zip(edges, levels)):
        if new == level:
            continue
        times += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level * VDD, new * VDD]
        level = new
    return np.array(times), np.array(values)


def build_run(path, t_end=30e-6, start_ratio=1.06, vint_final=0.55, overshoot=0.0,
              ripple=0.0, phase_rise=0.0, phase_fall=0.0, glitches=(), f_stop=None,
              t_close=T_CLOSE, idd=50e-6, header=None, drop=None):
    f_edges = []
    t = T_ENABLE + 5e-9
    while t < t_end and (f_stop is None or t < f_stop):
        f_edges.append(t)
        t += period_at(t, start_ratio, glitches, t_close)
    f_edges = np.array(f_edges)
    f_half = f_edges[:-1] + np.diff(f_edges) / 2

    # QR toggles every second F period, VO follows it with the crossing errors
    qr_rise, qr_fall = f_edges[1::4], f_edges[3::4]
    drive = 4 * PERIOD
    vo_rise = np.where(qr_rise > t_close, qr_rise + phase_rise * drive, qr_rise + 0.2 * drive)
    vo_fall = np.where(qr_fall > t_close, qr_fall + phase_fall * drive, qr_fall + 0.2 * drive)

    waves = {
        "f": logic_wave(np.concatenate((f_edges, f_half)),
                        np.concatenate((np.ones(len(f_edges)), np.zeros(len(f_half))))),
        "en": logic_wave([T_ENABLE], [1.0]),
        "loop_en": logic_wave([t_close], [1.0]),
        "qr": logic_wave(np.concatenate((qr_rise, qr_fall)),
                         np.concatenate((np.ones(len(qr_rise)), np.zeros(len(qr_fall))))),
        "vo": logic_wave(np.concatenate((vo_rise, vo_fall)),
                         np.concatenate((np.ones(len(vo_rise)), np.zeros(len(vo_fall))))),
    }
    peak = vint_final + overshoot * (vint_final - 0.5)
    if overshoot:
        waves["vint"] = (np.array([0, t_close, t_close + SETTLE / 2, t_close + SETTLE / 2 + 1e-6,
                                   t_close + SETTLE + 1e-6]),
                         np.array([0.5, 0.5, peak, peak, vint_final]))
    else:
        waves["vint"] = (np.array([0, t_close, t_close + SETTLE]), np.array([0.5, 0.5, vint_final]))

    grid = [np.arange(0, t_end, 5e-9), [t_end]]
    grid += [times for times, _ in waves.values()]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= t_end)]

    columns = {"time": time}
    for name in ("f", "vint", "en", "loop_en", "vo", "qr"):
        times, values = waves[name]
        columns[name] = np.interp(time, times, values)
    columns["vint"] += ripple * np.sin(2 * np.pi * time / drive)
    columns["vvdd"] = -idd * (1 + 0.3 * np.sin(2 * np.pi * time / PERIOD))

    names = header or {"time": "time", "f": "v(f)", "vint": "vint", "en": "v(en)",
                       "loop_en": "v(loop_en)", "vo": "vo", "qr": "v(qr)", "vvdd": "i(vvdd)"}
    order = [name for name in columns if name != drop]
    data = np.column_stack([columns[name] for name in order])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names[name] for name in order), comments="")
    return path


def run_measure(path, capsys):
    status = loopmeasure.main([str(path)])
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, out.err


# KNOWN ANSWERS
def expected_lock_time(start_ratio=1.06):
    fraction = 1 - loopmeasure.LOCK_BAND / (start_ratio - 1)
    return 1e6 * (T_CLOSE + fraction * SETTLE - T_ENABLE)


def test_locking_run(tmp_path, capsys):
    status, figures, _ = run_measure(build_run(tmp_path / "loop.dat"), capsys)
    assert status == 0
    assert figures["locked"] == 1
    assert figures["lock_time_us"] == pytest.approx(expected_lock_time(), abs=0.4)
    assert figures["period_ns"] == pytest.approx(122.0, abs=0.05)
    assert figures["fout_mhz"] == pytest.approx(8.197, abs=0.005)
    assert figures["vint_lock_v"] == pytest.approx(0.55, abs=0.002)
    assert figures["overshoot_pct"] < 1.0
    assert figures["idd_ua"] == pytest.approx(50.0, rel=0.01)
    assert list(figures) == ["locked", "lock_time_us", "period_ns", "fout_mhz", "vint_lock_v", "overshoot_pct", "idd_ua"]


def test_slower_settling_gives_later_lock(tmp_path, capsys):
    _, figures, _ = run_measure(build_run(tmp_path / "loop.dat", start_ratio=1.12), capsys)
    assert figures["lock_time_us"] == pytest.approx(expected_lock_time(1.12), abs=0.4)


def test_lock_time_follows_last_excursion(tmp_path, capsys):
    late = [(22e-6, 0.5e-6, 1.02)]
    _, figures, _ = run_measure(build_run(tmp_path / "late.dat", glitches=late), capsys)
    assert figures["locked"] == 1
    # The last long period may start just before the excursion ends, and the
    # lock instant is the end of the last drive period that holds it.
    assert 22.5 - 1.0 <= figures["lock_time_us"] <= 22.5 - 1.0 + 5 * 0.1244 + 0.05

    early = [(15e-6, 0.5e-6, 1.02)]
    _, figures, _ = run_measure(build_run(tmp_path / "early.dat", glitches=early), capsys)
    assert figures["lock_time_us"] == pytest.approx(expected_lock_time(), abs=0.4)


@pytest.mark.parametrize("final", [0.6, 0.42])
def test_overshoot_both_directions(tmp_path, capsys, final):
    path = build_run(tmp_path / "loop.dat", vint_final=final, overshoot=0.2, ripple=0.002)
    _, figures, _ = run_measure(path, capsys)
    assert figures["overshoot_pct"] == pytest.approx(20.0, abs=1.5)

    path = build_run(tmp_path / "double.dat", vint_final=final, overshoot=0.4, ripple=0.002)
    _, figures, _ = run_measure(path, capsys)
    assert figures["overshoot_pct"] == pytest.approx(40.0, abs=1.5)


def test_ripple_alone_is_no_overshoot(tmp_path, capsys):
    _, figures, _ = run_measure(build_run(tmp_path / "loop.dat", ripple=0.002), capsys)
    assert figures["overshoot_pct"] < 1.0


def test_tiny_step_omits_overshoot(tmp_path, capsys):
    _, figures, err = run_measure(build_run(tmp_path / "loop.dat", vint_final=0.505), capsys)
    assert figures["locked"] == 1
    assert "overshoot_pct" not in figures
    assert "too small" in err


# UNLOCKED RUNS
def test_railed_loop_is_not_locked(tmp_path, capsys):
    path = build_run(tmp_path / "loop.dat", start_ratio=1.0, vint_final=1.0, phase_rise=0.3, phase_fall=0.3)
    status, figures, _ = run_measure(path, capsys)
    assert status == 0
    assert figures["locked"] == 0
    assert "lock_time_us" not in figures
    assert "overshoot_pct" not in figures
    assert figures["vint_lock_v"] == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("final", [0.75, 0.35])
def test_vint_outside_window_is_not_locked(tmp_path, capsys, final):
    _, figures, _ = run_measure(build_run(tmp_path / "loop.dat", vint_final=final), capsys)
    assert figures["locked"] == 0


@pytest.mark.parametrize("rise, fall, locked", [
    (0.1, 0.1, 0), (-0.1, -0.1, 0), (0.1, -0.1, 1), (-0.1, 0.1, 1), (0.04, 0.04, 1), (0.06, 0.06, 0)])
def test_phase_error_uses_both_edges(tmp_path, capsys, rise, fall, locked):
    path = build_run(tmp_path / "loop.dat", phase_rise=rise, phase_fall=fall)
    _, figures, _ = run_measure(path, capsys)
    assert figures["locked"] == locked


@pytest.mark.parametrize("start", [28.2e-6, 29.5e-6])
def test_period_step_in_window_is_not_locked(tmp_path, capsys, start):
    path = build_run(tmp_path / "loop.dat", glitches=[(start, 0.3e-6, 1.01)])
    _, figures, _ = run_measure(path, capsys)
    assert figures["locked"] == 0


def test_loop_never_closed_is_not_locked(tmp_path, capsys):
    _, figures, err = run_measure(build_run(tmp_path / "loop.dat", t_close=40e-6), capsys)
    assert figures["locked"] == 0
    assert "loop_en" in err


def test_hierarchical_names(tmp_path, capsys):
    header = {"time": "time", "f": "v(xvigmet.f)", "vint": "v(xvigmet.xcore.vint)", "en": "v(en)",
              "loop_en": "v(xvigmet.loop_en)", "vo": "v(xvigmet.xcore.xdet.vo)", "qr": "v(xvigmet.qr)",
              "vvdd": "vvdd#branch"}
    _, figures, _ = run_measure(build_run(tmp_path / "loop.dat", header=header), capsys)
    assert figures["locked"] == 1


# BROKEN INPUT
def expect_failure(path, capsys, message):
    status, figures, err = run_measure(path, capsys)
    assert status != 0
    assert figures == {}
    assert message in err


def test_missing_file(tmp_path, capsys):
    expect_failure(tmp_path / "absent.dat", capsys, "cannot read")


@pytest.mark.parametrize("column", ["vo", "vint", "vvdd"])
def test_missing_column(tmp_path, capsys, column):
    expect_failure(build_run(tmp_path / "loop.dat", drop=column), capsys, f"no column {column}")


def test_garbled_line(tmp_path, capsys):
    path = build_run(tmp_path / "loop.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(path, capsys, "not a number")


def test_short_line(tmp_path, capsys):
    path = build_run(tmp_path / "loop.dat")
    lines = path.read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    expect_failure(path, capsys, "fields")


def test_not_finite(tmp_path, capsys):
    path = build_run(tmp_path / "loop.dat")
    lines = path.read_text().splitlines()
    fields = lines[900].split()
    fields[2] = "nan"
    lines[900] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(path, capsys, "not finite")


def test_empty_and_header_only(tmp_path, capsys):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    expect_failure(empty, capsys, "empty")
    path = build_run(tmp_path / "loop.dat")
    path.write_text(path.read_text().splitlines()[0] + "\n")
    expect_failure(path, capsys, "no waveform")


def test_dead_cco(tmp_path, capsys):
    expect_failure(build_run(tmp_path / "loop.dat", f_stop=27e-6), capsys, "too few F edges")


def test_run_too_short(tmp_path, capsys):
    expect_failure(build_run(tmp_path / "loop.dat", t_end=2.5e-6), capsys, "too short")


def test_supply_current_sign(tmp_path, capsys):
    expect_failure(build_run(tmp_path / "loop.dat", idd=-50e-6), capsys, "supply current")


# COMMAND LINE
def test_reads_signoff_dir(tmp_path):
    build_run(tmp_path / "loop.dat")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "loopmeasure.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "locked = 1" in result.stdout.splitlines()


def test_no_file_and_no_signoff_dir(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "loopmeasure.py")], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""
