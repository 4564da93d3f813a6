import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import loopmodel  # noqa: E402
from loopmodel import MeasureError  # noqa: E402


# DRIVE PERIOD
def test_drive_period_is_four_f_periods():
    edges = np.arange(0.0, 2000.0, 100.0)
    times, periods = loopmodel.drive_periods(edges)
    assert np.allclose(periods, 400.0)
    assert times[0] == 400.0


def test_drive_period_rejects_unordered_and_short_input():
    with pytest.raises(MeasureError):
        loopmodel.drive_periods([0.0, 100.0, 300.0, 200.0, 400.0, 500.0])
    with pytest.raises(MeasureError):
        loopmodel.drive_periods([0.0, 100.0, 200.0])
    with pytest.raises(MeasureError):
        loopmodel.drive_periods([])


# LOCK TIME
def settling_run(settle_at, end=12000.0, period=500.0, before=480.0):
    times = np.arange(600.0, end, 50.0)
    periods = np.where(times < settle_at, before, period)
    return times, periods


def test_lock_time_from_start_to_last_period_outside_band():
    times, periods = settling_run(settle_at=6000.0)
    elapsed, final = loopmodel.lock_time(times, periods, start=1000.0, closed=3000.0, end=12000.0)
    assert elapsed == pytest.approx(5000.0)
    assert final == pytest.approx(500.0)


def test_lock_time_not_before_the_loop_closes():
    times, periods = settling_run(settle_at=2000.0)
    elapsed, _ = loopmodel.lock_time(times, periods, start=1000.0, closed=4000.0, end=12000.0)
    assert elapsed == pytest.approx(3000.0)


@pytest.mark.parametrize("first, second", [(1.004, 0.996), (0.996, 1.004)])
def test_lock_time_takes_the_later_excursion_either_way(first, second):
    times, periods = settling_run(settle_at=0.0)
    periods = periods.copy()
    periods[np.argmin(np.abs(times - 4000.0))] *= first
    periods[np.argmin(np.abs(times - 7000.0))] *= second
    elapsed, _ = loopmodel.lock_time(times, periods, start=1000.0, closed=2000.0, end=12000.0)
    assert elapsed == pytest.approx(6050.0)


def test_lock_band_is_a_tenth_of_a_percent():
    times, periods = settling_run(settle_at=6000.0, before=500.0 * 1.0008)
    elapsed, _ = loopmodel.lock_time(times, periods, start=1000.0, closed=1000.0, end=12000.0)
    assert elapsed == pytest.approx(0.0)
    times, periods = settling_run(settle_at=6000.0, before=500.0 * 1.0012)
    elapsed, _ = loopmodel.lock_time(times, periods, start=1000.0, closed=1000.0, end=12000.0)
    assert elapsed == pytest.approx(5000.0)


def test_unsettled_tail_is_no_lock():
    times, periods = settling_run(settle_at=0.0)
    periods = periods * (1.0 + 0.01 * np.sin(times / 300.0))
    assert loopmodel.lock_time(times, periods, start=1000.0, closed=2000.0, end=12000.0) == (None, None)


def test_run_ending_early_is_no_lock():
    times, periods = settling_run(settle_at=0.0, end=8000.0)
    assert loopmodel.lock_time(times, periods, start=1000.0, closed=2000.0, end=12000.0) == (None, None)


def test_lock_time_rejects_mismatched_input():
    with pytest.raises(MeasureError):
        loopmodel.lock_time([1.0, 2.0], [500.0], start=0.0, closed=0.0, end=10.0)


# OVERSHOOT
def vint_run(start, final, peak, closed=1000.0, end=9000.0):
    time = np.arange(0.0, end, 5.0)
    vint = np.full_like(time, start)
    rising = (time >= closed) & (time < closed + 1000.0)
    vint[rising] = start + (peak - start) * (time[rising] - closed) / 1000.0
    vint[(time >= closed + 1000.0) & (time < closed + 1400.0)] = peak
    falling = (time >= closed + 1400.0) & (time < closed + 2400.0)
    vint[falling] = peak + (final - peak) * (time[falling] - closed - 1400.0) / 1000.0
    vint[time >= closed + 2400.0] = final
    edges = np.arange(closed, end, 25.0)
    return np.column_stack([time, vint]), edges


@pytest.mark.parametrize("start, final, peak, expected", [
    (0.50, 0.60, 0.62, 20.0),
    (0.60, 0.50, 0.48, 20.0),
    (0.50, 0.60, 0.60, 0.0),
    (0.60, 0.50, 0.62, 0.0),
])
def test_overshoot_share_of_the_step(start, final, peak, expected):
    samples, edges = vint_run(start, final, peak)
    value = loopmodel.overshoot(samples, 1000.0, final, edges)
    assert value == pytest.approx(expected, abs=0.5)


def test_overshoot_on_a_small_step_is_taken_on_the_minimum_step():
    samples, edges = vint_run(0.500, 0.502, 0.504)
    assert loopmodel.overshoot(samples, 1000.0, 0.502, edges) == pytest.approx(20.0, abs=0.5)


