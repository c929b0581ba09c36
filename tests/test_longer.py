import os
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from turnsense import block_runs, calibration_bench, counts, dead_zones, model
from turnsense.dead_zones import ideal_density, ones_counts, widest_flat, window_inputs
from turnsense.loop import ideal_bits
from turnsense.waves import WaveError, read_wave

from test_model import trimmed
from test_post_loop import LOOP_START, Record

ROOT = Path(__file__).resolve().parents[1]

# Sweep in DAC units with enough cycles that a step moves the ideal count by 3 ones
CYCLES = 30_000
STEP = 2e-4
INPUTS = STEP * np.arange(-20, 21)


def ideal_ones(inputs=INPUTS, cycles=CYCLES):
    return ideal_density(inputs, 1.0) * cycles


def forced(low, high, inputs=INPUTS, cycles=CYCLES):
    """Counts of the ideal density with the inputs from index low to high held at the count of low."""
    ones = np.round(ideal_ones(inputs, cycles)).astype(int)
    ones[low:high + 1] = ones[low]
    return ones


# Widest flat range, known answers

def test_ideal_loop_has_no_dead_zone():
    densities = [np.mean(ideal_bits(np.full(CYCLES, x)) > 0) for x in INPUTS]
    assert widest_flat(INPUTS, ones_counts(densities, CYCLES), ideal_ones()) is None


def test_exact_ideal_counts_have_no_dead_zone():
    assert widest_flat(INPUTS, np.round(ideal_ones()).astype(int), ideal_ones()) is None


@pytest.mark.parametrize("low, high", [(25, 30), (5, 8), (18, 22), (0, 3), (37, 40)])
def test_forced_flat_range(low, high):
    zone = widest_flat(INPUTS, forced(low, high), ideal_ones())
    assert (zone.first, zone.last) == (low, high)
    assert zone.width == pytest.approx((high - low) * STEP)
    assert zone.low == pytest.approx(INPUTS[low]) and zone.high == pytest.approx(INPUTS[high])


def test_flat_range_of_either_sign_of_input():
    below = widest_flat(INPUTS, forced(4, 9), ideal_ones())
    above = widest_flat(INPUTS, forced(31, 36), ideal_ones())
    assert below.high < 0 < above.low
    assert below.width == pytest.approx(above.width)


def test_flat_range_on_a_falling_density():
    ones = forced(12, 17)[::-1].copy()
    zone = widest_flat(INPUTS, ones, ideal_ones()[::-1])
    assert (zone.first, zone.last) == (23, 28)


def test_the_wider_of_two_ranges_wins():
    ones = forced(3, 6)
    ones[20:29] = ones[20]
    zone = widest_flat(INPUTS, ones, ideal_ones())
    assert (zone.first, zone.last) == (20, 28)


def test_one_count_of_wobble_is_still_flat():
    ones = forced(10, 15)
    ones[[11, 13]] += 1
    zone = widest_flat(INPUTS, ones, ideal_ones())
    assert (zone.first, zone.last) == (10, 15)


def test_two_counts_of_wobble_are_not_flat():
    ones = forced(10, 15)
    ones[12] += 2
    zone = widest_flat(INPUTS, ones, ideal_ones())
    assert zone.width == pytest.approx(2 * STEP)


def test_range_where_the_ideal_count_moves_by_two_is_no_dead_zone():
    # one ideal count a step: a pair held level with its lower neighbour spans two counts
    cycles = CYCLES // 3
    ones = np.round(ideal_ones(cycles=cycles)).astype(int)
    ones[11] = ones[10]
    assert widest_flat(INPUTS, ones, ideal_ones(cycles=cycles)) is None


def test_one_count_of_tolerance_takes_in_a_neighbour():
    cycles = CYCLES // 3
    ones = np.round(ideal_ones(cycles=cycles)).astype(int)
    ones[10:13] = ones[10]
    zone = widest_flat(INPUTS, ones, ideal_ones(cycles=cycles))
    assert (zone.first, zone.last) == (9, 12)


# Garbled sweeps fail

@pytest.mark.parametrize("inputs, ones, ideal, reason", [
    (INPUTS[:-1], forced(0, 0), ideal_ones(), "inputs"),
    (INPUTS[::-1], forced(0, 0), ideal_ones(), "rise"),
    (np.where(INPUTS == INPUTS[5], INPUTS[4], INPUTS), forced(0, 0), ideal_ones(), "rise"),
    (np.where(INPUTS == INPUTS[5], np.nan, INPUTS), forced(0, 0), ideal_ones(), "finite"),
    (INPUTS, forced(0, 0) + 0.5, ideal_ones(), "whole"),
    (INPUTS[:1], forced(0, 0)[:1], ideal_ones()[:1], "two inputs"),
    (INPUTS.reshape(1, -1), forced(0, 0), ideal_ones(), "one-dimensional"),
])
def test_garbled_sweep_fails(inputs, ones, ideal, reason):
    with pytest.raises(ValueError, match=reason):
        widest_flat(inputs, ones, ideal)


@pytest.mark.parametrize("densities, cycles, reason", [
    ([0.5, 0.50001], 1000, "whole count"),
    ([0.5, float("nan")], 1000, "finite"),
    ([0.5, 1.5], 1000, "0 to 1"),
    ([0.5, 0.25], 1000.0, "cycle count"),
    ([0.5, 0.25], 0, "cycle count"),
    ([], 1000, "non-empty"),
    (["half", 0.25], 1000, "could not convert"),
])
def test_garbled_densities_fail(densities, cycles, reason):
    with pytest.raises(ValueError, match=reason):
        ones_counts(densities, cycles)


