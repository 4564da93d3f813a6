import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import loopmodel  # noqa: E402
from loopmodel import MeasureError  # noqa: E402

LEVELS = (20.0, 9.0, 14.0, 5.0, 11.0)   # MHz, static F after each step
HOLD = 1200.0                           # ns


def staircase(tau_ref, exponent, levels=LEVELS, hold=HOLD, dt=0.05):
    """F edges of a ring whose F follows each level with the given lag law, found by
    a fine Euler integration independent of the fit, and the step windows."""
    f, phase, time, edges, steps = levels[0], 0.3, 0.0, [], []
    for index, target in enumerate(levels):
        if index:
            steps.append((time, time + hold))
        end = time + hold
        while time < end:
            f += (target - f) * dt / (tau_ref * (loopmodel.LAG_REFERENCE / f) ** exponent)
            phase += f * 1e-3 * dt
            time += dt
            if phase >= 1.0:
                phase -= 1.0
                edges.append(time)
    return np.array(edges), steps


@pytest.mark.parametrize("tau_ref, exponent", [(150.0, 0.8), (400.0, 0.0)])
def test_lag_law_is_recovered(tau_ref, exponent):
    edges, steps = staircase(tau_ref, exponent)
    lag = loopmodel.ring_lag(edges, steps)
    assert lag["tau_ref"] == pytest.approx(tau_ref, rel=0.04)
    assert lag["exponent"] == pytest.approx(exponent, abs=0.08)
    assert lag["windows"] == len(LEVELS) - 1
    assert lag["rms_cycles"] < 0.01


def test_lag_twice_as_long_reads_twice_as_long():
    short = loopmodel.ring_lag(*staircase(120.0, 1.0))
    long = loopmodel.ring_lag(*staircase(240.0, 1.0))
    assert long["tau_ref"] / short["tau_ref"] == pytest.approx(2.0, rel=0.05)


def test_lag_is_the_same_from_falling_and_rising_steps():
    falling = loopmodel.ring_lag(*staircase(200.0, 1.0, levels=(20.0, 12.0, 7.0, 4.0)))
    rising = loopmodel.ring_lag(*staircase(200.0, 1.0, levels=(4.0, 7.0, 12.0, 20.0)))
    assert falling["tau_ref"] == pytest.approx(200.0, rel=0.05)
    assert rising["tau_ref"] == pytest.approx(200.0, rel=0.05)


def test_stopped_windows_are_left_out():
    edges, steps = staircase(150.0, 1.0)
    cut = edges[(edges < steps[1][0]) | (edges > steps[1][1])]
    lag = loopmodel.ring_lag(cut, steps)
    assert lag["windows"] == len(LEVELS) - 2
    assert lag["tau_ref"] == pytest.approx(150.0, rel=0.05)


def test_lag_refuses_garbled_or_missing_edges():
    edges, steps = staircase(150.0, 1.0)
    with pytest.raises(MeasureError):
        loopmodel.ring_lag(edges[::-1], steps)
    with pytest.raises(MeasureError):
        loopmodel.ring_lag(np.where(np.arange(len(edges)) == 40, np.nan, edges), steps)
    with pytest.raises(MeasureError):
        loopmodel.ring_lag(edges[edges < steps[1][0]], steps)
    with pytest.raises(MeasureError):
        loopmodel.ring_lag([], steps)
    with pytest.raises(MeasureError):
        loopmodel.ring_lag(edges, [(b, a) for a, b in steps])


# MODEL RING
FIRST_CUT_PARAMS = os.path.join(loopmodel.ROOT, "tests", "cases", "first_cut_loop.params")


def first_cut_with(tmp_path, name, **values):
    lines = []
    for line in open(FIRST_CUT_PARAMS):
        key = line.split()[:1]
        lines.append(f"{key[0]} {values[key[0]]}\n" if key and key[0] in values else line)
    path = tmp_path / name
    path.write_text("".join(lines))
    return str(path)


def test_model_ring_follows_its_lag_law(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog and vvp are needed for the loop model")
    binary = loopmodel.compile_model(str(tmp_path))
    low = first_cut_with(tmp_path, "low.params", preset_v=0.45, preset_tau=1.0)
    high = first_cut_with(tmp_path, "high.params", preset_v=0.60, preset_tau=1.0)
    record = loopmodel.run_model(binary, low, str(tmp_path / "run.rec"), 6.0, code=32, loop_en_us=100.0,
                                 step_us=4.0, step_params=high)
    edges = record["edges"][record["edges"] > 4000.0]
    assert len(edges) > 10
    # 6.59 and 11.58 MHz are the case's tuning points at 0.45 and 0.60 V
    def cycle_error(tau_ref):
        cycles = loopmodel.lag_cycles(edges, 4000.0, 6.59, 11.58, tau_ref, 1.0, 2.81)
        return float(np.max(np.abs(cycles - 1.0)))
    assert cycle_error(61.3) < 0.01
    assert cycle_error(2 * 61.3) > 0.05
    assert cycle_error(61.3 / 2) > 0.03
