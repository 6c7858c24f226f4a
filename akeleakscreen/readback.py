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

    A bit counts as wrong when it lies on the wrong side of the middle half of
    the supply, and also when it lies inside it, so a read that never resolves
    is an error and never a pass.
    """
    time = np.asarray(time, dtype=float)
    if len(bits) != 16:
        raise ValueError(f"{len(bits)} Q bits, 16 expected")
    if supply <= 0:
        raise ValueError(f"supply of {supply} V")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")

    errors = 0
    for at, word in plan:
        if not time[0] <= at <= time[-1]:
            raise ValueError(f"sample at {at:g} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")
        for bit, wave in enumerate(bits):
            level = np.interp(at, time, wave)
            expected = (word >> bit) & 1
            if expected and level > 0.75 * supply:
                continue
            if not expected and level < 0.25 * supply:
                continue
            errors += 1
    return errors, 16 * len(plan)
