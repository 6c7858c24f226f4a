#!/usr/bin/env python3
"""Types out the tester's stimulus for the macro benches.

Each bench gets an include file in benches/stimulus/ with one PWL source per
input pin behind the tester's 100 ohm source resistance, the .ic lines that
stand for the state that earlier tester writes left in the array, and a plan
file that says when each read is sampled and what it must return.  The files
are generated; run `make stimulus` after changing this script.
"""

import argparse
import pathlib

WORDS = 16
BITS = 16
PERIOD = 5e-9
EDGE = 50e-12
SOURCE_OHMS = 100
PINS = ["CLK", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]

# inputs change this long after the rising edge, well inside the access pulse,
# so a latch that opens early lets the next address reach an open wordline
INPUT_DELAY = 0.5e-9

# Q is compared with the expected word this long after the rising edge
SAMPLE_DELAY = 4.6e-9


def checkerboard(word, inverse=False):
    value = 0
    for bit in range(BITS):
        if ((word + bit) % 2 == 0) != inverse:
            value |= 1 << bit
    return value


class Tester:
    def __init__(self, start=2e-9):
        self.time = start
        self.last_edge = None
        self.levels = {pin: [(0.0, 0)] for pin in PINS}
        self.samples = []
        self.reads = []

    def _set(self, pin, level, at):
        if self.levels[pin][-1][1] != level:
            self.levels[pin].append((at, level))

    def _inputs(self, at, enable, write, address, data):
        self._set("CE", enable, at)
        self._set("WE", write, at)
        for bit in range(4):
            self._set(f"A{bit}", (address >> bit) & 1, at)
        for bit in range(BITS):
            self._set(f"D{bit}", (data >> bit) & 1, at)

    def cycle(self, enable, write, address=0, data=0, period=PERIOD):
        change = 0.0 if self.last_edge is None else self.last_edge + INPUT_DELAY
        self._inputs(change, enable, write, address, data)
        self._set("CLK", 1, self.time)
        self._set("CLK", 0, self.time + period / 2)
        self.last_edge = self.time
        self.time += period
        return self.last_edge

    def write(self, address, data):
        self.cycle(1, 1, address, data)

    def read(self, address, expected, period=PERIOD):
        edge = self.cycle(1, 0, address, 0, period)
        self.samples.append((edge + SAMPLE_DELAY, expected))
        self.reads.append((edge, edge + period, expected))

    def idle(self, cycles=1):
        for _ in range(cycles):
            self.cycle(0, 0)

    def pwl_sources(self, vdd="{vdd}"):
        lines = []
        for pin in PINS:
            points = ["0 0"]
            for at, level in self.levels[pin][1:]:
                start = max(at, EDGE)
                old = 0 if level else vdd
                new = vdd if level else 0
                points.append(f"{start:.6e} {old} {start + EDGE:.6e} {new}")
            lines.append(f"V{pin} {pin.lower()}_tester 0 pwl({' '.join(points)})")
            lines.append(f"R{pin} {pin.lower()}_tester {pin.lower()} {SOURCE_OHMS}")
        return lines


def array_state(words, instance="xdut", output_latches=True, sensor_bus=False):
    # output latches hold 0 and the flag latch is cleared, so nothing starts metastable
    lines = []
    if output_latches:
        lines += [f".ic v(q{bit})=0 v({instance}.xdl{bit}.s)=0" for bit in range(BITS)]
    lines.append(f".ic v(flag)=0 v({instance}.xsa.flagb)={{vdd}}")

    # with the sensor powered down nothing drives sbus, only femtoamps of leakage at ss and
    # -40 C, and without a start value the operating point of the macro does not converge there
    if sensor_bus:
        lines.append(f".ic v({instance}.sbus)={{vdd}}")

    # the column is extracted and flat, so the node q of its cell xb3 is the net xb3_q
    for word, value in enumerate(words):
        for bit in range(BITS):
            node = f"{instance}.xcol{bit}.xb{word}_"
            one = (value >> bit) & 1
            lines.append(f".ic v({node}q)={'{vdd}' if one else 0} v({node}qb)={0 if one else '{vdd}'}")
    return lines


def checkerboard_run(tester):
    for word in range(WORDS):
        tester.write(word, checkerboard(word))
    for word in range(WORDS):
        tester.read(word, checkerboard(word))
    for word in range(WORDS):
        tester.write(word, checkerboard(word, inverse=True))
    for word in range(WORDS):
        tester.read(word, checkerboard(word, inverse=True))


def read_windows(tester):
    """Start, end and data value of each read of the read bench, whose words are all ones or all zeros.

    A window opens 1 ns before its clock edge and closes at the next edge.
    """
    lines = []
    for edge, end, expected in tester.reads:
        if expected not in (0x0000, 0xFFFF):
            raise ValueError(f"read of {expected:04x}: the read bench reads all ones or all zeros")
        lines.append(f"{edge - 1e-9:.6e} {end:.6e} {1 if expected else 0}\n")
    return lines


