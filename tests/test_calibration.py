import math

import pytest

from jerboa_iq.calibration import run_calibration

REFERENCE_HZ = 40e6


def bank(f0, unit_ratio=0.05, alpha=1.0):
    return [f0 * (1 + n * unit_ratio) ** -alpha for n in range(16)]


def long_count(hertz):
    return hertz / 16 * 32 / REFERENCE_HZ


def test_search_ends_on_nearest_code(tmp_path):
    # 2.44 GHz falls between codes 4 (2.50 GHz) and 5 (2.40 GHz), nearer code 5 in ratio
    frequencies = bank(3.0e9)
    result = run_calibration(frequencies, 32, tmp_path, seed=3)
    assert result["code"] == 5
    assert result["cal_fail"] == 0
    assert abs(result["counts"][0] - long_count(frequencies[8])) <= 1
    assert 3.6 < result["final_us"] < 3.8


def test_faster_ring_ends_on_lower_code(tmp_path):
    frequencies = bank(2.6e9)
    result = run_calibration(frequencies, 32, tmp_path, seed=4)
    assert result["code"] == 1
    assert abs(result["counts"][0] - long_count(frequencies[8])) <= 1


def test_short_window(tmp_path):
    result = run_calibration(bank(3.0e9), 4, tmp_path, seed=5)
    assert 0.85 < result["final_us"] < 0.95
    assert len(result["counts"]) == 4


@pytest.mark.parametrize("frequencies", [bank(3e9)[:15], bank(3e9)[:15] + [math.nan], bank(3e9)[:15] + [-1.0]])
def test_bad_frequencies_fail(tmp_path, frequencies):
    with pytest.raises(ValueError):
        run_calibration(frequencies, 32, tmp_path)


def test_bad_window_fails(tmp_path):
    with pytest.raises(ValueError):
        run_calibration(bank(3e9), 16, tmp_path)
