#!/usr/bin/env python3
"""Settling figures of study/settle.sp from its waveform file."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from akeleakscreen.measure import settle_time  # noqa: E402

START = 10.011e-6
END = 339.9e-6
PRECHARGE = 340.003e-6


def figures(path):
    data = np.loadtxt(path, skiprows=1)
    names = Path(path).read_text().split("\n", 1)[0].split()
    wave = {name: data[:, index] for index, name in enumerate(names)}
    time = wave["time"]
    inside = time <= END
    result = {}
    for name in ("sout", "sbus", "bias", "rbl0", "rbl1"):
        result[f"{name}_final_mv"] = float(np.interp(END, time, wave[name])) * 1e3
    result["settle_us"] = settle_time(time[inside], wave["sout"][inside], START, 1e-3) * 1e6
    # bitlines on the bias line: first time within 10 mV of their level at the end
    for name in ("rbl1", "sbus"):
        level = np.interp(END, time, wave[name])
        late = np.flatnonzero(np.abs(wave[name][inside] - level) > 10e-3)
        result[f"{name}_within_10mv_us"] = (time[late[-1] + 1] - START) * 1e6 if late.size else 0.0
    # park: tmd crossing half the supply; precharge: rbl0 from the bias level to 95 % of the supply as tm falls
    supply = wave["tm"].max()
    rising = np.flatnonzero((time > START) & (wave["tmd"] > supply / 2))
    result["park_us"] = (time[rising[0]] - START) * 1e6 if rising.size else float("nan")
    after = time > PRECHARGE
    high = np.flatnonzero(after & (wave["rbl0"] > 0.95 * supply))
    result["precharge_ns"] = (time[high[0]] - PRECHARGE) * 1e9 if high.size else float("nan")
    return result


def sout_settle(path, end):
    """Settling of sout alone from the select at 10.011 us, within 1 mV of its level at end."""
    data = np.loadtxt(path, skiprows=1)
    names = Path(path).read_text().split("\n", 1)[0].split()
    time, sout = data[:, 0], data[:, names.index("sout")]
    inside = time <= end
    return {"settle_us": settle_time(time[inside], sout[inside], START, 1e-3) * 1e6,
            "sout_end_mv": float(np.interp(end, time, sout)) * 1e3}


def steps(path):
    """Time from each load step of study/biasstep.sp to within 1 mV of the level 39.9 us later."""
    data = np.loadtxt(path, skiprows=1)
    names = Path(path).read_text().split("\n", 1)[0].split()
    time = data[:, 0]
    result = {}
    for node, edges in (("bias", (20e-6, 60e-6)), ("sbus", (100e-6, 140e-6))):
        wave = data[:, names.index(node)]
        for edge in edges:
            inside = (time >= edge - 1e-6) & (time <= edge + 39.9e-6)
            result[f"{node}_{edge * 1e6:.0f}_us"] = settle_time(time[inside], wave[inside], edge, 1e-3) * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders of settle, switchover or powerup runs")
    parser.add_argument("--sout-only", action="store_true", help="settle.txt from a deck without the park and tm fall")
    args = parser.parse_args(argv)
    settle = (lambda path: sout_settle(path, END)) if args.sout_only else figures
    found = 0
    for folder in args.folders:
        for name, measure in (("settle.txt", settle), ("powerup.txt", lambda path: sout_settle(path, END)),
                              ("switchover.txt", lambda path: sout_settle(path, 109.9e-6)),
                              ("biasstep.txt", steps)):
            for path in sorted(Path(folder).rglob(name)):
                values = measure(path)
                found += 1
                print(path.parent.name, name, " ".join(f"{key}={value:.4g}" for key, value in values.items()))
    if not found:
        print("settle: no waveform file found", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
