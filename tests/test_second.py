import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# second.py takes its log reader from spread.py beside it, as it does when run as a script
sys.path.insert(0, str(ROOT / "study"))
SPEC = importlib.util.spec_from_file_location("second", ROOT / "study" / "second.py")
second = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(second)

VOLTS = np.array([0.2, 0.3, 0.4])
LOG_CURRENT = np.log(np.array([2.0, 16.0, 64.0]))


def test_flat_sbus_takes_the_column_at_that_level():
    currents = 10.0 + 20.0 * VOLTS
    sbus = np.full(3, 0.3)
    current, level = second.operating_current(VOLTS, currents, LOG_CURRENT, sbus)
    assert level == pytest.approx(0.3, abs=1e-6)
    assert current == pytest.approx(16.0, abs=1e-4)


def test_falling_sbus_takes_current_from_a_defect():
    currents = 10.0 + 20.0 * VOLTS
    sbus = np.array([0.35, 0.3, 0.25])
    healthy, _ = second.operating_current(VOLTS, currents, LOG_CURRENT, sbus)
    defect, _ = second.operating_current(VOLTS, currents, LOG_CURRENT, sbus, 16.0)
    assert 0.0 < healthy + 16.0 - defect < 1.0


def test_agreeing_thresholds_use_their_mean():
    currents = np.zeros(16)
    currents[5] = 9.0
    noise = np.zeros(16)
    flags = second.judge(currents, noise, 10.0, 7.0, 4.0)
    assert flags.tolist() == [False] * 5 + [True] + [False] * 10
    flags = second.judge(currents, noise, 7.0, 10.0, 4.0)
    assert flags[5] and flags.sum() == 1


@pytest.mark.parametrize("high, low", [(0, 1), (1, 0)])
def test_disagreeing_thresholds_fall_back_to_the_lower_one(high, low):
    currents = np.zeros(16)
    currents[high] = 16.0
    currents[9] = 16.0
    thresholds = [8.0, 8.0]
    thresholds[high] = 24.0
    flags = second.judge(currents, np.zeros(16), thresholds[0], thresholds[1], 8.0)
    assert flags[high] and flags[9] and not flags[low]
    assert flags.sum() == 2


def test_no_level_runs_fail(tmp_path):
    with pytest.raises(second.StudyError):
        second.read_levels(tmp_path)


def test_missing_column_fails(tmp_path):
    log = tmp_path / "fast_temp_125.0_sample_1" / "run.log"
    log.parent.mkdir()
    log.write_text("column_025_0 = 12.0\ncolumn_030_0 = 13.0\n")
    with pytest.raises(second.StudyError, match="missing"):
        second.read_levels(tmp_path)


def test_frontend_without_mirror_figures_fails(tmp_path):
    log = tmp_path / "fast_temp_125.0" / "run.log"
    log.parent.mkdir()
    lines = [f"sbus_mv_{label} = 300\nsout_mv_{label} = 400\n" for label in second.SWEEP_LABELS]
    log.write_text("".join(lines))
    with pytest.raises(second.StudyError, match="missing"):
        second.read_frontend(tmp_path)


def test_garbled_level_log_fails(tmp_path):
    log = tmp_path / "fast_temp_125.0_sample_1" / "run.log"
    log.parent.mkdir()
    log.write_text("column_025_0 = twelve\n")
    with pytest.raises(second.StudyError):
        second.read_levels(tmp_path)


def test_budget_reads_a_known_column(tmp_path):
    for sample in (1, 2):
        log = tmp_path / "levels" / f"fast_temp_125.0_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        text = ""
        for column in range(16):
            offset = (column - 7.5) * 0.1 * sample
            for label, volts in (("020", 0.2), ("030", 0.3), ("040", 0.4)):
                text += f"column_{label}_{column} = {10.0 + 20.0 * volts + offset}\n"
        log.write_text(text)
    log = tmp_path / "frontend" / "fast_temp_125.0" / "run.log"
    log.parent.mkdir(parents=True)
    text = "".join(f"sbus_mv_{label} = 300\nsout_mv_{label} = {400 + 50 * math.log2(current / 2)}\n"
                   for label, current in zip(second.SWEEP_LABELS, second.SWEEP))
    text += "mirror_pct = -10\nmirror_off_na = 0.2\nother_off_na = 0.1\n"
    log.write_text(text)
    figures = second.budget(tmp_path / "levels", tmp_path / "frontend")
    assert figures["column_mean"] == pytest.approx(16.0, abs=1e-3)
    assert figures["level_mean_mv"] == pytest.approx(300.0, abs=0.01)
    assert figures["slope_mv_per_doubling"] == pytest.approx(50.0, rel=0.02)
    assert figures["mirror_gain_na"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cascode_loss_na"] == pytest.approx(0.0, abs=1e-3)
