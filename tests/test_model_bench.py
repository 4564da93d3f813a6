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
FIRST_CUT_PARAMS = os.path.join(loopmodel.ROOT, "tests", "cases", "first_cut_loop.params")


def assert_model_refuses(tmp_path, text):
    params = tmp_path / "bad.params"
    params.write_text(text)
    binary = loopmodel.compile_model(str(tmp_path))
    with pytest.raises(loopmodel.MeasureError):
        loopmodel.run_model(binary, str(params), str(tmp_path / "run.rec"), 5.0)


def test_model_refuses_parameters_without_tuning_curve(tmp_path):
    assert_model_refuses(tmp_path, "vdd 1.2\nbridge_tau 150\nbridge_step 0.333\nc_int 5\npump 0.5 0.5 0.5\n")


def test_model_refuses_unknown_parameter(tmp_path):
    assert_model_refuses(tmp_path, open(FIRST_CUT_PARAMS).read() + "bridge_tao 150\n")


def test_model_refuses_parameters_without_a_block_figure(tmp_path):
    text = "".join(line for line in open(FIRST_CUT_PARAMS) if not line.startswith("det_delay"))
    assert_model_refuses(tmp_path, text)


# LOOP GAIN
def test_update_gain_of_the_first_cut():
    parameters = {"bridge_tau": 155.3, "bridge_step": 0.333, "c_int": 2.0,
                  "pump": [(0.4, 2.2, 2.2), (0.7, 2.2, 2.2)],
                  "curve": [(32, 0.45, 6.59), (32, 0.47, 7.41), (32, 0.49, 8.16), (32, 0.50, 8.58)]}
    # 37.5 MHz/V at 7.79 MHz is 4.82 per volt, 2.2 uA into 2 pF is 1.1 mV per ns of
    # pulse, and the first cut's transistors gave 82 ns of error per unit ln F
    gain = model_bench.update_gain(parameters, 32, 0.48, 4000.0 / 7.8)
    assert gain == pytest.approx(4.82 * 1.1e-3 * 82.0, rel=0.1)


# DIVIDER
def counter_waves(steps, period=100.0, vdd=1.2):
    """F, P and QR of a counter that advances by the given states on each F edge,
    the first edge rising at one period."""
    edges = [period + period / 2 * k for k in range(len(steps))]
    time = np.arange(0.0, edges[-1] + period, 0.05)
    f = np.where(((time - period) % period < period / 2) & (time >= period), vdd, 0.0)
    state, p, qr = 0, np.zeros_like(time), np.zeros_like(time)
    for step, edge in zip(steps, edges):
        state = (state + step) % 4
        after = time >= edge + 1.0
        p[after] = vdd if state in (1, 2) else 0.0
        qr[after] = vdd if state in (2, 3) else 0.0
    return time, {"v(f)": f, "v(p)": p, "v(qr)": qr}


def test_divide_pattern_of_an_exact_counter():
    time, run = counter_waves([1, 0] * 12)
    assert set(model_bench.divide_pattern(time, run, 1.2, 0.0)) <= {0, 1}
    assert model_bench.divide_pattern(time, run, 1.2, 0.0)[:4] == [1, 0, 1, 0]


def test_divide_pattern_of_a_racing_counter():
    steps = [1, 0, 2, 1, 1, 0, 3, 0] * 3
    time, run = counter_waves(steps)
    pattern = model_bench.divide_pattern(time, run, 1.2, 0.0)
    # the first rising edge starts the pattern, so it reads from the second rising edge on
    assert pattern[:6] == steps[2:8]


def test_divide_pattern_needs_edges():
    time = np.linspace(0.0, 100.0, 101)
    run = {"v(f)": np.zeros_like(time), "v(p)": np.zeros_like(time), "v(qr)": np.zeros_like(time)}
    assert model_bench.divide_pattern(time, run, 1.2, 0.0) == []


def test_model_refuses_a_divide_step_above_three(tmp_path):
    assert_model_refuses(tmp_path, open(FIRST_CUT_PARAMS).read() + "divide 4\n")


def test_model_divide_pattern_sets_the_drive_frequency(tmp_path):
    source = open(os.path.join(loopmodel.ROOT, "tests", "cases", "first_cut_loop.params")).read()
    source = "".join(line for line in source.splitlines(keepends=True) if not line.startswith("divide"))
    binary = loopmodel.compile_model(str(tmp_path))
    periods = {}
    # one state on every second rising edge divides by eight, so F locks twice as fast
    for name, pattern in (("default", ""), ("by4", "divide 1\ndivide 0\n"),
                          ("by8", "divide 1\ndivide 0\ndivide 0\ndivide 0\n")):
        params = tmp_path / f"{name}.params"
        params.write_text(source + pattern)
        record = loopmodel.run_model(binary, str(params), str(tmp_path / f"{name}.rec"), 30.0, code=32,
                                     loop_en_us=4.0, en_us=1.0)
        result = loopmodel.lock_figures(record)
        assert result["locked"] == 1, name
        periods[name] = result["period_ns"]
    assert periods["by4"] == pytest.approx(periods["default"], rel=1e-3)
    assert periods["by8"] == pytest.approx(0.5 * periods["by4"], rel=0.03)


def test_full_edges_skip_a_runt():
    time = np.arange(0.0, 10.0, 0.01)
    value = np.zeros_like(time)
    value[(time > 1.0) & (time < 2.0)] = 1.2         # full pulse
    value[(time > 4.0) & (time < 4.5)] = 0.7         # runt, above VDD/2 but not 0.8 VDD
    value[(time > 6.0) & (time < 7.0)] = 1.2         # full pulse
    edges = model_bench.full_edges(time, value, 1.2)
    assert list(np.round(edges, 2)) == [1.0, 6.0]
    assert len(model_bench.crossings(time, value, 0.6, True)) == 3