def test_window_holds_its_centre():
    x = window_inputs(0.025, 300e-6, 2e-6)
    assert len(x) == 301
    assert x[150] == 0.025
    assert x[0] == pytest.approx(0.025 - 300e-6) and x[-1] == pytest.approx(0.025 + 300e-6)


def test_ideal_density():
    assert list(ideal_density([-0.1, 0.0, 0.05], 0.1)) == pytest.approx([0.0, 0.5, 0.75])


# Calibration deck against the block runs

def top_instances(lines):
    """(name, subcircuit) of the top-level instances of a deck, outside subcircuits and control blocks."""
    instances, depth, control = [], 0, False
    for line, _ in lines:
        keyword = line.split()[0].lower()
        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword.startswith("x") and depth == 0:
            instances.append((keyword, counts.instance_target(line)))
    return instances


def circuit_instances(instances):
    return [(name, target) for name, target in instances if not target.startswith("bench_")]


def test_calibration_deck_draws_as_the_block_runs(tmp_path):
    blocks = tmp_path / "blocks.sp"
    blocks.write_text(block_runs.netlist("header.spice", "cells.spice", block_runs.NOMINAL_TIMING))
    expected = circuit_instances(top_instances(counts.logical_lines(blocks)))
    got = circuit_instances(top_instances(counts.logical_lines(calibration_bench.DECK)))
    assert [name for name, _ in expected] == ["xdiv", "xint1", "xint2", "xcomp", "xreset"]
    assert got[:len(expected)] == expected
    assert got[len(expected):] == [("xclk", "clkgen"), ("xlogic", "search_logic")]


# Calibration record

def record_figures(path):
    return calibration_bench.transistor_figures(read_wave(path, calibration_bench.COLUMNS))


def test_record_that_ends_after_ready(tmp_path):
    record = Record(offset=-120e-6, decisions=(0, 1, 1, 0, 1, 0))
    got = record_figures(record.write(tmp_path / "calibration_wave.txt", end_cycle=LOOP_START + 3))
    expected = record.expected()
    assert got["code"] == record.code == 0b100101
    assert got["offset_uv"] == pytest.approx(expected["offset_uv"], abs=1e-3)
    assert got["offset_uv"] == pytest.approx(-120.0, abs=1e-3)
    for number in range(1, 9):
        assert got[f"v1_release{number}_uv"] == pytest.approx(expected[f"v1_release{number}_uv"], abs=1e-3)
    assert [got[f"trial{step}_code"] for step in range(6)] == record.codes


def test_record_without_ready_fails(tmp_path):
    path = Record().write(tmp_path / "calibration_wave.txt", end_cycle=LOOP_START - 5)
    with pytest.raises(WaveError, match="ready never rises"):
        record_figures(path)


def test_record_without_v2_fails(tmp_path):
    path = Record().write(tmp_path / "calibration_wave.txt", end_cycle=LOOP_START + 3, drop=("v2",))
    with pytest.raises(WaveError, match="no column v2"):
        record_figures(path)


def bench_environment(tmp_path):
    return dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="0",
                SIGNOFF_VDD="1.08", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))


@pytest.mark.parametrize("module", ["turnsense.calibration_bench", "turnsense.dead_zones"])
def test_bench_without_temperature_fails(tmp_path, module):
    environment = bench_environment(tmp_path)
    environment.pop("SIGNOFF_TEMP")
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_TEMP" in done.stderr and "=" not in done.stdout


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(calibration_bench.deck, "run", lambda *arguments: "")
    for name, value in bench_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert calibration_bench.main() == 1
    error = capsys.readouterr().err
    assert error.startswith("Error: calibration: ") and "missing" in error


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    def failed(*arguments):
        raise calibration_bench.deck.DeckError("ngspice reported: Error: no such vector v1")

    monkeypatch.setattr(calibration_bench.deck, "run", failed)
    for name, value in bench_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert calibration_bench.main() == 1
    assert capsys.readouterr().err.startswith("Error: calibration: ngspice reported")


# Dead-zone figures from a sweep

def test_figures_of_a_sweep_with_one_dead_zone():
    params = types.SimpleNamespace(dac1=0.1)
    inputs = [window_inputs(fraction * 0.1) for _, fraction in dead_zones.WINDOWS]
    densities = [ideal_density(x, 0.1) for x in inputs]
    densities = [np.round(density * dead_zones.CYCLES) / dead_zones.CYCLES for density in densities]
    # 10 uV held flat, from 4 to 14 uV above 25 mV
    quarter = densities[1]
    quarter[152:158] = quarter[152]
    got = dead_zones.figures(params, inputs, densities)
    assert got["dead_zone_uv"] == pytest.approx(10.0)
    assert got["dead_zone_quarter_uv"] == pytest.approx(10.0)
    assert got["dead_zone_zero_uv"] == 0.0
    assert got["dead_zone_low_uv"] == pytest.approx(25004.0)
    assert got["dead_zone_high_uv"] == pytest.approx(25014.0)
    assert got["zero_density_error_ppm"] == pytest.approx(0.0)


def test_low_gain_model_is_flat_over_the_whole_sweep():
    # at 40 dB the loop holds the zero-input pattern over +-8 uV (model tests), which moves the
    # ideal count by 8 ones in 100000 cycles
    inputs = np.array([-8e-6, -4e-6, 0.0, 4e-6, 8e-6])
    cycles = 100_000
    density = model.dead_zones(trimmed(gain1=100.0, gain2=100.0), inputs, cycles)
    zone = widest_flat(inputs, ones_counts(density, cycles), ideal_density(inputs, 0.1) * cycles)
    assert (zone.first, zone.last) == (0, 4)
    assert zone.width == pytest.approx(16e-6)
