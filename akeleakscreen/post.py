import os
import sys
from pathlib import Path

import numpy as np

from .measure import crossing_time, hold_snm, settle_time, slope_per_doubling
from .readback import bit_errors, read_plan
from .waveform import read


class PostError(Exception):
    pass


def hold(folder):
    force_q = read(folder / "hold_force_q.txt")
    force_qb = read(folder / "hold_force_qb.txt")
    for wave in (force_q, force_qb):
        _check_sweep(wave)

    # first inverter drives qb from q, the second drives q from qb
    first = (force_q.scale, force_q["qb"])
    second = (force_qb["q"], force_qb.scale)
    return {"snm_mv": hold_snm((first, second)) * 1e3}


def _check_sweep(wave):
    supply = float(np.max(wave["supply"]))
    sweep = wave.scale
    if sweep[0] > 1e-3 or sweep[-1] < supply - 1e-3:
        raise PostError(f"{wave.path}: sweep runs {sweep[0]:.4g} to {sweep[-1]:.4g} V, not 0 to {supply:.4g} V")


def sensor(folder):
    transfer = read(folder / "sensor_transfer.txt")
    slope = slope_per_doubling(transfer["i_in"], transfer["sout"], 2e-9, 64e-9)

    wave = read(folder / "sensor_settle.txt")
    time, select = wave.scale, wave["sel"]
    start = crossing_time(time, select, select[-1] / 2, "rise")
    if start is None:
        raise PostError(f"{wave.path}: sel never rises through half of its final value")
    settle = settle_time(time, wave["sout"], start, 1e-3)
    return {"slope_mv": slope * 1e3, "settle_us": settle * 1e6}


def kick(folder):
    wave = read(folder / "kick_wave.txt")
    time, strobe, sout = wave.scale, wave["stb"], wave["sout"]
    half = float(np.max(strobe)) / 2
    rise = crossing_time(time, strobe, half, "rise")
    fall = crossing_time(time, strobe, half, "fall", after=rise) if rise is not None else None
    if rise is None or fall is None:
        raise PostError(f"{wave.path}: no complete strobe on stb")

    # decided once the latch outputs stand half a supply apart
    split = np.abs(wave["on"] - wave["op"])
    late = (time > rise) & (split > half)
    if not late.any():
        raise PostError(f"{wave.path}: the latch does not decide during the strobe")
    decision = time[np.argmax(late)]
    if decision >= fall:
        raise PostError(f"{wave.path}: the latch decides only after the strobe falls")

    before = float(np.interp(rise, time, sout))
    during = (time >= rise) & (time <= fall)
    deviation = sout[during] - before
    recovery = fall + 20e-9
    if recovery > time[-1]:
        raise PostError(f"{wave.path}: waveform ends before 20 ns after the strobe falls")
    return {
        "sout_v": before,
        "decision_ns": (decision - rise) * 1e9,
        "decision_mv": (float(np.interp(decision, time, sout)) - before) * 1e3,
        "peak_mv": float(deviation[np.argmax(np.abs(deviation))]) * 1e3,
        "recovery_mv": (float(np.interp(recovery, time, sout)) - before) * 1e3,
    }


def read_access(folder, plan_path):
    wave = read(folder / "read_wave.txt")
    time, clock = wave.scale, wave["clk"]
    bits = [wave[f"q{bit}"] for bit in range(16)]
    half = float(np.max(clock)) / 2
    plan = _read_plan(plan_path, time[-1])

    worst = 0.0
    for start, end, value in plan:
        edge = crossing_time(time, clock, half, "rise", after=start)
        if edge is None or edge >= end:
            raise PostError(f"no rising clk edge between {start:g} and {end:g} s")
        direction = "rise" if value else "fall"
        for bit in bits:
            arrival = crossing_time(time, bit, half, direction, after=edge)
            if arrival is None or arrival > end:
                arrival = end
            worst = max(worst, arrival - edge)
    return {"access_ns": worst * 1e9, "reads": len(plan)}


def _read_plan(path, last_time):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from error

    plan = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            start, end, value = (float(field) for field in fields)
        except ValueError:
            raise PostError(f"{path}:{number}: expected 'start_s end_s value', got {line.strip()!r}") from None
        if value not in (0.0, 1.0) or not 0 <= start < end:
            raise PostError(f"{path}:{number}: bad window {line.strip()!r}")
        if end > last_time * (1 + 1e-9):
            raise PostError(f"{path}:{number}: window ends at {end:g} s, after the waveform ({last_time:g} s)")
        plan.append((start, end, int(value)))
    if not plan:
        raise PostError(f"{path}: no reads")
    return plan


def readback(folder, plan_path):
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise PostError("SIGNOFF_VDD is not set, so the logic levels of Q are unknown")
    wave = read(folder / "macro_wave.txt")
    bits = [wave[f"q{bit}"] for bit in range(16)]
    errors, bits_read = bit_errors(wave.scale, bits, read_plan(plan_path), float(supply))
    return {"bit_errors": errors, "bits_read": bits_read}


BENCHES = {
    "hold": hold,
    "sensor": sensor,
    "kick": kick,
    "read": lambda folder: read_access(folder, Path("benches/stimulus/read.windows")),
    "checkerboard": lambda folder: readback(folder, Path("benches/stimulus/checkerboard.plan")),
    "typical": lambda folder: readback(folder, Path("benches/stimulus/typical.plan")),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m akeleakscreen.post BENCH [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[0]
    if bench not in BENCHES:
        print(f"post: unknown bench {bench!r} (known: {' '.join(BENCHES)})", file=sys.stderr)
        return 2

    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](Path(folder))
    except (PostError, ValueError, OSError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
