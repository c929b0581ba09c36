import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from turnsense import post_loop
from turnsense.loop import ideal_bits
from turnsense.sequence import Clock, Sequence
from turnsense.waves import WaveError, read_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 500e-9
START = 1.25e-6
VDD = 1.2
SETTLE = 32
STEP = 18
LOOP_START = SETTLE + 7 * STEP + 1
RESET_CYCLES = [SETTLE + STEP * step for step in range(7)] + [LOOP_START - 1]


class Record:
    """A loop-bench record with the logic's cycle table and known answers.

    Every signal is piecewise linear and every corner is a sample, so interpolation in the post
    reproduces the intended values exactly. Extra samples fall at seeded random times.
    """

    def __init__(self, offset=150e-6, growth=0.0, releases=None, vin=(0.02, 0.04), flips=(), decisions=(1, 0, 1, 1, 0, 0),
                 cycles=LOOP_START + 262, ripple=5e-3, seed=1):
        self.cycles = cycles
        self.rise = START + PERIOD * np.arange(-3, cycles + 1)
        self.index = {cycle: position for position, cycle in enumerate(range(-3, cycles + 1))}
        self.releases = releases if releases is not None else [(-1) ** number * (40 + 7 * number) * 1e-6 for number in range(8)]

        # ramp of v1, 2 * offset per integration, with a growth that makes each step different
        self.steps = [2 * offset * (1 + growth * k) for k in range(1, 18)]

        # loop input and decisions
        self.vin_levels = np.concatenate([np.full(128, vin[0]), np.full(cycles - LOOP_START - 128, vin[1])])
        self.x = self.vin_levels / 0.1
        bits = (ideal_bits(self.x) > 0).astype(int)
        for cycle in flips:
            bits[cycle] ^= 1
        self.bits = bits
        self.ripple = ripple

        # trim code after each step, MSB first
        code, self.codes = 0, []
        for step, decision in enumerate(decisions):
            trial = 32 >> step
            code |= trial
            self.codes.append(code)
            if decision:
                code &= ~trial
        self.code = code
        self.rng = np.random.default_rng(seed)

    def t(self, cycle, offset=0.0):
        return self.rise[self.index[cycle]] + offset

    def int_reset_level(self, cycle):
        return int(cycle <= SETTLE or cycle in RESET_CYCLES)

    def trim_at(self, cycle):
        if cycle < SETTLE:
            return 0
        step = (cycle - SETTLE) // STEP
        if step < 6:
            return self.codes[step]
        return self.code

    def logic(self, level_of):
        """Breakpoints of an output that the logic sets at rising edges."""
        times, values = [0.0], [level_of(-3) * VDD]
        for cycle in range(-2, self.cycles + 1):
            old, new = level_of(cycle - 1), level_of(cycle)
            times += [self.t(cycle, 0.6e-9), self.t(cycle, 0.8e-9)]
            values += [old * VDD, new * VDD]
        return times, values

    def clock(self, stop=None):
        times, values = [0.0], [0.0]
        for cycle in range(-2, self.cycles + 1):
            if stop is not None and cycle > stop:
                break
            rise, fall = self.t(cycle), self.t(cycle, PERIOD / 2)
            times += [rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9]
            values += [0.0, VDD, VDD, 0.0]
        return times, values

    def v1(self):
        """Held in the high half, moved in the low half, zero in reset and set to the release value when reset opens."""
        times, values = [0.0], [0.0]
        value, release, ramp = 0.0, -1, 0
        for cycle in range(-2, LOOP_START + 2):
            fall = self.t(cycle, PERIOD / 2)
            if self.int_reset_level(cycle):
                times += [self.t(cycle, 0.6e-9), self.t(cycle, 0.8e-9)]
                values += [value, 0.0]
                value, ramp = 0.0, 0
                continue
            if ramp == 0 and cycle <= LOOP_START:
                release += 1
                times += [self.t(cycle, 0.6e-9), self.t(cycle, 0.8e-9)]
                values += [0.0, self.releases[release]]
                value = self.releases[release]
            ramp += 1
            if cycle < LOOP_START and ramp <= len(self.steps):
                times += [fall + 1e-9, fall + 101e-9]
                values += [value, value + self.steps[ramp - 1]]
                value += self.steps[ramp - 1]
        return times, values

    def vin(self):
        """A ripple that is zero only at the falling edge, the loop's sampling instant."""
        times, values = [0.0], [self.vin_levels[0]]
        for cycle in range(-2, self.cycles):
            n = cycle - LOOP_START
            level = self.vin_levels[min(max(n, 0), len(self.vin_levels) - 1)]
            times += [self.t(cycle, 1e-9), self.t(cycle, PERIOD - 1e-9)]
            values += [level - self.ripple, level + self.ripple]
        return times, values

    def bitstream(self):
        times, values = [0.0], [0.0]
        for n in range(self.cycles - LOOP_START):
            fall = self.t(LOOP_START + n, PERIOD / 2)
            old = self.bits[n - 1] if n else 0
            times += [fall + 1.0e-9, fall + 1.2e-9]
            values += [old * VDD, self.bits[n] * VDD]
        return times, values

    def expected(self):
        verify = LOOP_START - 1 - STEP + 1
        ramp = np.cumsum(self.steps) + self.releases[6]
        ones20, ideal20 = int(self.bits[:128].sum()), int((ideal_bits(self.x)[:128] > 0).sum())
        ones40, ideal40 = int(self.bits[128:256].sum()), int((ideal_bits(self.x)[128:256] > 0).sum())
        assert verify == RESET_CYCLES[6] + 1
        result = {"ones20": ones20, "ideal20": ideal20, "ones20_error": ones20 - ideal20,
                  "ones40": ones40, "ideal40": ideal40, "ones40_error": ones40 - ideal40,
                  "offset_uv": (ramp[15] - ramp[0]) / 30 * 1e6}
        for number, value in enumerate(self.releases, start=1):
            result[f"v1_release{number}_uv"] = value * 1e6
        result["code"] = self.code
        return result

    def write(self, path, stop_clock=None, end_cycle=None, drop=(), header_style="v"):
        signals = {"clk": self.clock(stop_clock), "bitstream": self.bitstream(),
                   "ready": self.logic(lambda cycle: int(cycle >= LOOP_START)),
                   "int_reset": self.logic(self.int_reset_level), "vin": self.vin(), "v1": self.v1(),
                   "v2": ([0.0, 1.0], [0.0, 0.0])}
        for bit in range(6):
            signals[f"trim{bit}"] = self.logic(lambda cycle, bit=bit: (self.trim_at(cycle) >> bit) & 1)
        end = self.t(self.cycles - 1, 0.3 * PERIOD) if end_cycle is None else self.t(end_cycle, 0.3 * PERIOD)
        corners = np.concatenate([np.asarray(times) for times, _ in signals.values()])
        extra = np.sort(self.rng.uniform(0, end, size=6 * self.cycles))
        time = np.unique(np.concatenate([corners, extra, [end]]))
        time = time[time <= end]
        names = [name for name in signals if name not in drop]
        table = [time] + [np.interp(time, *signals[name]) for name in names]
        labels = ["time"] + [f"v({name})" if header_style == "v" and name not in ("vin", "v1", "v2") else name for name in names]
        with open(path, "w") as stream:
            stream.write(" ".join(f"{label:<15s}" for label in labels) + " \n")
            np.savetxt(stream, np.column_stack(table), fmt="%.9e")
        return path


