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
RERUN = os.path.join(ROOT, "tests", "cases", "first_cut_rerun.table")

# The first cut's closed-loop run at tt: code 32, EN at 1 us, LOOP_EN at 4 us.
CODE, EN_AT, LOOP_EN_AT, STOP = 32, 1.0, 4.0, 20.0
SWING_LOW, SWING_HIGH = 0.25, 0.80      # V, VINT reached 0.17 and 0.89 V in that run
RING_STOP = 0.35                        # V, the ring stops below this at code 32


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


# THE SAME DECK RERUN
# The documented run is one path of a loop that swings hard. The deck rerun on the same
# kind of build at three LOOP_EN times took another: the ring stopped and restarted, or
# not, then stopped for good within 3.3 us of LOOP_EN with VINT below the ring's stop.
def read_rerun(path=RERUN):
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                if len(fields) != 4:
                    raise ValueError
                loop_en, time, vint = (float(x) for x in fields[:3])
                f_mhz = None if fields[3] == "-" else float(fields[3])
            except ValueError:
                raise ValueError(f"{os.path.basename(path)} line {number}: cannot read '{line.strip()}'")
            table.setdefault(loop_en, []).append((time, vint, f_mhz))
    return table


def rerun_figures(rows, loop_en):
    after = [row for row in rows if row[0] > loop_en]
    running = [row[0] for row in after if row[2] is not None]
    return {"restarts": loopmodel.restarts([row[2] for row in after]),
            "last_running_us": max(running) - loop_en, "end_vint": after[-1][1]}


def model_figures(binary, tmp_path, loop_en):
    record = loopmodel.run_model(binary, PARAMS, str(tmp_path / "run.rec"), STOP, code=CODE,
                                 loop_en_us=loop_en, en_us=EN_AT)
    # the rerun table's own times, every 0.5 us
    grid = np.arange(np.floor(loop_en / 0.5 + 1.0) * 0.5, STOP + 1e-9, 0.5)
    values = loopmodel.f_on_grid(record["edges"], grid * 1000.0)
    running = [t for t, value in zip(grid, values) if value is not None]
    return record, {"restarts": loopmodel.restarts(values),
                    "last_running_us": (max(running) - loop_en) if running else 0.0,
                    "end_vint": record["samples"][-1, 1]}


def test_rerun_table_reads_every_run():
    table = read_rerun()
    assert sorted(table) == [4.0, 4.1, 4.2]
    assert rerun_figures(table[4.1], 4.1) == {"restarts": 0, "last_running_us": pytest.approx(1.4), "end_vint": 0.0}
    assert rerun_figures(table[4.0], 4.0) == {"restarts": 2, "last_running_us": pytest.approx(2.5), "end_vint": 0.031}
    assert rerun_figures(table[4.2], 4.2) == {"restarts": 1, "last_running_us": pytest.approx(1.8), "end_vint": 0.301}


def test_rerun_table_rejects_a_garbled_line(tmp_path):
    path = tmp_path / "bad.table"
    path.write_text("4.0 3.5 0.524 9.10\n4.0 4.0 0.527\n")
    with pytest.raises(ValueError):
        read_rerun(str(path))


@pytest.mark.parametrize("loop_en", [4.0, 4.1, 4.2])
def test_first_cut_rerun_stops_for_good(binary, tmp_path, loop_en):
    reference = rerun_figures(read_rerun()[loop_en], loop_en)
    record, figures = model_figures(binary, tmp_path, loop_en)
    problems = []
    if loopmodel.lock_figures(record)["locked"]:
        problems.append("the model locks")
    if figures["last_running_us"] > STOP - loop_en - 4.0:
        problems.append(f"the ring still runs {figures['last_running_us']:.1f} us after LOOP_EN")
    if figures["end_vint"] >= RING_STOP:
        problems.append(f"VINT ends at {figures['end_vint']:.3f} V, where the ring would run")
    ratio = figures["last_running_us"] / reference["last_running_us"]
    if not 0.5 <= ratio <= 2.0:
        problems.append(f"the ring last runs {figures['last_running_us']:.1f} us after LOOP_EN, "
                        f"against {reference['last_running_us']:.1f} us on transistors")
    judge(f"test_first_cut_rerun_stops_for_good[{loop_en}]", "; ".join(problems))


# only the runs whose ring restarted on transistors
@pytest.mark.parametrize("loop_en", [4.0, 4.2])
def test_first_cut_rerun_restarts_before_it_stops(binary, tmp_path, loop_en):
    reference = rerun_figures(read_rerun()[loop_en], loop_en)
    _, figures = model_figures(binary, tmp_path, loop_en)
    problem = ""
    if figures["restarts"] < 1:
        problem = (f"the ring never restarts after LOOP_EN, where the rerun restarted "
                   f"{reference['restarts']} times")
    judge(f"test_first_cut_rerun_restarts_before_it_stops[{loop_en}]", problem)
