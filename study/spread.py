#!/usr/bin/env python3
"""Column leakage spread from the sample runs of study/spread.sp."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

COLUMNS = 16
VARIANTS = ["bitcell", "access15", "access30", "access50", "data15", "data30", "data50"]
PRECHARGES = ["pch", "pchstack", "pchlong"]
BIASES = ["108", "075", "05", "025"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")

# other terms of a column's error against its threshold, one sigma in nA, from the screen budget
# of the architecture: a 0.5 mV search step (uniform) and 0.5 mV rms of latch noise in the search
# and in the strobe, at 40 mV per doubling, and a mirror ratio error of 1 % sigma on 8 nA
STEP_MV = 0.5
NOISE_MV = 0.5
SLOPE_MV = 40.0
MIRROR = 0.01
MARGIN_NA = 8.0


class StudyError(Exception):
    pass


def read_log(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def read_runs(folder):
    logs = sorted(Path(folder).glob("**/*sample_*/run.log"))
    if not logs:
        raise StudyError(f"{folder}: no sample runs (run.log under *sample_*)")
    runs = []
    for log in logs:
        figures = read_log(log)
        names = [f"{variant}_{bias}_{column}" for variant in VARIANTS + PRECHARGES
                 for bias in BIASES for column in range(COLUMNS)]
        names += [f"on_ua_{variant}" for variant in VARIANTS[1:] + PRECHARGES]
        missing = [name for name in names if name not in figures]
        if missing:
            raise StudyError(f"{log}: {len(missing)} figures missing, first {missing[0]}")
        runs.append(figures)
    return runs


def currents(runs, name, bias):
    return np.array([[run[f"{name}_{bias}_{column}"] for column in range(COLUMNS)] for run in runs])


def spread(columns):
    """Mean, sigma of one column, of a column less another, and less the mean of two others.

    Every column and every pair of columns of a sample is taken as the reference in turn, so the
    figures use the same draws as the tester's choice of columns 0 and 1 with less sampling noise.
    """
    count = columns.shape[1]
    one_reference = []
    two_references = []
    for first in range(count):
        others = [column for column in range(count) if column != first]
        one_reference.append(columns[:, others] - columns[:, [first]])
        for second in range(first + 1, count):
            rest = [column for column in others if column != second]
            reference = (columns[:, [first]] + columns[:, [second]]) / 2
            two_references.append(columns[:, rest] - reference)
    return {
        "mean": float(columns.mean()),
        "column": float(columns.std(ddof=1)),
        "one": float(np.sqrt(np.mean(np.concatenate(one_reference, axis=None) ** 2))),
        "two": float(np.sqrt(np.mean(np.concatenate(two_references, axis=None) ** 2))),
        "tester_one": float((columns[:, 1:] - columns[:, :1]).std()),
        "tester_two": float((columns[:, 2:] - columns[:, :2].mean(axis=1, keepdims=True)).std()),
    }


def other_terms(threshold_na):
    per_mv = threshold_na * math.log(2) / SLOPE_MV
    step = STEP_MV / math.sqrt(12) * per_mv
    noise = math.sqrt(2) * NOISE_MV * per_mv
    mirror = MIRROR * MARGIN_NA
    return math.sqrt(step ** 2 + noise ** 2 + mirror ** 2)


def row(runs, variant, precharge, bias):
    cells = currents(runs, variant, bias)
    feed = currents(runs, precharge, bias)
    net = spread(cells - feed)
    others = other_terms(net["mean"] + MARGIN_NA)
    return {
        "variant": variant,
        "precharge": precharge,
        "bias": float(runs[0][f"bias_{bias}"]),
        "cells": spread(cells),
        "feed": spread(feed),
        "net": net,
        "whole_one": math.hypot(net["one"], others),
        "whole_two": math.hypot(net["two"], others),
    }


def summary(runs):
    rows = [row(runs, variant, "pch", bias) for variant in VARIANTS for bias in BIASES]
    rows += [row(runs, variant, precharge, bias) for variant in ("bitcell", "access50")
             for precharge in PRECHARGES[1:] for bias in BIASES]
    return rows


def table(rows, runs):
    lines = [f"{len(runs)} samples of 16 columns, currents in nA (read current in uA)",
             "",
             "| Read stack | Precharge | Bitline (V) | Cells mean | Cells sigma | Precharge mean | Precharge sigma "
             "| Column mean | Column sigma | Less one | Less mean of two | Whole, one | Whole, two |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for item in rows:
        cells, feed, net = item["cells"], item["feed"], item["net"]
        lines.append(
            f"| {item['variant']} | {item['precharge']} | {item['bias']:.2f} | {cells['mean']:.2f} "
            f"| {cells['column']:.2f} | {feed['mean']:.2f} | {feed['column']:.2f} | {net['mean']:.2f} "
            f"| {net['column']:.2f} | {net['one']:.2f} | {net['two']:.2f} | {item['whole_one']:.2f} "
            f"| {item['whole_two']:.2f} |")
    lines += ["", "| Device | Read or precharge current, mean (uA) |", "| --- | --- |"]
    for variant in VARIANTS[1:] + PRECHARGES:
        current = np.mean([run[f"on_ua_{variant}"] for run in runs])
        lines.append(f"| {variant} | {current:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the --out folder of the sample runs")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folder)
    except (OSError, StudyError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(table(summary(runs), runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