def figures(path):
    return post_loop.figures(read_wave(path, post_loop.COLUMNS))


def check(got, expected):
    assert list(got) == list(expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-3), name


# Known answers, both signs
def test_positive_input_and_offset(tmp_path):
    record = Record(offset=150e-6, vin=(0.02, 0.04), flips=(5, 40), decisions=(1, 0, 1, 1, 0, 0))
    # two decisions turned to the other value in the +40 mV window as well
    record.bits[[130, 200]] ^= 1
    expected = record.expected()
    got = figures(record.write(tmp_path / "loop_wave.txt"))
    check(got, expected)
    assert got["offset_uv"] == pytest.approx(150.0, abs=1e-3)
    assert got["code"] == 0b010011
    assert got["ideal20"] == 77 and got["ideal40"] == 89


def test_negative_input_and_offset(tmp_path):
    record = Record(offset=-80e-6, growth=0.03, vin=(-0.02, -0.04), flips=(0, 1, 2, 127, 128, 129, 255),
                    decisions=(0, 1, 1, 0, 1, 0))
    expected = record.expected()
    got = figures(record.write(tmp_path / "loop_wave.txt", header_style="bare"))
    check(got, expected)
    assert got["ideal20"] == 51 and got["ideal40"] == 39
    assert got["code"] == 0b100101
    assert got["offset_uv"] < 0


@pytest.mark.parametrize("up, down", [(0, 1), (1, 0)])
def test_unequal_errors_in_each_order(tmp_path, up, down):
    # two extra ones in one window and one missing one in the other
    record = Record()
    windows = [np.arange(0, 128), np.arange(128, 256)]
    zeros = [window[record.bits[window] == 0] for window in windows]
    ones = [window[record.bits[window] == 1] for window in windows]
    record.bits[zeros[up][[10, 20]]] = 1
    record.bits[ones[down][30]] = 0
    got = figures(record.write(tmp_path / "loop_wave.txt"))
    check(got, record.expected())
    errors = [got["ones20_error"], got["ones40_error"]]
    assert errors[up] == 2 and errors[down] == -1


