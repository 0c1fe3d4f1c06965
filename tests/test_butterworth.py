import math
import subprocess
import sys
from pathlib import Path

import pytest

from protrace.butterworth import rejection_db

ROOT = Path(__file__).resolve().parents[1]


# known points

def test_third_order_at_alternate_channel():
    # (4 / 0.6)^6 = 20^6 / 3^6 = 64000000 / 729 = 87791.50
    # 10 log10(1 + 87791.50) = 10 log10(87792.50) = 49.43
    assert rejection_db(3, 600e3, 4e6) == pytest.approx(49.43, abs=0.01)


@pytest.mark.parametrize("order", [1, 2, 3, 4, 7])
def test_corner_is_three_db(order):
    assert rejection_db(order, 600e3, 600e3) == pytest.approx(3.01, abs=0.01)


def test_order_either_side_of_third():
    third = rejection_db(3, 600e3, 4e6)
    second = rejection_db(2, 600e3, 4e6)
    fourth = rejection_db(4, 600e3, 4e6)
    assert second == pytest.approx(32.96, abs=0.01)
    assert fourth == pytest.approx(65.91, abs=0.01)
    assert second < third - 10
    assert fourth > third + 10


def test_passband_and_far_stopband():
    assert rejection_db(3, 600e3, 60e3) == pytest.approx(0.0, abs=1e-5)
    assert rejection_db(40, 1.0, 1e12) == pytest.approx(20 * 40 * 12, rel=1e-12)
    assert math.isfinite(rejection_db(200, 1.0, 1e12))


# bad inputs

@pytest.mark.parametrize("order", [0, -3, 2.5, 3.0, "3", None, True])
def test_bad_order_fails(order):
    with pytest.raises(ValueError):
        rejection_db(order, 600e3, 4e6)


@pytest.mark.parametrize("corner", [-600e3, 0, "600e3", math.nan, math.inf])
def test_bad_corner_fails(corner):
    with pytest.raises(ValueError):
        rejection_db(3, corner, 4e6)


@pytest.mark.parametrize("frequency", [-4e6, 0, "4 MHz", None])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ValueError):
        rejection_db(3, 600e3, frequency)


# entry

def test_module_prints_figure():
    command = [sys.executable, "-m", "protrace.butterworth"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "rejection_4mhz_db = 49.43"
