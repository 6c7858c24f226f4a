import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from akeleakscreen import post
from akeleakscreen.measure import crossing_time, hold_snm, settle_time, slope_per_doubling
from akeleakscreen.waveform import WaveformError, read

ROOT = Path(__file__).resolve().parents[1]


def write_wave(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# waveform files

def test_read_columns(tmp_path):
    path = write_wave(tmp_path / "w.txt", ["time", "v(clk)", "sout"], [[0, 1, 2], [0, 0.6, 1.2], [3, 4, 5]])
    wave = read(path)
    assert list(wave.scale) == [0, 1, 2]
    assert list(wave["clk"]) == [0, 0.6, 1.2]
    assert list(wave["sout"]) == [3, 4, 5]
    assert "q0" not in wave
    with pytest.raises(WaveformError, match="q0"):
        wave["q0"]


@pytest.mark.parametrize("text", [
    "",
    "time a\n",
    "0 1\n1 2\n",
    "time a\n0 1\n1\n",
    "time a\n0 1\n1 2 3\n",
    "time a\n0 1\n1 x\n",
    "time a\n0 1\n1 nan\n",
    "time a a\n0 1 2\n",
])
def test_read_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read(path)


def test_read_missing(tmp_path):
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.txt")


# crossing times

def test_crossing_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert crossing_time(t, v, 0.25, "rise") == pytest.approx(0.25)
    assert crossing_time(t, v, 0.25, "fall") == pytest.approx(2.75)
    assert crossing_time(t, v, 0.25, "rise", after=0.3) == pytest.approx(3.25)
    assert crossing_time(t, v, 0.25, "rise", after=3.25) == pytest.approx(3.25)
    assert crossing_time(t, v, 0.25, "fall", after=2.8) is None
    assert crossing_time(t, v, 2.0, "rise") is None


def test_crossing_bad_input():
    with pytest.raises(ValueError):
        crossing_time([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        crossing_time([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        crossing_time([0, 2, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(ValueError):
        crossing_time([0, 1], [0, math.nan], 0.5, "rise")


# hold margin

def step_butterfly(trip1, trip2, supply=1.2):
    first = ([0, trip1, trip1, supply], [supply, supply, 0, 0])
    second = ([supply, supply, 0, 0], [0, trip2, trip2, supply])
    return first, second


def linear_inverter(gain, supply=1.2, points=601):
    x = np.linspace(0, supply, points)
    return x, np.clip(supply / 2 - gain * (x - supply / 2), 0, supply)


@pytest.mark.parametrize("trip1, trip2", [(0.45, 0.6), (0.6, 0.45)])
def test_snm_ideal_steps(trip1, trip2):
    # lobes are 0.45 V and 0.6 V, the smaller in either lobe
    assert hold_snm(step_butterfly(trip1, trip2)) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("gain, expected", [(4, 0.45), (2, 0.3)])
def test_snm_linear_inverters(gain, expected):
    # symmetric inverters with a linear transition keep a margin of supply / 2 * (1 - 1 / gain)
    x, y = linear_inverter(gain)
    assert hold_snm(((x, y), (y, x))) == pytest.approx(expected, abs=1e-6)


def test_snm_monostable():
    x, y = linear_inverter(0.5)
    assert hold_snm(((x, y), (y, x))) <= 0


def test_snm_bad_input():
    x, y = linear_inverter(4)
    with pytest.raises(ValueError):
        hold_snm(((x, y[:-1]), (y, x)))
    with pytest.raises(ValueError):
        hold_snm(((x, np.where(x > 1, math.nan, y)), (y, x)))


# sensor slope

def octave_curve(slopes, knee=16e-9):
    current = np.logspace(np.log10(1e-9), np.log10(100e-9), 401)
    octave = np.log2(current / knee)
    voltage = 0.5 + np.where(octave < 0, slopes[0] * octave, slopes[1] * octave)
    return current, voltage


@pytest.mark.parametrize("slopes", [(0.06, 0.04), (0.04, 0.06)])
def test_slope_least(slopes):
    current, voltage = octave_curve(slopes)
    assert slope_per_doubling(current, voltage) == pytest.approx(0.04, abs=1e-9)


def test_slope_direction_and_order():
    current, voltage = octave_curve((0.05, 0.05))
    assert slope_per_doubling(current, voltage) == pytest.approx(0.05, abs=1e-9)
    assert slope_per_doubling(current, -voltage) == pytest.approx(0.05, abs=1e-9)
    assert slope_per_doubling(current[::-1], voltage[::-1]) == pytest.approx(0.05, abs=1e-9)


def test_slope_flat_and_turning_back():
    current, voltage = octave_curve((0.05, 0.05))
    assert slope_per_doubling(current, np.full_like(current, 0.7)) == pytest.approx(0, abs=1e-12)

    # an 80 mV drop within 0.2 octave leaves 40 mV - 80 mV for the octave around it
    octave = np.log2(current / 8e-9)
    dip = np.interp(octave, [0, 0.2], [0, 0.09])
    turned = voltage - dip
    assert slope_per_doubling(current, turned) == pytest.approx(-0.04, abs=1e-6)


def test_slope_bad_input():
    current, voltage = octave_curve((0.05, 0.05))
    short = current >= 4e-9
    with pytest.raises(ValueError):
        slope_per_doubling(current[short], voltage[short])
    short = current <= 50e-9
    with pytest.raises(ValueError):
        slope_per_doubling(current[short], voltage[short])
    with pytest.raises(ValueError):
        slope_per_doubling(np.concatenate((current, current[-1:])), np.concatenate((voltage, voltage[-1:])))
    with pytest.raises(ValueError):
        slope_per_doubling(current - 1e-9, voltage)
    with pytest.raises(ValueError):
        slope_per_doubling(current, np.where(current > 30e-9, math.nan, voltage))


# settling

def exponential(t, t0, tau, start, final):
    return np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))


@pytest.mark.parametrize("start, final", [(0.0, 0.5), (0.9, 0.4)])
def test_settle_exponential(start, final):
    t = np.linspace(0, 101e-6, 10101)
    v = exponential(t, 1e-6, 2e-6, start, final)
    v[t < 0.9e-6] = 5.0
    expected = 2e-6 * math.log(abs(final - start) / 1e-3)
    assert settle_time(t, v, 1e-6) == pytest.approx(expected, rel=1e-3)
    expected = 2e-6 * math.log(abs(final - start) / 2e-3)
    assert settle_time(t, v, 1e-6, tolerance=2e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_unsettled_and_settled():
    t = np.linspace(0, 100e-6, 1001)
    assert settle_time(t, 0.2 + 1000 * t, 10e-6) == pytest.approx(90e-6)
    assert settle_time(t, np.full_like(t, 0.3), 10e-6) == 0


def test_settle_bad_input():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(ValueError):
        settle_time(t, np.zeros_like(t), 200e-6)
    with pytest.raises(ValueError):
        settle_time(t[::-1], np.zeros_like(t), 10e-6)
    with pytest.raises(ValueError):
        settle_time(t, np.zeros_like(t), 10e-6, tolerance=0)


# post

def write_hold(folder, gain):
    x, y = linear_inverter(gain)
    supply = np.full_like(x, 1.2)
    write_wave(folder / "hold_force_q.txt", ["v-sweep", "qb", "supply"], [x, y, supply])
    write_wave(folder / "hold_force_qb.txt", ["v-sweep", "q", "supply"], [x, y, supply])


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_post_hold(tmp_path, capsys):
    write_hold(tmp_path, 4)
    assert post.main(["hold", str(tmp_path)]) == 0
    assert figures(capsys)["snm_mv"] == pytest.approx(450, abs=1e-3)


def test_post_hold_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write_hold(tmp_path, 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hold"]) == 0
    assert figures(capsys)["snm_mv"] == pytest.approx(300, abs=1e-3)


def test_post_hold_truncated_sweep(tmp_path):
    write_hold(tmp_path, 4)
    path = tmp_path / "hold_force_qb.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:400]) + "\n")
    assert post.main(["hold", str(tmp_path)]) == 1


def write_sensor(folder):
    current = np.logspace(-9, -7, 201)
    write_wave(folder / "sensor_transfer.txt", ["i-sweep", "i_in", "sout"],
               [current, current, 0.3 + 0.045 * np.log2(current / 1e-9)])
    t = np.linspace(0, 200e-6, 20001)
    select = np.clip((t - 10e-6) / 0.1e-6, 0, 1) * 1.2
    output = exponential(t, 10.05e-6, 5e-6, 0.5, 0.8)
    write_wave(folder / "sensor_settle.txt", ["time", "sel", "sout"], [t, select, output])


def test_post_sensor(tmp_path, capsys):
    write_sensor(tmp_path)
    assert post.main(["sensor", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["slope_mv"] == pytest.approx(45, abs=1e-3)
    assert result["settle_us"] == pytest.approx(5 * math.log(0.3 / 1e-3), rel=1e-3)


def test_post_sensor_missing_column(tmp_path):
    write_sensor(tmp_path)
    path = tmp_path / "sensor_settle.txt"
    path.write_text(path.read_text().replace("sel", "select", 1))
    assert post.main(["sensor", str(tmp_path)]) == 1


def write_kick(folder):
    # strobe 20 to 100 ns, outputs split at 30 ns, sout dips 3 mV and recovers with 5 ns
    t = np.arange(0, 200e-9, 10e-12)
    strobe = 1.2 * np.clip((t - 20e-9) / 0.1e-9 + 0.5, 0, 1) * np.clip((100e-9 - t) / 0.1e-9 + 0.5, 0, 1)
    negative = 1.2 - 1.2 * np.clip((t - 25e-9) / 10e-9, 0, 1) * (t < 100e-9)
    positive = np.full_like(t, 1.2)
    after = np.clip(t - 20e-9, 0, None)
    output = 0.6 - 3e-3 * (t >= 20e-9) * np.exp(-after / 5e-9) * (after / 5e-9)
    write_wave(folder / "kick_wave.txt", ["time", "stb", "sout", "on", "op"], [t, strobe, output, negative, positive])


def test_post_kick(tmp_path, capsys):
    write_kick(tmp_path)
    assert post.main(["kick", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["sout_v"] == pytest.approx(0.6, abs=1e-6)
    assert result["decision_ns"] == pytest.approx(10, abs=0.02)
    # at 30 ns: 3 mV * 2 * exp(-2)
    assert result["decision_mv"] == pytest.approx(-6e-3 * math.exp(-2) * 1e3, abs=2e-3)
    assert result["peak_mv"] == pytest.approx(-3 * math.exp(-1), abs=2e-3)
    assert abs(result["recovery_mv"]) < 1e-3


def test_post_kick_no_decision(tmp_path):
    write_kick(tmp_path)
    path = tmp_path / "kick_wave.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        row[3] = "1.2000000e+00"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert post.main(["kick", str(tmp_path)]) == 1


def test_post_kick_garbled(tmp_path):
    write_kick(tmp_path)
    path = tmp_path / "kick_wave.txt"
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:1] + [line[:20] for line in text[1:50]] + text[50:]) + "\n")
    assert post.main(["kick", str(tmp_path)]) == 1


def write_read(folder, delays, plan=None, wrong_bit=None):
    # clk rises at 2 ns in every 10 ns window, bit k of window n switches at edge + delays[n][k]
    supply = 1.2
    t = np.arange(0, 20e-9, 5e-12)
    clock = np.zeros_like(t)
    bits = np.zeros((16, t.size))
    for window, value in enumerate((1, 0)):
        edge = window * 10e-9 + 2e-9
        clock += np.clip((t - edge) / 0.1e-9 + 0.5, 0, 1) * np.clip((edge + 3e-9 - t) / 0.1e-9 + 0.5, 0, 1)
        for bit in range(16):
            level = np.clip((t - edge - delays[window][bit]) / 0.1e-9 + 0.5, 0, 1)
            bits[bit] = np.where(t >= window * 10e-9, level if value else 1 - level, bits[bit])
    if wrong_bit is not None:
        bits[wrong_bit] = 1 - bits[wrong_bit]
    names = ["time", "clk"] + [f"q{bit}" for bit in range(16)]
    write_wave(folder / "read_wave.txt", names, [t, clock * supply] + list(bits * supply))
    plan = plan or "0 9.9e-9 1\n10e-9 19.9e-9 0\n"
    (folder / "benches" / "stimulus").mkdir(parents=True, exist_ok=True)
    (folder / "benches" / "stimulus" / "read.windows").write_text(plan)


def read_delays(first_worst, second_worst):
    delays = [[0.3e-9 + 0.01e-9 * bit for bit in range(16)], [0.3e-9] * 16]
    delays[0][15] = first_worst
    delays[1][3] = second_worst
    return delays


@pytest.mark.parametrize("first, second", [(0.6e-9, 0.8e-9), (0.8e-9, 0.6e-9)])
def test_post_read(tmp_path, capsys, monkeypatch, first, second):
    monkeypatch.chdir(tmp_path)
    write_read(tmp_path, read_delays(first, second))
    assert post.main(["read", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["access_ns"] == pytest.approx(0.8, abs=1e-3)
    assert result["reads"] == 2


def test_post_read_wrong_value(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    # bit 5 moves the wrong way in both windows, so it counts to the end of each
    write_read(tmp_path, read_delays(0.6e-9, 0.6e-9), wrong_bit=5)
    assert post.main(["read", str(tmp_path)]) == 0
    assert figures(capsys)["access_ns"] == pytest.approx(9.9 - 2.0, abs=1e-3)


@pytest.mark.parametrize("plan", ["", "0 9.9e-9\n", "0 9.9e-9 2\n", "9e-9 1e-9 1\n", "0 30e-9 1\n", "3e-9 9e-9 1\n"])
def test_post_read_bad_plan(tmp_path, monkeypatch, plan):
    monkeypatch.chdir(tmp_path)
    write_read(tmp_path, read_delays(0.6e-9, 0.6e-9))
    (tmp_path / "benches" / "stimulus" / "read.windows").write_text(plan)
    assert post.main(["read", str(tmp_path)]) == 1


def test_post_missing_files(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for bench in ("hold", "sensor", "read"):
        assert post.main([bench, str(tmp_path)]) == 1


def test_post_command_line(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["hold"]) != 0
    run = subprocess.run([sys.executable, "-m", "akeleakscreen.post", "bogus"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "unknown bench" in run.stderr