def test_offset_scale_and_ramp_edges(tmp_path):
    # growing steps make v1(16) - v1(1) depend on which edges are read
    record = Record(offset=100e-6, growth=0.05)
    got = figures(record.write(tmp_path / "loop_wave.txt"))
    steps = np.array(record.steps)
    assert got["offset_uv"] == pytest.approx(steps[1:16].sum() / 30 * 1e6, abs=1e-4)
    assert got["offset_uv"] != pytest.approx(steps[2:17].sum() / 30 * 1e6, abs=0.5)
    assert got["offset_uv"] != pytest.approx(steps[0:15].sum() / 30 * 1e6, abs=0.5)


def test_samples_taken_at_the_right_edges(tmp_path):
    record = Record(ripple=8e-3)
    wave = read_wave(record.write(tmp_path / "loop_wave.txt"), post_loop.COLUMNS)
    sequence = Sequence(wave, Clock(wave))
    assert sequence.loop_start - sequence.clock.edge_before(START + 1e-9) == LOOP_START
    assert [edge - sequence.clock.edge_before(START + 1e-9) for edge in sequence.reset_edges] == [cycle + 1 for cycle in RESET_CYCLES]
    x, bits = post_loop.loop_samples(sequence, 256)
    assert np.allclose(x, record.x[:256], atol=1e-9)
    assert list(bits) == list(record.bits[:256])


def test_release_values_in_order(tmp_path):
    for releases in ([100e-6, -50e-6, 0, 3e-6, 7e-6, -9e-6, 20e-6, -400e-6], [-400e-6, 20e-6, -9e-6, 7e-6, 3e-6, 0, -50e-6, 100e-6]):
        record = Record(releases=releases)
        got = figures(record.write(tmp_path / "loop_wave.txt"))
        assert [got[f"v1_release{number}_uv"] for number in range(1, 9)] == pytest.approx([value * 1e6 for value in releases], abs=1e-4)
        assert "v1_release9_uv" not in got


# Records that must fail
def test_clock_that_stops(tmp_path):
    path = Record().write(tmp_path / "loop_wave.txt", stop_clock=LOOP_START + 200)
    with pytest.raises(WaveError, match="stops"):
        figures(path)


def test_record_too_short_for_the_second_window(tmp_path):
    path = Record().write(tmp_path / "loop_wave.txt", end_cycle=LOOP_START + 200)
    with pytest.raises(WaveError, match="does not fit"):
        figures(path)


def test_record_that_ends_in_the_verify_ramp(tmp_path):
    path = Record().write(tmp_path / "loop_wave.txt", end_cycle=RESET_CYCLES[6] + 10)
    with pytest.raises(WaveError):
        figures(path)


@pytest.mark.parametrize("column", ["vin", "trim3", "clk", "bitstream"])
def test_missing_column(tmp_path, column):
    path = Record().write(tmp_path / "loop_wave.txt", drop=(column,))
    with pytest.raises(WaveError, match=f"no column {column}"):
        figures(path)


def test_truncated_row(tmp_path):
    path = Record().write(tmp_path / "loop_wave.txt")
    lines = path.read_text().split("\n")
    cut = len(lines) * 2 // 3
    fields = lines[cut].split()
    path.write_text("\n".join(lines[:cut] + [" ".join(fields[:5])]))
    with pytest.raises(WaveError, match="truncated"):
        figures(path)


def test_garbled_number(tmp_path):
    path = Record().write(tmp_path / "loop_wave.txt")
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveError, match="not a number"):
        figures(path)


def test_ready_that_never_rises(tmp_path):
    record = Record()
    path = record.write(tmp_path / "loop_wave.txt", end_cycle=LOOP_START - 3)
    with pytest.raises(WaveError, match="ready never rises"):
        figures(path)


@pytest.mark.parametrize("name, reason", [
    ("truncated_wave.txt", "truncated"),
    ("garbled_wave.txt", "not a number"),
    ("backwards_wave.txt", "backwards"),
    ("headless_wave.txt", "no header"),
    ("empty_wave.txt", "empty"),
    ("missing_column_wave.txt", "no column v1"),
    ("flat_clock_wave.txt", "never runs"),
])
def test_small_bad_records(name, reason):
    with pytest.raises(WaveError, match=reason):
        figures(CASES / name)


# The command as the bench runs it
def run_post(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "turnsense.post_loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_every_figure(tmp_path):
    record = Record(offset=-120e-6, vin=(0.02, 0.04))
    record.write(tmp_path / "loop_wave.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in done.stdout.strip().split("\n"))
    expected = record.expected()
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("setup", ["no folder", "no file", "garbled"])
def test_command_fails_with_a_reason(tmp_path, setup):
    if setup == "garbled":
        (tmp_path / "loop_wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    done = run_post(None if setup == "no folder" else tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("Error: post_loop: ")
    assert "=" not in done.stdout