def bench_read():
    tester = Tester()
    tester.idle()
    tester.read(WORDS - 1, 0xFFFF)
    tester.write(WORDS - 1, 0x0000)
    tester.read(WORDS - 1, 0x0000)
    tester.idle()
    state = [0x0000] * (WORDS - 1) + [0xFFFF]
    return tester, state


def bench_checkerboard():
    tester = Tester()
    tester.idle()
    checkerboard_run(tester)

    # other words, other data: a read followed by a write, writes back to back on
    # neighbouring words, then word 0 alone at 0 under 15 words of 1 read with a 1 MHz clock
    tester.write(0, 0x0000)
    for word in range(1, WORDS):
        tester.write(word, 0xFFFF)
    tester.read(0, 0x0000, period=1e-6)
    for word in range(WORDS):
        tester.read(word, 0x0000 if word == 0 else 0xFFFF)
    tester.idle()
    return tester, [0x0000] * WORDS


def bench_power():
    tester = Tester()
    tester.idle()
    for step in range(20):
        word = step % WORDS
        if step % 2 == 0:
            tester.write(word, checkerboard(word, inverse=step >= WORDS))
        else:
            tester.read(word, checkerboard(word))
    state = [checkerboard(word) for word in range(WORDS)]
    return tester, state


def bench_typical():
    tester = Tester()
    tester.idle()
    checkerboard_run(tester)

    # the opening value everywhere before test mode
    for word in range(WORDS):
        tester.write(word, 0xFFFF)
    tester.idle(2)
    return tester, [0x0000] * WORDS


