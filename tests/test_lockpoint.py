import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lockpoint  # noqa: E402

F_LOCK = 7.9e6
GAIN = 0.55e-6 / math.pi  # A per unit of dF/F near the lock


def linear_pump(sign=-1):
    return lambda f: sign * GAIN * (f - F_LOCK) / F_LOCK


# SEARCH
@pytest.mark.parametrize("start", [8.4e6, 7.5e6, 8.2e6])
def test_linear_pump_finds_the_zero(start):
    f_lock, slope, trials = lockpoint.secant_search(linear_pump(), start)
    assert f_lock == pytest.approx(F_LOCK, rel=2e-4)
    assert slope < 0
    assert len(trials) <= 4


def test_twice_the_pump_gain_moves_nothing_but_the_slope():
    _, slope_1, _ = lockpoint.secant_search(linear_pump(), 8.3e6)
    doubled = lambda f: 2 * linear_pump()(f)
    f_lock, slope_2, _ = lockpoint.secant_search(doubled, 8.3e6)
    assert f_lock == pytest.approx(F_LOCK, rel=2e-4)
    assert slope_2 == pytest.approx(2 * slope_1, rel=0.05)


def test_reversed_pump_gives_a_rising_slope():
    f_lock, slope, _ = lockpoint.secant_search(linear_pump(sign=+1), 8.3e6)
    assert f_lock == pytest.approx(F_LOCK, rel=2e-4)
    assert slope > 0


def test_curved_pump_converges():
    curved = lambda f: -GAIN * math.tanh(8 * (f - F_LOCK) / F_LOCK) / 8 - 1e-10
    f_lock, slope, _ = lockpoint.secant_search(curved, 8.4e6)
    assert curved(f_lock) == pytest.approx(0, abs=2e-11)
    assert slope < 0


def test_no_zero_fails():
    with pytest.raises(lockpoint.LockError):
        lockpoint.secant_search(lambda f: 5e-9, 8.0e6)


def test_flat_pump_fails():
    with pytest.raises(lockpoint.LockError):
        lockpoint.secant_search(lambda f: 0.0 if f > 0 else 1.0, 8.0e6)


def test_dead_pump_fails():
    # A trial started from zero left QR dead and read +-0.3 pA at every frequency.
    noise = iter([-0.30e-12, 0.28e-12, -0.31e-12, 0.29e-12, -0.30e-12, 0.30e-12, -0.29e-12, 0.31e-12])
    with pytest.raises(lockpoint.LockError, match="near zero"):
        lockpoint.secant_search(lambda f: next(noise), 12.87e6)


def test_missing_current_fails():
    with pytest.raises(lockpoint.LockError):
        lockpoint.secant_search(lambda f: float("nan"), 8.0e6)


def test_zero_far_outside_the_trials_fails():
    trials = [(8.0e6, -1e-9), (8.01e6, -1.1e-9)]
    with pytest.raises(lockpoint.LockError):
        lockpoint.judge(9.0e6, trials)


# SUPPLY SENSITIVITY
def test_sensitivity_known_answer():
    # 0.24 C of reading at +0.31 %/K of RC over the 0.24 V span is 1.0 C/V.
    rc_slope = 0.0031
    f_low = 8.0e6
    f_high = f_low * math.exp(-rc_slope * 0.24)
    assert lockpoint.sensitivity(f_low, f_high, rc_slope) == pytest.approx(1.0, rel=1e-6)
    assert lockpoint.sensitivity(f_high, f_low, rc_slope) == pytest.approx(1.0, rel=1e-6)
    assert lockpoint.sensitivity(f_low, f_high, -rc_slope) == pytest.approx(1.0, rel=1e-6)


def test_sensitivity_without_slope_fails():
    with pytest.raises(lockpoint.LockError):
        lockpoint.sensitivity(8.0e6, 8.1e6, 0.0)
    with pytest.raises(lockpoint.LockError):
        lockpoint.sensitivity(0.0, 8.1e6, 0.0031)


# SIMULATOR OUTPUT
def test_read_value():
    assert lockpoint.read_value("x\nipump = -1.5e-09\n", "ipump") == -1.5e-9


@pytest.mark.parametrize("text", ["", "ipump = \n", "ipump = nan\n", "ipump = 1e-9\nipump = 2e-9\n",
                                  "ipump = 1.0e-9x\n"])
def test_read_value_garbled_fails(text):
    with pytest.raises(lockpoint.SimulationError):
        lockpoint.read_value(text, "ipump")