# TUNING TABLE
def test_tuning_table_takes_the_preset_and_floor_points():
    down = [(32, 0.7, 20.0), (32, 0.55, 12.0), (32, 0.4, 4.0)]
    at_preset = [(63, 0.5, 16.0), (32, 0.5, 8.0), (0, 0.5, 2.0)]
    table, fstop, fstart = model_bench.tuning_table(32, down, [], at_preset, floor=1.5)
    own = sorted((v, f) for c, v, f in table if c == 32)
    assert own == [(0.0, 1.5), (0.4, 4.0), (0.5, 8.0), (0.55, 12.0), (0.7, 20.0)]
    # other codes are the same shape through their own F at the preset
    assert dict((v, f) for c, v, f in table if c == 63)[0.5] == pytest.approx(16.0)
    assert dict((v, f) for c, v, f in table if c == 0)[0.7] == pytest.approx(5.0)
    assert fstop == pytest.approx(0.75)


def test_tuning_table_keeps_a_stopped_floor():
    down = [(32, 0.7, 20.0), (32, 0.55, 12.0), (32, 0.4, 0.0)]
    table, fstop, _ = model_bench.tuning_table(32, down, [], [(32, 0.5, 8.0)], floor=0.0)
    assert (32, 0.0, 0.0) in table
    assert fstop == pytest.approx(4.0)


def pulse_pair(up_start, dn_start, reset_up, reset_dn, halves):
    later = [max(u, d) for u, d in zip(up_start, dn_start)]
    up = (np.array(up_start), np.array([t + reset_up for t in later]))
    dn = (np.array(dn_start), np.array([t + reset_dn for t in later]))
    return up, dn


def test_pfd_pulses_give_offset_and_reset_delays():
    halves = [0.0, 250.0, 500.0]
    up, dn = pulse_pair([10.0, 260.0, 510.0], [14.0, 264.0, 514.0], 0.5, 0.8, halves)
    offsets, reset = model_bench.pfd_pulses(up, dn, halves, 250.0)
    assert offsets == pytest.approx([-4.0] * 3)
    assert reset == pytest.approx((0.5, 0.8))


def test_pfd_pulses_keep_the_sign_when_dn_comes_first():
    halves = [0.0, 250.0]
    up, dn = pulse_pair([14.0, 264.0], [10.0, 260.0], 0.8, 0.5, halves)
    offsets, reset = model_bench.pfd_pulses(up, dn, halves, 250.0)
    assert offsets == pytest.approx([4.0, 4.0])
    assert reset == pytest.approx((0.8, 0.5))


def test_pfd_pulses_skip_a_half_without_a_partner():
    halves = [0.0, 250.0, 500.0]
    up, dn = pulse_pair([10.0, 260.0, 510.0], [14.0, 264.0, 514.0], 0.5, 0.5, halves)
    dn = (dn[0][:2], dn[1][:2])
    offsets, _ = model_bench.pfd_pulses(up, dn, halves, 250.0)
    assert len(offsets) == 2


def test_pfd_pulses_need_pairs_and_ends():
    halves = [0.0, 250.0]
    up, dn = pulse_pair([10.0, 260.0], [14.0, 264.0], 0.5, 0.5, halves)
    with pytest.raises(model_bench.BenchError):
        model_bench.pfd_pulses(up, (np.array([]), np.array([])), halves, 250.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.pfd_pulses((up[0], np.array([])), dn, halves, 250.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.pfd_pulses(up, (dn[0], dn[0] - 1.0), halves, 250.0)


def test_model_reset_delay_moves_the_lock_by_the_pulse_charge(tmp_path):
    source = open(os.path.join(loopmodel.ROOT, "tests", "cases", "first_cut_loop.params")).read()
    source = "".join(line for line in source.splitlines(keepends=True)
                     if not line.startswith(("divide", "reset_", "q_up", "q_dn")))
    binary = loopmodel.compile_model(str(tmp_path))
    results = {}
    # Equal delays add equal charge on each side. A UP pulse 2 ns longer must be met by a VO
    # edge 2 ns later, which the bridge gives at a higher F, and a longer DN pulse at a lower F.
    for name, up, dn in (("none", 0.0, 0.0), ("equal", 0.6, 0.6), ("long_up", 2.6, 0.6), ("long_dn", 0.6, 2.6)):
        params = tmp_path / f"{name}.params"
        params.write_text(source + f"q_up 0\nq_dn 0\nreset_up {up}\nreset_dn {dn}\n")
        record = loopmodel.run_model(binary, str(params), str(tmp_path / f"{name}.rec"), 30.0, code=32,
                                     loop_en_us=4.0, en_us=1.0)
        results[name] = loopmodel.lock_figures(record)
        assert results[name]["locked"] == 1, name
    assert results["equal"]["period_ns"] == pytest.approx(results["none"]["period_ns"], rel=2e-3)
    assert results["long_up"]["period_ns"] < 0.99 * results["equal"]["period_ns"]
    assert results["long_dn"]["period_ns"] > 1.01 * results["equal"]["period_ns"]


# RING LAG
def test_model_refuses_parameters_without_the_lag_exponent(tmp_path):
    text = "".join(line for line in open(FIRST_CUT_PARAMS) if not line.startswith("cco_tau_exp"))
    assert_model_refuses(tmp_path, text)


def test_model_refuses_a_lag_that_is_not_positive(tmp_path):
    text = "".join("cco_tau 0\n" if line.startswith("cco_tau ") else line for line in open(FIRST_CUT_PARAMS))
    assert_model_refuses(tmp_path, text)
