import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import loopmodel  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "first_cut_loop.params")
MISSES = os.path.join(ROOT, "tests", "cases", "first_cut_known_misses.txt")

# The first cut's closed-loop run at tt: code 32, EN at 1 us, LOOP_EN at 4 us.
CODE, EN_AT, LOOP_EN_AT, STOP = 32, 1.0, 4.0, 20.0
SWING_LOW, SWING_HIGH = 0.25, 0.80      # V, VINT reached 0.17 and 0.89 V in that run


def listed(name):
    with open(MISSES) as handle:
        return any(line.split()[:1] == [name] for line in handle if line.strip() and not line.startswith("#"))


def judge(name, failure):
    """A failed case that stands in the list of misses is reported as such and does
    not fail the run; a listed case that passes must come off the list."""
    if failure and listed(name):
        pytest.xfail(f"listed miss: {failure}")
    if failure:
        pytest.fail(failure)
    if listed(name):
        pytest.fail(f"{name} passes but is listed in {os.path.basename(MISSES)}")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the loop model")
    return loopmodel.compile_model(str(tmp_path_factory.mktemp("model")))


def test_first_cut_closed_loop_does_not_settle(binary, tmp_path):
    record = loopmodel.run_model(binary, PARAMS, str(tmp_path / "run.rec"), STOP, code=CODE,
                                 loop_en_us=LOOP_EN_AT, en_us=EN_AT)
    result = loopmodel.lock_figures(record)
    samples = record["samples"]
    after = samples[samples[:, 0] > LOOP_EN_AT * 1000.0, 1]
    problems = []
    if result["locked"]:
        problems.append(f"the model settles at VINT {result['vint_lock_v']:.3f} V "
                        f"and F {1e3 / result['period_ns']:.2f} MHz")
    if len(after) == 0 or after.min() > SWING_LOW or after.max() < SWING_HIGH:
        low, high = (after.min(), after.max()) if len(after) else (np.nan, np.nan)
        problems.append(f"VINT stays within {low:.3f} to {high:.3f} V after LOOP_EN")
    judge("test_first_cut_closed_loop_does_not_settle", "; ".join(problems))


def test_first_cut_ring_stays_stopped_below_its_restart(binary, tmp_path):
    record = loopmodel.run_model(binary, PARAMS, str(tmp_path / "run.rec"), STOP, code=CODE,
                                 loop_en_us=0.0, en_us=EN_AT, vint0=0.3)
    problems = []
    if len(record["edges"]) > 0:
        problems.append(f"the ring ran ({len(record['edges'])} F edges) from VINT = 0.3 V")
    if loopmodel.lock_figures(record)["locked"]:
        problems.append("the loop locked from VINT = 0.3 V")
    judge("test_first_cut_ring_stays_stopped_below_its_restart", "; ".join(problems))


def test_first_cut_locks_open_loop_frequency_at_preset(binary, tmp_path):
    record = loopmodel.run_model(binary, PARAMS, str(tmp_path / "run.rec"), LOOP_EN_AT, code=CODE,
                                 loop_en_us=LOOP_EN_AT + 1.0, en_us=EN_AT)
    edges = record["edges"]
    edges = edges[edges > 3000.0]
    assert len(edges) > 5
    f_mhz = (len(edges) - 1) / (edges[-1] - edges[0]) * 1e3
    # 9.1 MHz at VINT = 0.52 V before the loop closed in the transistor run
    assert f_mhz == pytest.approx(9.1, rel=0.05)
