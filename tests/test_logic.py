import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import thresholds  # noqa: E402

specification = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench/logic.py")
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


# THRESHOLD TABLES
def test_target_counts():
    assert thresholds.target_count(32, 2) == pytest.approx(244.0)
    assert thresholds.target_count(4, 2) == pytest.approx(30.5)
    assert thresholds.WINDOWS == {"long": (32, 2), "short": (4, 2)}


def test_step_ratio_is_the_faster_over_the_slower_code():
    assert thresholds.step_ratio(1, 0.05, 1.0, 0.0) == pytest.approx(1.05)
    assert thresholds.step_ratio(15, 0.05, 0.5, 0.0) == pytest.approx(math.sqrt(1.75 / 1.70))


def test_step_ratio_with_bit_deficit():
    # code 1 holds 1 - 0.1 units; code 8 (one bit on) holds 7.9 and code 7 (three bits on) 6.7
    assert thresholds.step_ratio(1, 0.05, 1.0, 0.1) == pytest.approx(1.045)
    assert thresholds.step_ratio(8, 0.05, 1.0, 0.1) == pytest.approx((1 + 0.05 * 7.9) / (1 + 0.05 * 6.7))


def test_keep_count_is_the_count_above_the_midpoint():
    # code 8: 244 / sqrt(1.40 / 1.35) = 239.60, so 240 keeps and 239 drops
    assert thresholds.threshold(8, 244.0, 0.05, 1.0, 0.0) == pytest.approx(239.603, abs=1e-3)
    assert thresholds.keep_counts(244.0, 0.05, 1.0, 0.0)[8] == 240
    # code 8 of the short window: 14.975, so 15 keeps
    assert thresholds.keep_counts(15.25, 0.05, 1.0, 0.0)[8] == 15


def test_last_count_bounds():
    assert thresholds.last_count_bounds(244.0, 0, 1.0) == (235, 253)
    # a dropped code-1 trial: the count is carried up by 1.05 to code 0
    assert thresholds.last_count_bounds(244.0, 0, 1.05) == (224, 241)
    # two extra counts on 30.5: 30.5 +- 3.22
    assert thresholds.last_count_bounds(30.5, 2, 1.0) == (28, 33)
    assert thresholds.EXTRA_COUNTS == {"long": 0, "short": 2}


# BENCH RESULTS
def test_results_that_pass():
    assert logic_bench.failed_checks(CASES / "logic_results_passed.xml") == (2, [])


def test_failed_errored_and_skipped_cases_count():
    total, failed = logic_bench.failed_checks(CASES / "logic_results_failed.xml")
    assert total == 4
    assert failed == ["band_cannot_reach/case=0/win_short=0", "div_clk_stall/case=0", "no_div_clk/win_short=1"]


@pytest.mark.parametrize("name", ["logic_results_empty.xml", "logic_results_truncated.xml", "missing.xml"])
def test_unusable_results_fail(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.failed_checks(CASES / name)


def test_first_step_results():
    assert logic_bench.first_step_wrong(CASES / "first_step_right.json") == (0, 128)
    assert logic_bench.first_step_wrong(CASES / "first_step_wrong.json") == (12, 128)


@pytest.mark.parametrize("name", ["first_step_truncated.json", "first_step_out_of_range.json",
                                  "first_step_empty.json", "missing.json"])
def test_unusable_first_step_results_fail(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.first_step_wrong(CASES / name)


def test_reset_test_runs_clean(tmp_path):
    assert logic_bench.reset_test(tmp_path, 1) == 0
