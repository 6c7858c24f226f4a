from pathlib import Path

import numpy as np


class PlanError(ValueError):
    pass


def read_plan(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlanError(f"{path}: cannot be read ({error})") from error

    plan = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            at, word = float(fields[0]), int(fields[1], 16)
        except ValueError:
            raise PlanError(f"{path}:{number}: expected 'time hexword', got {line!r}") from None
        if not 0 <= word <= 0xFFFF:
            raise PlanError(f"{path}:{number}: word {fields[1]} is wider than 16 bits")
        plan.append((at, word))
    if not plan:
        raise PlanError(f"{path}: no reads")
    return plan


def bit_errors(time, bits, plan, supply):
    """Compares Q with the expected word at each sampling time.

    A bit is read when it is sampled inside the waveform and lies outside the
    middle half of the supply. It is wrong when it lies on the wrong side, when it
    lies inside the middle half, or when its sample falls outside the waveform, so
    a read that never resolves or never happens is an error and never a pass.
    """
    time = np.asarray(time, dtype=float)
    if len(bits) != 16:
        raise ValueError(f"{len(bits)} Q bits, 16 expected")
    if supply <= 0:
        raise ValueError(f"supply of {supply} V")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")

    errors = 0
    bits_read = 0
    for at, word in plan:
        if not time[0] <= at <= time[-1]:
            errors += 16
            continue
        for bit, wave in enumerate(bits):
            level = np.interp(at, time, wave)
            high, low = level > 0.75 * supply, level < 0.25 * supply
            bits_read += int(high or low)
            expected = (word >> bit) & 1
            if (expected and high) or (not expected and low):
                continue
            errors += 1
    return errors, bits_read
