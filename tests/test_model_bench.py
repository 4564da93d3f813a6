import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import loopmodel  # noqa: E402
import model_bench  # noqa: E402


# BRIDGE
def test_loaded_bridge_locks_at_0_105_over_rc():
    rc = 51.0
    period = model_bench.lock_drive_period(tau=3 * rc, step=1.0 / 3.0)
    assert 1.0 / period == pytest.approx(0.1048 / rc, rel=0.005)


def test_crossing_comes_later_at_lower_frequency():
    early = model_bench.bridge_crossing(150.0, 1.0 / 3.0, 400.0)
    late = model_bench.bridge_crossing(150.0, 1.0 / 3.0, 800.0)
    assert late > early
    assert model_bench.bridge_crossing(150.0, 1.0 / 3.0, 1e6) == pytest.approx(150.0 * np.log(8.0 / 3.0))


# EDGES
def test_crossings_rising_and_falling_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(model_bench.crossings(time, value, 0.25, True)) == [0.25]
    assert list(model_bench.crossings(time, value, 0.25, False)) == [2.75]


# MODEL INPUT
def test_model_refuses_parameters_without_tuning_curve(tmp_path):
    params = tmp_path / "bad.params"
    params.write_text("vdd 1.2\nbridge_tau 150\nbridge_step 0.333\nc_int 5\npump 0.5 0.5 0.5\n")
    binary = loopmodel.compile_model(str(tmp_path))
    with pytest.raises(loopmodel.MeasureError):
        loopmodel.run_model(binary, str(params), str(tmp_path / "run.rec"), 5.0)


def test_model_refuses_unknown_parameter(tmp_path):
    source = os.path.join(loopmodel.ROOT, "tests", "cases", "first_cut_loop.params")
    params = tmp_path / "bad.params"
    params.write_text(open(source).read() + "bridge_tao 150\n")
    binary = loopmodel.compile_model(str(tmp_path))
    with pytest.raises(loopmodel.MeasureError):
        loopmodel.run_model(binary, str(params), str(tmp_path / "run.rec"), 5.0)


def test_model_refuses_parameters_without_a_block_figure(tmp_path):
    source = os.path.join(loopmodel.ROOT, "tests", "cases", "first_cut_loop.params")
    params = tmp_path / "bad.params"
    params.write_text("".join(line for line in open(source) if not line.startswith("det_delay")))
    binary = loopmodel.compile_model(str(tmp_path))
    with pytest.raises(loopmodel.MeasureError):
        loopmodel.run_model(binary, str(params), str(tmp_path / "run.rec"), 5.0)


# LOOP GAIN
def test_update_gain_of_the_first_cut():
    parameters = {"bridge_tau": 155.3, "bridge_step": 0.333, "c_int": 2.0,
                  "pump": [(0.4, 2.2, 2.2), (0.7, 2.2, 2.2)],
                  "curve": [(32, 0.45, 6.59), (32, 0.47, 7.41), (32, 0.49, 8.16), (32, 0.50, 8.58)]}
    # 37.5 MHz/V at 7.79 MHz is 4.82 per volt, 2.2 uA into 2 pF is 1.1 mV per ns of
    # pulse, and the first cut's transistors gave 82 ns of error per unit ln F
    gain = model_bench.update_gain(parameters, 32, 0.48, 4000.0 / 7.8)
    assert gain == pytest.approx(4.82 * 1.1e-3 * 82.0, rel=0.1)
