import numpy as np
import pytest

from akeleakscreen.readback import PlanError, bit_errors, read_plan


def square(time, edges, supply=1.2):
    level = np.zeros_like(time)
    for at, high in edges:
        level[time >= at] = supply if high else 0.0
    return level


TIME = np.linspace(0, 20e-9, 2001)


def test_all_bits_right():
    bits = [square(TIME, [(3e-9, bit % 2 == 0)]) for bit in range(16)]
    assert bit_errors(TIME, bits, [(10e-9, 0x5555)], 1.2) == (0, 16)


def test_inverted_word_is_sixteen_errors():
    bits = [square(TIME, [(3e-9, bit % 2 == 0)]) for bit in range(16)]
    assert bit_errors(TIME, bits, [(10e-9, 0xAAAA)], 1.2) == (16, 16)


def test_one_late_bit_counts_once():
    bits = [square(TIME, [(3e-9, True)]) for bit in range(16)]
    bits[7] = square(TIME, [(12e-9, True)])
    assert bit_errors(TIME, bits, [(10e-9, 0xFFFF), (15e-9, 0xFFFF)], 1.2) == (1, 32)


def test_half_level_is_an_error_both_ways():
    bits = [np.full_like(TIME, 0.6) for _ in range(16)]
    assert bit_errors(TIME, bits, [(10e-9, 0xFFFF)], 1.2) == (16, 0)
    assert bit_errors(TIME, bits, [(10e-9, 0x0000)], 1.2) == (16, 0)


def test_only_resolved_bits_are_read():
    bits = [square(TIME, [(3e-9, True)]) for bit in range(16)]
    bits[2] = np.full_like(TIME, 0.5)
    bits[9] = np.full_like(TIME, 0.95)
    assert bit_errors(TIME, bits, [(10e-9, 0xFFFF)], 1.2) == (1, 15)


def test_sample_outside_the_run_is_wrong_and_unread():
    bits = [np.zeros_like(TIME) for _ in range(16)]
    assert bit_errors(TIME, bits, [(25e-9, 0)], 1.2) == (16, 0)
    assert bit_errors(TIME, bits, [(-1e-9, 0), (10e-9, 0)], 1.2) == (16, 16)


def test_missing_bit_fails():
    with pytest.raises(ValueError):
        bit_errors(TIME, [np.zeros_like(TIME)] * 15, [(1e-9, 0)], 1.2)


def test_plan_reads_and_rejects(tmp_path):
    good = tmp_path / "good.plan"
    good.write_text("1.0e-08 5555\n1.5e-08 aaaa\n")
    assert read_plan(good) == [(1e-8, 0x5555), (1.5e-8, 0xAAAA)]

    for text in ("1.0e-08\n", "1.0e-08 zz\n", "x 5555\n", "1e-8 12345\n", ""):
        bad = tmp_path / "bad.plan"
        bad.write_text(text)
        with pytest.raises(PlanError):
            read_plan(bad)
    with pytest.raises(PlanError):
        read_plan(tmp_path / "missing.plan")
