import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("spread", ROOT / "study" / "spread.py")
spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spread)


def test_one_reference():
    figures = spread.spread(np.array([[0.0, 2.0, 1.0]]))
    assert figures["mean"] == pytest.approx(1.0)
    assert figures["one"] == pytest.approx(math.sqrt(2))


def test_mean_of_two_references():
    figures = spread.spread(np.array([[0.0, 0.0, 3.0]]))
    assert figures["two"] == pytest.approx(math.sqrt(4.5))
    assert figures["tester_two"] == pytest.approx(0.0)


def test_independent_columns_follow_square_roots():
    draws = np.random.default_rng(7).normal(10.0, 2.0, size=(400, 16))
    figures = spread.spread(draws)
    assert figures["column"] == pytest.approx(2.0, rel=0.03)
    assert figures["one"] == pytest.approx(2.0 * math.sqrt(2), rel=0.03)
    assert figures["two"] == pytest.approx(2.0 * math.sqrt(1.5), rel=0.03)


def test_no_runs_fail(tmp_path):
    with pytest.raises(spread.StudyError):
        spread.read_runs(tmp_path)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "fast_temp_125.0_sample_1" / "run.log"
    log.parent.mkdir()
    log.write_text("bias_108 = 1.08\nbitcell_108_0 = 29.1\n")
    with pytest.raises(spread.StudyError, match="missing"):
        spread.read_runs(tmp_path)