class ScreenSchedule:
    """The tester's screen: two calibrations, then one strobe a column."""

    DWELL = 100e-6
    # search strobes on one column only move VTH, so they need no dwell between them
    PITCH = 20e-6
    STROBES = 10
    ICAL_AMPS = 80e-9

    # the latch decides within 30 ns with 1 mV at its input, and FLAG is read 40 ns before the
    # strobe falls, while the latch still holds
    STROBE_WIDTH = 80e-9
    EDGE_CORNERS = 4
    SETTLE_CORNER = 2e-9
    SETTLE_CORNERS = 8
    READ_BEFORE_FALL = 40e-9

    TESTER_EDGE = 2e-9

    # the tester's search registers step 1 us after the strobe falls, while the SR latch holds
    # FLAG. A step pulse has the area of the search step times STEP_TIME, and the register
    # integrates it. Edges of 0.5 us cost fewer timepoints than nanosecond edges
    STEP_DELAY = 1e-6
    STEP_TIME = 5e-6
    STEP_EDGE = 0.5e-6
    SELECT_DELAY = 14e-9
    SELECT_EDGE = 0.5e-9

    def __init__(self, start):
        self.start = start
        self.tsel = [(start, 1)]
        self.strobes = []
        search_b = start + self.DWELL
        self.strobes += [search_b + k * self.PITCH for k in range(self.STROBES)]
        column_0 = search_b + (self.STROBES - 1) * self.PITCH + self.STROBE_WIDTH
        self.tsel.append((column_0, 0))
        search_a = column_0 + self.DWELL
        self.strobes += [search_a + k * self.PITCH for k in range(self.STROBES)]
        self.ical_off = search_a + (self.STROBES - 1) * self.PITCH + self.STROBE_WIDTH
        self.strobes.append(self.ical_off + self.DWELL)
        for column in range(1, 16):
            change = self.strobes[-1] + self.STROBE_WIDTH
            self.tsel.append((change, column))
            self.strobes.append(change + self.DWELL)
        self.end = self.strobes[-1] + self.STROBE_WIDTH

    def _column_pwl(self, level_of):
        """PWL points of a line whose level follows the selected column."""
        vdd = "{vdd}"
        points = ["0 0"]
        level = 0
        for at, column in self.tsel:
            new = level_of(column)
            if new != level:
                points.append(f"{at:.9e} {vdd if level else 0} {at + self.TESTER_EDGE:.9e} {vdd if new else 0}")
                level = new
        return " ".join(points)

    def selects(self):
        """One-hot column selects, for the screen bench, which plays the control block."""
        lines = []
        for column in range(16):
            points = self._column_pwl(lambda selected: int(selected == column))
            lines.append(f"VSEL{column} sel{column}_drive 0 pwl({points})")
            lines.append(f"RSEL{column} sel{column}_drive sel{column} {SOURCE_OHMS}")
        return lines

    def read_time(self, strobe):
        return self.strobes[strobe] + self.STROBE_WIDTH - self.READ_BEFORE_FALL

    def search_sources(self):
        """Step pulses of the two search registers and the line that selects VTH."""
        lines = []
        for name, first in (("b", 0), ("a", self.STROBES)):
            points = ["0 0"]
            for bit in range(self.STROBES):
                start = self.strobes[first + bit] + self.STROBE_WIDTH + self.TESTER_EDGE + self.STEP_DELAY
                weight = 2.0 ** -(bit + 2)
                points.append(f"{start:.9e} 0 {start + self.STEP_EDGE:.9e} {weight:.9e}"
                              f" {start + self.STEP_TIME:.9e} {weight:.9e}"
                              f" {start + self.STEP_TIME + self.STEP_EDGE:.9e} 0")
            lines.append(f"VSTEP{name.upper()} tester_step_{name} 0 pwl({' '.join(points)})")

        # VTH follows register b through the search on column 1 and the strobe of column 0,
        # and register a otherwise
        points = ["0 1"]
        level = 1
        for strobe, new in ((self.STROBES - 1, 0), (2 * self.STROBES - 1, 1), (2 * self.STROBES, 0)):
            at = self.read_time(strobe) + self.SELECT_DELAY
            points.append(f"{at:.9e} {level} {at + self.SELECT_EDGE:.9e} {new}")
            level = new
        lines.append(f"VSELECT tester_select 0 pwl({' '.join(points)})")
        lines.append(f".param step_time={self.STEP_TIME:.9e}")
        return lines

    def sources(self):
        vdd = "{vdd}"
        lines = [f"VTM tm_tester 0 pwl(0 0 {self.start:.9e} 0 {self.start + self.TESTER_EDGE:.9e} {vdd})",
                 f"RTM tm_tester tm {SOURCE_OHMS}"]
        for bit in range(4):
            points = self._column_pwl(lambda column: (column >> bit) & 1)
            lines.append(f"VTSEL{bit} tsel{bit}_tester 0 pwl({points})")
            lines.append(f"RTSEL{bit} tsel{bit}_tester tsel{bit} {SOURCE_OHMS}")
        points = ["0 0"]
        for strobe, at in enumerate(self.strobes):
            # corners every 0.5 ns on the rising edge and every 2 ns for 16 ns after it keep the
            # timestep short while the latch moves, and a corner at the read lands a timepoint
            # on it. A step of 0.8 ns on the edge or 3.4 ns in the decision once left a NaN at
            # every node, and ngspice 45 then fails every smaller step as well
            edge = self.TESTER_EDGE
            rise = "".join(f" {at + edge * k / self.EDGE_CORNERS:.9e} {{vdd*{k}/{self.EDGE_CORNERS}}}"
                           for k in range(1, self.EDGE_CORNERS))
            settle = "".join(f" {at + edge + self.SETTLE_CORNER * k:.9e} {vdd}" for k in range(1, self.SETTLE_CORNERS + 1))
            fall = at + self.STROBE_WIDTH
            read = self.read_time(strobe)
            points.append(f"{at:.9e} 0{rise} {at + edge:.9e} {vdd}{settle} {read:.9e} {vdd} {fall:.9e} {vdd} {fall + edge:.9e} 0")
        lines.append(f"VSTB stb_tester 0 pwl({' '.join(points)})")
        lines.append(f"RSTB stb_tester stb {SOURCE_OHMS}")
        lines += self.search_sources()

        # the tester sources ICAL from the start, so the pin has settled before the
        # first search, and drives the pin to VSS when it removes the current
        off = self.ical_off
        lines.append(f"IICAL 0 ical pwl(0 {self.ICAL_AMPS:.3e} {off:.9e} {self.ICAL_AMPS:.3e} {off + 1e-9:.9e} 0)")
        lines.append(f"VICALCLAMP ical_clamp 0 pwl(0 0 {off:.9e} 0 {off + 1e-9:.9e} 1)")
        lines.append("SICAL ical 0 ical_clamp 0 tester_clamp")
        lines.append(".model tester_clamp sw vt=0.5 vh=0.1 ron=1k roff=1e13")
        lines.append("CICAL ical 0 100p")
        lines.append(f".csparam screen_start={self.start:.9e}")
        lines.append(f".csparam screen_end={self.end:.9e}")
        lines.append(f".csparam search_strobes={self.STROBES}")
        lines.append(f".csparam strobe_count={len(self.strobes)}")
        lines.append(f".csparam read_delay={self.STROBE_WIDTH - self.READ_BEFORE_FALL:.9e}")
        lines += [f".csparam strobe_{k}={at:.9e}" for k, at in enumerate(self.strobes)]
        return lines


def bench_screen():
    return None, [0xFFFF] * WORDS


BENCHES = {
    "read": bench_read,
    "checkerboard": bench_checkerboard,
    "power": bench_power,
    "typical": bench_typical,
    "screen": bench_screen,
}


def write_bench(name, folder):
    tester, state = BENCHES[name]()
    lines = [f"* generated by tools/stimulus.py for the {name} bench; do not edit"]
    if tester is None:
        schedule = ScreenSchedule(0.5e-6)
        lines += schedule.sources() + schedule.selects()
        lines += array_state(state, output_latches=False)
    else:
        (folder / f"{name}.plan").write_text(
            "".join(f"{at:.6e} {value:04x}\n" for at, value in tester.samples))
        if name == "read":
            (folder / "read.windows").write_text("".join(read_windows(tester)))
        lines += tester.pwl_sources()
        if name == "typical":
            lines += ScreenSchedule(tester.time + 0.5e-6).sources()
        lines += array_state(state, sensor_bus=True)
    (folder / f"{name}.inc").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="benches/stimulus", type=pathlib.Path)
    parser.add_argument("benches", nargs="*", default=sorted(BENCHES))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.benches:
        write_bench(name, arguments.out)


if __name__ == "__main__":
    main()