def test_fatal_lines():
    assert lockpoint.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 2.5e-06")
    assert lockpoint.FATAL.search("Error: incomplete or empty netlist")
    assert not lockpoint.FATAL.search("Warning: Model issue on line 233 :")


def test_not_run_by_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert lockpoint.main([]) == 1
    assert "lock_found" not in capsys.readouterr().out


def test_bent_pump_from_the_fast_corner_converges():
    # Trials at the fast corner at -40 C: the current bends near the lock and plain secant
    # steps went round it for seven trials.
    points = [(7.7844e6, 5.563e-9), (8.0322e6, -0.477e-9), (8.0126e6, -0.226e-9),
              (7.9950e6, 0.281e-9), (8.0047e6, 0.110e-9), (8.0110e6, -0.173e-9)]
    points.sort()
    freqs = [f for f, _ in points]
    currents = [i for _, i in points]

    def measured(f):
        if f <= freqs[0]:
            return currents[0]
        if f >= freqs[-1]:
            return currents[-1] + (f - freqs[-1]) * (currents[-1] - currents[-2]) / (freqs[-1] - freqs[-2])
        for k in range(len(freqs) - 1):
            if freqs[k] <= f <= freqs[k + 1]:
                share = (f - freqs[k]) / (freqs[k + 1] - freqs[k])
                return currents[k] + share * (currents[k + 1] - currents[k])

    f_lock, slope, trials = lockpoint.secant_search(measured, 7.7844e6)
    assert abs(measured(f_lock)) < 5e-12
    assert slope < 0
    assert len(trials) <= 8


def test_dead_zone_pump_converges():
    dead = lambda f: -GAIN * max(0.0, abs(f / F_LOCK - 1) - 1e-4) * (1 if f > F_LOCK else -1)
    f_lock, slope, _ = lockpoint.secant_search(dead, 8.2e6)
    assert f_lock == pytest.approx(F_LOCK, rel=3e-4)


# SOLVER RETRIES
TRIAL_DECK = "* trial\n.option chgtol=1e-17\n\n.control\nset num_threads=1\ntran 1n 1.6e-06\n.endc\n.end\n"


def scripted_runs(outcomes):
    """A stand-in for ngspice: each call takes the next outcome, an error text or None."""
    decks = []

    def run(path, log_path):
        decks.append(path.read_text())
        outcome = outcomes[len(decks) - 1]
        Path(log_path).write_text(outcome or "ipump = 1e-9\n")
        if outcome:
            raise lockpoint.SimulationError(f"ngspice: {outcome}")
        return "ipump = 1e-9\n"
    return run, decks


def test_operating_point_failure_gets_shunts(tmp_path):
    stop = "Error: Transient op failed, timestep too small"
    run, decks = scripted_runs([stop, stop, None])
    text = lockpoint.run_with_retries(tmp_path / "t.sp", tmp_path / "t.log", TRIAL_DECK, run=run)
    assert text == "ipump = 1e-9\n"
    assert len(decks) == 3
    assert decks[0] == TRIAL_DECK
    assert ".option method=trap" in decks[1] and "rshunt" not in decks[1]
    assert ".option rshunt=1e12" in decks[2] and "method=trap" not in decks[2]
    assert "uic" not in "".join(decks)


def test_every_setting_stopped_fails(tmp_path):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1.7e-06"
    run, decks = scripted_runs([stop] * 4)
    with pytest.raises(lockpoint.SimulationError, match="every solver setting"):
        lockpoint.run_with_retries(tmp_path / "t.sp", tmp_path / "t.log", TRIAL_DECK, run=run)
    assert len(decks) == 4
    assert "tran 0.5n 1.6e-06" in decks[3]


def test_other_errors_are_not_retried(tmp_path):
    run, decks = scripted_runs(["Error: no such vector v(f)", None])
    with pytest.raises(lockpoint.SimulationError, match="no such vector"):
        lockpoint.run_with_retries(tmp_path / "t.sp", tmp_path / "t.log", TRIAL_DECK, run=run)
    assert len(decks) == 1


def test_retries_that_change_nothing_are_passed_over(tmp_path):
    deck = "* rc\n\n.control\nop\n.endc\n.end\n"
    stop = "Error: The operating point could not be simulated successfully."
    run, decks = scripted_runs([stop, stop, stop])
    with pytest.raises(lockpoint.SimulationError, match="half step: not applicable"):
        lockpoint.run_with_retries(tmp_path / "r.sp", tmp_path / "r.log", deck, run=run)
    assert len(decks) == 3