def test_overshoot_needs_samples_and_periods():
    with pytest.raises(MeasureError):
        loopmodel.overshoot(np.zeros((0, 2)), 1000.0, 0.5, np.arange(0.0, 5000.0, 25.0))
    samples, _ = vint_run(0.5, 0.6, 0.62)
    with pytest.raises(MeasureError):
        loopmodel.overshoot(samples, 1000.0, 0.6, np.array([1010.0, 1020.0]))


# RECORD
def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return str(path)


def test_record_reads_edges_and_events(tmp_path):
    path = write(tmp_path, "# time_ns kind value\n0.0 en 0\n1000.0 en 1\n1100.0 f 0.5\n"
                           "1150.0 v 0.51\n1200.0 f 0.52\n3000.0 loop_en 1 33\n4000.0 end 0.52\n")
    record = loopmodel.read_record(path)
    assert list(record["edges"]) == [1100.0, 1200.0]
    assert record["samples"].shape == (3, 2)
    assert record["closes"] == [(3000.0, 1, 33)]
    assert record["end"] == 4000.0


@pytest.mark.parametrize("text", [
    "",
    "1100.0 f 0.5\n4000.0 end 0.5\n",
    "# time_ns kind value\n1100.0 f 0.5\n",
    "# time_ns kind value\n1100.0 f zero\n4000.0 end 0.5\n",
    "# time_ns kind value\n1100.0 x 0.5\n4000.0 end 0.5\n",
    "# time_ns kind value\n1200.0 f 0.5\n1100.0 f 0.5\n4000.0 end 0.5\n",
])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        loopmodel.read_record(write(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopmodel.read_record(str(tmp_path / "absent.txt"))


# LOCK FIGURES OF ONE RUN
def test_lock_figures_of_a_settling_run(tmp_path):
    lines = ["# time_ns kind value", "0.0 en 0", "0.0 loop_en 0 0", "1000.0 en 1", "5000.0 loop_en 1 21"]
    time, vint = 1000.0, 0.50
    while time < 20000.0:
        settled = time >= 8000.0
        period = 122.0 if settled else 110.0
        vint = 0.55 if settled else 0.50 + 0.05 * max(time - 5000.0, 0.0) / 3000.0
        lines.append(f"{time:.4f} f {vint:.6f}")
        time += period
    lines.append("20000.0 end 0.55")
    path = tmp_path / "run.rec"
    path.write_text("\n".join(lines) + "\n")
    result = loopmodel.lock_figures(loopmodel.read_record(str(path)))
    assert result["locked"] == 1
    assert result["period_ns"] == pytest.approx(122.0)
    assert result["vint_lock_v"] == pytest.approx(0.55)
    assert result["code"] == 21
    # edges run 110 ns apart up to 8040 ns and 122 ns after, so the first drive
    # period of four 122 ns periods ends at 8528 ns, 7.528 us after EN
    assert result["lock_time_us"] == pytest.approx(7.528, abs=0.001)


def test_settled_period_with_vint_off_the_curve_is_no_lock(tmp_path):
    lines = ["# time_ns kind value", "0.0 en 0", "1000.0 en 1", "2000.0 loop_en 1 5"]
    lines += [f"{1000.0 + 100.0 * k:.4f} f 0.010000" for k in range(190)]
    lines.append("20000.0 end 0.01")
    path = tmp_path / "run.rec"
    path.write_text("\n".join(lines) + "\n")
    record = loopmodel.read_record(str(path))
    assert loopmodel.lock_figures(record)["locked"] == 1
    assert loopmodel.lock_figures(record, vint_range=(0.35, 0.85))["locked"] == 0


# RING STOPS ON A GRID
def test_f_on_grid_reads_frequency_and_stops():
    edges = np.concatenate([np.arange(0.0, 2000.0, 100.0), np.arange(3000.0, 4000.0, 50.0)])
    values = loopmodel.f_on_grid(edges, [1000.0, 2500.0, 3500.0])
    assert values[0] == pytest.approx(10.0)
    assert values[1] is None
    assert values[2] == pytest.approx(20.0)


def test_f_on_grid_needs_three_edges():
    assert loopmodel.f_on_grid([900.0, 1100.0], [1000.0]) == [None]
    assert loopmodel.f_on_grid([800.0, 900.0, 1100.0], [1000.0]) == [pytest.approx(1e3 / 150.0)]


def test_f_on_grid_rejects_unordered_edges():
    with pytest.raises(MeasureError):
        loopmodel.f_on_grid([100.0, 50.0, 200.0], [100.0])
    with pytest.raises(MeasureError):
        loopmodel.f_on_grid([100.0, float("nan"), 200.0], [100.0])


def test_restarts_count_returns_after_stops():
    assert loopmodel.restarts([9.0, None, 8.0, None, None, 5.0, None]) == 2
    assert loopmodel.restarts([None, 8.0]) == 1
    assert loopmodel.restarts([8.0, 9.0, None, None]) == 0
    assert loopmodel.restarts([]) == 0
