#!/usr/bin/env python3
"""Error budget of the second bitline-bias proposal at one corner.

Columns come from the level runs (every column's current against its bitline level, mismatch samples),
the sensor side from one frontend run at the same corner (sbus level and sout against column current).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from spread import StudyError, read_log

COLUMNS = 16
SWEEP = [2, 4, 8, 12.7, 16, 28.7, 32, 64]
SWEEP_LABELS = ["2", "4", "8", "127", "16", "287", "32", "64"]

MARGIN_NA = 8.0
DEFECT_NA = 16.0
STEP_MV = 1.32 / 2048 * 1e3
NOISE_MV = 0.5
TOGGLE_MV = 1.0
MIRROR_SIGMA = 0.01
AGREE_NA = (4.0, 8.0)
DRAWS = 20000
SEED = 20


def read_levels(folder):
    runs = sorted(Path(folder).rglob("run.log"))
    if not runs:
        raise StudyError(f"no run.log under {folder}")
    levels, samples = None, []
    for path in runs:
        figures = read_log(path)
        labels = sorted({key.split("_")[1] for key in figures if key.startswith("column_")})
        if not labels:
            raise StudyError(f"{path}: no column currents")
        if levels is None:
            levels = labels
        elif labels != levels:
            raise StudyError(f"{path}: levels differ from the other runs")
        try:
            table = [[figures[f"column_{label}_{column}"] for label in levels] for column in range(COLUMNS)]
        except KeyError as missing:
            raise StudyError(f"{path}: missing {missing}") from None
        samples.append(table)
    volts = np.array([int(label) / 100 for label in levels])
    return volts, np.array(samples)


def read_frontend(folder):
    runs = sorted(Path(folder).rglob("run.log"))
    if len(runs) != 1:
        raise StudyError(f"{folder}: expected one frontend run, found {len(runs)}")
    figures = read_log(runs[0])
    try:
        sbus = np.array([figures[f"sbus_mv_{label}"] for label in SWEEP_LABELS]) / 1e3
        sout = np.array([figures[f"sout_mv_{label}"] for label in SWEEP_LABELS]) / 1e3
        extra = {key: figures[key] for key in ("mirror_pct", "mirror_off_na", "other_off_na")}
    except KeyError as missing:
        raise StudyError(f"{runs[0]}: missing {missing}") from None
    return np.log(np.array(SWEEP)), sbus, sout, extra


def operating_current(volts, currents, log_current, sbus, added=0.0):
    """Current of one column through the cascode, where its level and the cascode's agree."""
    def level_for(current):
        return np.interp(math.log(max(current, 1e-3)), log_current, sbus)

    low, high = volts[0], volts[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        current = np.interp(middle, volts, currents) + added
        if middle > level_for(current):
            high = middle
        else:
            low = middle
    return np.interp(low, volts, currents) + added, low


def budget(levels_folder, frontend_folder, shift_mv=0.0):
    volts, samples = read_levels(levels_folder)
    log_current, sbus, sout, extra = read_frontend(frontend_folder)
    sbus = sbus + shift_mv / 1e3

    healthy = np.zeros(samples.shape[:2])
    level = np.zeros(samples.shape[:2])
    defect = np.zeros(samples.shape[:2])
    for sample in range(samples.shape[0]):
        for column in range(COLUMNS):
            healthy[sample, column], level[sample, column] = operating_current(
                volts, samples[sample, column], log_current, sbus)
            defect[sample, column], _ = operating_current(
                volts, samples[sample, column], log_current, sbus, DEFECT_NA)
    mean = healthy.mean()

    # slope at the healthy mean and at threshold level, mV per nA
    def transimpedance(current):
        return np.interp(math.log(current), log_current, np.gradient(sout, log_current)) / current * 1e3

    slope_doubling = np.interp(math.log(mean + MARGIN_NA), log_current, np.gradient(sout, log_current)) * math.log(2) * 1e3
    per_na = transimpedance(mean + MARGIN_NA)

    # every column less every other column, and less the mean of every pair
    one, two = [], []
    for sample in healthy:
        for column in range(COLUMNS):
            others = np.delete(sample, column)
            one.extend(sample[column] - others)
            pairs = (others[:, None] + others[None, :]) / 2
            two.extend((sample[column] - pairs[np.triu_indices(COLUMNS - 1, 1)]).tolist())
    one, two = np.std(one), np.std(two)

    random_na = math.sqrt(2 * NOISE_MV ** 2 + STEP_MV ** 2 / 12) / per_na
    random_na = math.hypot(random_na, MIRROR_SIGMA * MARGIN_NA)
    whole_one, whole_two = math.hypot(one, random_na), math.hypot(two, random_na)

    # systematic terms, each taken against the margin on its own side
    toggle_na = TOGGLE_MV / per_na
    mirror_gain_na = MARGIN_NA * (abs(extra["mirror_pct"]) / 10 - 1)
    mirror_off_na = extra["mirror_off_na"]
    loss = (healthy + DEFECT_NA - defect).mean()
    healthy_side = MARGIN_NA + mirror_gain_na - mirror_off_na - toggle_na
    defect_side = DEFECT_NA - MARGIN_NA - mirror_gain_na + mirror_off_na - loss - toggle_na

    return {
        "samples": samples.shape[0],
        "level_mean_mv": level.mean() * 1e3,
        "level_range_mv": (level.min() * 1e3, level.max() * 1e3),
        "column_mean": mean,
        "column_sigma": healthy.std(),
        "less_one": one,
        "less_two": two,
        "slope_mv_per_doubling": slope_doubling,
        "mv_per_na": per_na,
        "random_na": random_na,
        "whole_one": whole_one,
        "whole_two": whole_two,
        "toggle_na": toggle_na,
        "mirror_gain_na": mirror_gain_na,
        "mirror_off_na": mirror_off_na,
        "cascode_loss_na": loss,
        "healthy_side_na": healthy_side,
        "defect_side_na": defect_side,
        "sigma_one": min(healthy_side, defect_side) / whole_one,
        "sigma_two": min(healthy_side, defect_side) / whole_two,
        "healthy": healthy,
        "defect": defect,
    }


def judge(currents, noise, threshold_a, threshold_b, agree):
    """Flags of one draw: columns 2 to 15 against the mean of both thresholds while they agree, else the lower."""
    flags = np.zeros(COLUMNS, dtype=bool)
    flags[0] = currents[0] + noise[0] > threshold_b
    flags[1] = currents[1] + noise[1] > threshold_a
    if abs(threshold_a - threshold_b) < agree:
        common = 0.5 * (threshold_a + threshold_b)
    else:
        common = min(threshold_a, threshold_b)
        flags[0 if threshold_a > threshold_b else 1] = True
    flags[2:] = currents[2:] + noise[2:] > common
    return flags


def draw_cases(figures, rng, agree, toggle):
    """Wrong flags with defects on one or two columns, drawing columns from the level runs' healthy currents."""
    healthy = figures["healthy"].ravel()
    shift = (figures["defect"] - figures["healthy"]).ravel()
    noise_sigma = figures["random_na"]
    offset = figures["mirror_off_na"]
    gain = MARGIN_NA + figures["mirror_gain_na"] + toggle * figures["toggle_na"]
    cases = {"none": (), "9": (9,), "0": (0,), "1 and 9": (1, 9), "0 and 9": (0, 9)}
    results = {}
    for name, defects in cases.items():
        wrong = 0
        draws = DRAWS
        for _ in range(draws):
            pick = rng.integers(0, healthy.size, COLUMNS)
            currents = healthy[pick].copy()
            for column in defects:
                currents[column] += shift[pick[column]]
            search = rng.normal(0, noise_sigma, 2)
            threshold_a = currents[0] + gain - offset + search[0]
            threshold_b = currents[1] + gain - offset + search[1]
            flags = judge(currents, rng.normal(0, noise_sigma, COLUMNS), threshold_a, threshold_b, agree)
            expected = np.zeros(COLUMNS, dtype=bool)
            expected[list(defects)] = True
            wrong += np.any(flags != expected)
        results[name] = wrong / draws
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("levels", help="output folder of the level runs (mismatch samples)")
    parser.add_argument("frontend", help="output folder of one frontend run at the same corner")
    parser.add_argument("--shift-mv", type=float, default=0.0,
                        help="move the simulated sbus level by this much (a what-if, not a circuit)")
    args = parser.parse_args(argv)
    try:
        figures = budget(args.levels, args.frontend, args.shift_mv)
    except StudyError as error:
        print(f"second: {error}", file=sys.stderr)
        return 1

    low, high = figures["level_range_mv"]
    print(f"{figures['samples']} samples of {COLUMNS} columns, currents in nA")
    print(f"sbus level {figures['level_mean_mv']:.1f} mV mean, {low:.1f} to {high:.1f} mV")
    for key in ("column_mean", "column_sigma", "less_one", "less_two", "slope_mv_per_doubling", "mv_per_na",
                "random_na", "whole_one", "whole_two", "toggle_na", "mirror_gain_na", "mirror_off_na",
                "cascode_loss_na", "healthy_side_na", "defect_side_na", "sigma_one", "sigma_two"):
        print(f"{key} = {figures[key]:.3f}")

    # columns 0 and 1 are judged against one reference, columns 2 to 15 against the mean of both
    side = min(figures["healthy_side_na"], figures["defect_side_na"])
    single_one = 0.5 * math.erfc(side / figures["whole_one"] / math.sqrt(2))
    single_two = 0.5 * math.erfc(side / figures["whole_two"] / math.sqrt(2))
    chance = 1 - (1 - single_one) ** (2 * 50) * (1 - single_two) ** ((COLUMNS - 2) * 50)
    print(f"wrong_flag_chance_50_samples = {chance:.4f}")

    # the toggle move is taken at the sign that is worse for each case
    for agree in AGREE_NA:
        worst = {}
        for toggle in (-1, 1):
            rng = np.random.default_rng(SEED)
            for name, chance in draw_cases(figures, rng, agree, toggle).items():
                worst[name] = max(worst.get(name, 0.0), chance)
        for name, chance in worst.items():
            print(f"draw_wrong_agree_{agree:.0f}_defect_{name.replace(' and ', '_')} = {chance:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
