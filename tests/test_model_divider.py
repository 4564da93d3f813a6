import os
import re
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, name) for name in ("model/vigmet_loop.sv", "tests/model/divider_tb.sv")]
PARAMS = os.path.join(ROOT, "tests", "cases", "first_cut_loop.params")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("divider") / "divider.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "divider_tb", "-o", path] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def parameters(tmp_path, divide_lines):
    """The first cut's block figures (about 9 MHz at the preset) with other divide lines."""
    with open(PARAMS) as handle:
        kept = [line for line in handle if not line.split()[:1] or line.split()[0] not in ("divide", "divide_band")]
    path = tmp_path / "case.params"
    path.write_text("".join(kept) + "".join(f"{line}\n" for line in divide_lines))
    return str(path)


def f_periods_per_p(binary, params):
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout + result.stderr)
    pairs = [tuple(map(float, match)) for match in re.findall(r"p_period (\S+) f_period (\S+)", result.stdout)]
    assert len(pairs) >= 3, result.stdout
    return np.array([p / f for p, f in pairs])


# KNOWN ANSWERS
def test_exact_divider_gives_four_f_periods(binary, tmp_path):
    ratios = f_periods_per_p(binary, parameters(tmp_path, []))
    assert np.allclose(ratios, 4.0, rtol=0.02)


def test_band_above_the_ring_frequency_is_not_used(binary, tmp_path):
    lines = ["divide 1", "divide 0", "divide_band 20", "divide 2", "divide 0"]
    ratios = f_periods_per_p(binary, parameters(tmp_path, lines))
    assert np.allclose(ratios, 4.0, rtol=0.02)


def test_band_below_the_ring_frequency_is_used(binary, tmp_path):
    # two states a rising edge toggle P on every rising edge
    lines = ["divide 1", "divide 0", "divide_band 5", "divide 2", "divide 0"]
    ratios = f_periods_per_p(binary, parameters(tmp_path, lines))
    assert np.allclose(ratios, 2.0, rtol=0.02)


def test_bands_in_either_order_of_pattern(binary, tmp_path):
    lines = ["divide 2", "divide 0", "divide_band 5", "divide 1", "divide 0"]
    ratios = f_periods_per_p(binary, parameters(tmp_path, lines))
    assert np.allclose(ratios, 4.0, rtol=0.02)


# GARBLED INPUT
@pytest.mark.parametrize("lines", [
    ["divide_band 5", "divide 1", "divide 0"],
    ["divide 1", "divide 0", "divide_band 8", "divide 2", "divide_band 6", "divide 1"],
    ["divide 1", "divide 0", "divide_band 8"],
    ["divide 1", "divide 0", "divide_band 8", "divide_band 9", "divide 1"],
    ["divide 4"],
    ["divide 1", "divide_band"],
])
def test_garbled_divide_lines_fail(binary, tmp_path, lines):
    with pytest.raises(RuntimeError):
        f_periods_per_p(binary, parameters(tmp_path, lines))
