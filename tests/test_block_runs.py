import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from turnsense import block_runs, counts
from turnsense.block_runs import (NOMINAL_TIMING, PERIOD, PHASES, STEP_SAMPLES, STEP_SPACING, Edges, RunError,
                                  alter_levels, check_log, clock_figures, clock_timing, cycle_plan, figures,
                                  measurements, noise_figures, phase_pulse, read_noise, read_values,
                                  small_signal_figures, step_figures, trim_figures)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
UNIT = 248.8e-6


def units(*values):
    return [value * UNIT for value in values]


# largest adjacent step and extreme levels

@pytest.mark.parametrize("weights, step, low, high", [
    (units(1, 2, 4, 8, 16, 32), 1, -31.5, 31.5),
    (units(-1, -2, -4, -8, -16, -32), 1, 31.5, -31.5),
    # the carry into the MSB is the largest step, 40 - 31
    (units(1, 2, 4, 8, 16, 40), 9, -35.5, 35.5),
    (units(-1, -2, -4, -8, -16, -40), 9, 35.5, -35.5),
    # the LSB's own step is the largest
    (units(3, 4, 8, 16, 32, 64), 3, -63.5, 63.5),
    # a light MSB: the level falls by 11 units at the carry from 31 to 32
    (units(1, 2, 4, 8, 16, 20), 11, -25.5, 25.5),
    # a heavy middle bit: +5 at its own carry, -3 at the two above
    (units(1, 2, 4, 12, 16, 32), 5, -33.5, 33.5),
])
def test_trim_figures(weights, step, low, high):
    assert trim_figures(weights) == pytest.approx((step * UNIT, low * UNIT, high * UNIT), abs=1e-12)


def test_every_carry_is_a_step():
    steps, levels = block_runs.carry_steps(units(1, 2, 4, 8, 16, 32))
    assert len(steps) == 63 and len(levels) == 64
    assert steps == pytest.approx([UNIT] * 63)


# step response of v1

def step_response(start, final, slew, tau):
    """v1 through a step: a slew at a known rate, then a single-pole approach of a known tau.

    The slew hands over where what is left of the step is slew * tau, so the slope is continuous
    and the steepest slope is the slew rate.
    """
    total = abs(final - start)
    assert total > slew * tau, "the step must be large enough to slew"
    sign = math.copysign(1.0, final - start)
    handover = (total - slew * tau) / slew
    times = np.arange(STEP_SAMPLES) * STEP_SPACING
    slewing = start + sign * slew * times
    settling = final - sign * slew * tau * np.exp(-(times - handover) / tau)
    return np.where(times < handover, slewing, settling)


@pytest.mark.parametrize("start, final", [(0.4e-3, 0.1993), (0.1993, 0.4e-3), (-0.12, 0.08)])
@pytest.mark.parametrize("slew, tau", [(10e6, 6e-9), (25e6, 4e-9)])
def test_step_figures(start, final, slew, tau):
    assert step_figures(step_response(start, final, slew, tau), STEP_SPACING) == pytest.approx((slew, tau), rel=1e-2)


@pytest.mark.xfail(strict=True, reason="the tail fit starts at 30% of the step, so a slew that runs on to 14% "
                                       "puts slewing samples in the fit and tau reads 2.4% high")
def test_step_that_slews_past_the_tail_window():
    samples = step_response(-0.12, 0.31, 10e6, 6e-9)
    assert step_figures(samples, STEP_SPACING) == pytest.approx((10e6, 6e-9), rel=1e-2)


def test_step_of_under_a_millivolt_fails():
    samples = 0.2 + 0.9e-3 * (1 - np.exp(-np.arange(STEP_SAMPLES) * STEP_SPACING / 6e-9))
    with pytest.raises(RunError, match="moved v1 by only"):
        step_figures(samples, STEP_SPACING)


def late_step():
    samples = np.zeros(STEP_SAMPLES)
    samples[-2:] = [0.1, 0.2]
    return samples


@pytest.mark.parametrize("samples", [
    pytest.param(late_step(), id="step at the end"),
    pytest.param(10e6 * np.arange(STEP_SAMPLES) * STEP_SPACING, id="slewing throughout"),
    pytest.param(0.2 * (1 - np.exp(-np.arange(STEP_SAMPLES) * STEP_SPACING / 300e-9)), id="tau of 300 ns"),
    pytest.param(1e-3 * (np.exp(np.arange(STEP_SAMPLES) * STEP_SPACING / 20e-9) - 1), id="growing"),
])
def test_step_that_does_not_settle_fails(samples):
    with pytest.raises(RunError):
        step_figures(samples, STEP_SPACING)


# figures from the raw values of a run

TRUE = {
    "a1": 1.9975,
    "a2": 0.4993,
    "weights": units(0.98, 2.01, 3.97, 8.05, 15.9, 32.2),
    "level0": -7.83e-3,
    "half_step": -124.4e-6,
    "int2_offset": 0.21e-3,
    "opening1": 3.1e-6,
    "opening2": -1.7e-6,
    "dac1": 99.8e-3,
    "dac2": 399.1e-3,
    "v1_release": 0.37e-3,
    "ota1_input": -0.15e-3,
    "search_input": -0.82e-3,
    "vref": 0.6013,
    "slew": 10e6,
    "tau": 6e-9,
    "reset_open": 15 * PERIOD + 2.5e-9,
}


def raw_values(true=TRUE):
    """Raw values of a run of ideal integrators with the given gains, levels and offsets.

    The second integrator's offset is split between its step in ph2 and what ph2e leaves on
    opening, as is the first integrator's level. The DAC cycle's samples run from v1 before the
    step to v1 after it.
    """
    cycles, steps = cycle_plan()
    values = {}
    v1, v2 = 0.3e-3, -0.1e-3
    for index, cycle in enumerate(cycles):
        if cycle.reset:
            v1, v2 = true["v1_release"], 0.05e-3
            continue
        values[f"v1_{index}"] = v1
        values[f"v2_{index}"] = v2
        level = true["level0"] + sum(weight for bit, weight in enumerate(true["weights"]) if cycle.code >> bit & 1)
        if cycle.search:
            level += true["half_step"]
        known = block_runs.KNOWN_INPUT if cycle.known_input else 0.0
        dac = cycle.y is not None
        in_ph2 = true["int2_offset"] - true["opening2"] / true["a2"]
        v1, v2 = (v1 + true["a1"] * (known + level + (true["dac1"] if dac else 0.0)) - true["opening1"],
                  v2 + true["a2"] * (v1 + in_ph2 + (true["dac2"] if dac else 0.0)))
        values[f"v1_{index}_end"] = v1
        values[f"v2_{index}_end"] = v2
        v1 += true["opening1"]
        v2 += true["opening2"]
    values["ota1_input"] = true["ota1_input"]
    values["search_input"] = true["search_input"]
    values["vref_level"] = true["vref"]
    dac = steps["dac"]
    samples = step_response(values[f"v1_{dac}"], values[f"v1_{dac}_end"], true["slew"], true["tau"])
    for sample, value in enumerate(samples):
        values[f"step_{sample}"] = float(value)
    values["reset_open"] = true["reset_open"]
    return values


def test_raw_values_are_every_measure():
    assert sorted(raw_values()) == sorted(names())


def test_figures_of_ideal_integrators():
    result = figures(raw_values())
    weights = TRUE["weights"]
    step, low, high = trim_figures(weights)
    level31 = TRUE["level0"] + sum(weights[:5])
    level32 = TRUE["level0"] + weights[5]
    expected = {
        "ota1_offset_mv": -0.15,
        "v1_release_mv": 0.37,
        "int2_offset_mv": 0.21,
        "comp_offset_mv": -0.82,
        **{f"trim_weight{bit}_uv": weight * 1e6 for bit, weight in enumerate(weights)},
        "trim_step_uv": step * 1e6,
        "trim_low_mv": low * 1e3,
        "trim_high_mv": high * 1e3,
        "half_step_uv": -124.4,
        "int1_offset_mv": (level31 + level32) / 2 * 1e3,
        "a1": TRUE["a1"],
        "a2": TRUE["a2"],
        "dac1_mv": 99.8,
        "dac2_mv": 399.1,
        "vref_v": 0.6013,
        "ota1_slew_v_us": 10.0,
        "ota1_tau_ns": 6.0,
    }
    assert list(result) == list(expected)
    for name in ("ota1_slew_v_us", "ota1_tau_ns"):
        assert result.pop(name) == pytest.approx(expected.pop(name), rel=1e-2), name
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-9, abs=1e-9), name


def test_weights_that_move_the_largest_step():
    true = dict(TRUE, weights=units(1, 2, 4, 8, 16, 40))
    assert figures(raw_values(true))["trim_step_uv"] == pytest.approx(9 * UNIT * 1e6)


@pytest.mark.parametrize("half_step", [-124.4e-6, 124.4e-6, 0.0])
def test_half_step_in_both_signs(half_step):
    assert figures(raw_values(dict(TRUE, half_step=half_step)))["half_step_uv"] == pytest.approx(half_step * 1e6, abs=1e-9)


@pytest.mark.parametrize("name, value, reason", [
    ("search_input", 9.99e-3, "end of the search's reach"),
    ("search_input", -9.99e-3, "end of the search's reach"),
    (f"v1_{cycle_plan()[1]['c23_known']}", 0.2, "a1 came out as"),
    (f"step_{STEP_SAMPLES - 1}", raw_values()["step_0"] + 0.5e-3, "moved v1 by only"),
])
def test_implausible_values(name, value, reason):
    values = raw_values()
    values[name] = value
    with pytest.raises(RunError, match=reason):
        figures(values)


# OTA1 noise

def spectrum(white, flicker, frequency=np.logspace(0, 7, 71)):
    return frequency, np.sqrt(white ** 2 + flicker ** 2 / frequency)


@pytest.mark.parametrize("white, flicker", [(9e-9, 1e-6), (18e-9, 1e-6), (9e-9, 2e-6), (4.5e-9, 0.3e-6)])
def test_noise_figures(white, flicker):
    result = noise_figures(*spectrum(white, flicker))
    assert result == pytest.approx((white, flicker), rel=1e-2)
    # a factor 2 in either is told from the design's 9 nV and 1 uV
    if (white, flicker) != (9e-9, 1e-6):
        assert result != pytest.approx((9e-9, 1e-6), rel=0.1)


@pytest.mark.parametrize("density", [
    lambda f: np.sqrt(1e-18 * f),
    lambda f: np.sqrt(1e-12 / f ** 2),
    lambda f: 9e-9 * np.sqrt(1 + (f / 1e4) ** 2),
], ids=["rising", "one over f squared", "peaking"])
def test_spectrum_that_is_not_white_plus_flicker_fails(density):
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(RunError, match="not white plus flicker"):
        noise_figures(frequency, density(frequency))


@pytest.mark.parametrize("frequency", [np.logspace(7, 9, 21), np.logspace(0, 6, 7), np.logspace(-3, -0.1, 30)],
                         ids=["above", "sparse", "below"])
def test_spectrum_that_misses_its_fit_range_fails(frequency):
    with pytest.raises(RunError, match="does not cover its fit range"):
        noise_figures(*spectrum(9e-9, 1e-6, frequency))


def test_read_noise():
    frequency, density = read_noise(CASES / "block_runs_noise.txt")
    assert len(frequency) == len(density) == 71
    assert frequency[0] == 1.0 and frequency[-1] == 1e7
    # the file rolls off above the fit range, which noise_figures leaves out
    assert noise_figures(frequency, density) == pytest.approx((9e-9, 1e-6), rel=1e-6)


@pytest.mark.parametrize("name, reason", [
    ("block_runs_noise_garbled.txt", "not a frequency and a density"),
    ("block_runs_noise_truncated.txt", "not a frequency and a density"),
    ("block_runs_noise_short.txt", "no usable noise spectrum"),
    ("block_runs_noise_empty.txt", "no usable noise spectrum"),
    ("no_such_noise.txt", "can't read the noise record"),
])
def test_bad_noise_records(name, reason):
    with pytest.raises(RunError, match=reason):
        read_noise(CASES / name)


# bench phases

PULSE = re.compile(r"pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)")


def pulse_edges(text):
    """Levels, 50% times and ramps of a pulse() source, read back from its text."""
    first, second, *times = PULSE.fullmatch(text).groups()
    start, lead, trail, width, period = map(float, times)
    leading = start + lead / 2
    trailing = start + lead + width + trail / 2
    return first, second, leading, lead, trailing, trail, period


def test_phase_low_at_start():
    first, second, rise, rise_time, fall, fall_time, period = pulse_edges(phase_pulse(Edges(8e-9, 250e-9, 1.2e-9, 0.8e-9)))
    assert (first, second, period) == ("0", "{vdd}", PERIOD)
    assert (rise, fall) == pytest.approx((8e-9, 250e-9), abs=1e-15)
    assert (rise_time, fall_time) == pytest.approx((1.2e-9, 0.8e-9), abs=1e-15)


def test_phase_high_at_start():
    first, second, fall, fall_time, rise, rise_time, period = pulse_edges(phase_pulse(Edges(255e-9, 3e-9, 0.9e-9, 1.4e-9)))
    assert (first, second, period) == ("{vdd}", "0", PERIOD)
    assert (rise, fall) == pytest.approx((255e-9, 3e-9), abs=1e-15)
    assert (rise_time, fall_time) == pytest.approx((0.9e-9, 1.4e-9), abs=1e-15)



@pytest.mark.parametrize("edges", [
    pytest.param(Edges(0.3e-9, 250e-9), id="rise before its ramp"),
    pytest.param(Edges(255e-9, 0.4e-9), id="fall before its ramp"),
    pytest.param(Edges(10e-9, 10.5e-9), id="narrower than its ramps"),
    pytest.param(Edges(3.2e-9, 3e-9), id="low for less than its ramps"),
    pytest.param(Edges(0.6e-9, 499.9e-9), id="fall into the next rise"),
    pytest.param(Edges(499.9e-9, 0.6e-9), id="rise into the next fall"),
])
def test_phase_that_does_not_fit_a_cycle_fails(edges):
    with pytest.raises(RunError, match="do not fit a cycle"):
        phase_pulse(edges)


def test_alter_levels():
    text = alter_levels({"ph1": 1.2, "ph2b": 1.2, "strobe": 0, "short": 0, "int_reset": 0})
    assert text.splitlines() == ["alter @vph1[dc] = 1.2", "alter @vph2b[dc] = 1.2", "alter @vstrobe[dc] = 0",
                                 "alter @vcontrol_short[dc] = 0", "alter @vcontrol_int_reset[dc] = 0"]


# clock generator edges

# Edges a little off the nominal ones, with ramps of their own, so that every value is told apart.
CLOCK_TIMING = {
    "ph1": Edges(7.6e-9, 249.1e-9, 0.52e-9, 0.61e-9),
    "ph1b": Edges(249.4e-9, 7.9e-9, 0.58e-9, 0.49e-9),
    "ph1e": Edges(7.7e-9, 247.2e-9, 0.55e-9, 0.66e-9),
    "ph2": Edges(254.3e-9, 2.6e-9, 0.57e-9, 0.63e-9),
    "ph2b": Edges(2.9e-9, 254.6e-9, 0.51e-9, 0.47e-9),
    "ph2e": Edges(254.4e-9, 1.1e-9, 0.54e-9, 0.68e-9),
    "strobe": Edges(8.3e-9, 247.9e-9, 0.45e-9, 0.39e-9),
}


def clock_values(timing=CLOCK_TIMING):
    """50%, 10% and 90% crossings in the second cycle, as the clock run prints them."""
    values = {}
    for name, edges in timing.items():
        for edge, time, ramp in (("rise", edges.rise, edges.rise_time), ("fall", edges.fall, edges.fall_time)):
            middle = PERIOD + time
            early, late = middle - 0.4 * ramp, middle + 0.4 * ramp
            values[f"{name}_{edge}"] = middle
            values[f"{name}_{edge}_low"] = early if edge == "rise" else late
            values[f"{name}_{edge}_high"] = late if edge == "rise" else early
    return values


def test_clock_timing():
    timing = clock_timing(clock_values())
    assert list(timing) == list(PHASES)
    for name, edges in CLOCK_TIMING.items():
        got = timing[name]
        assert (got.rise, got.fall, got.rise_time, got.fall_time) == pytest.approx(
            (edges.rise, edges.fall, edges.rise_time, edges.fall_time), abs=1e-15), name
        assert got.high_at_start() == edges.high_at_start()


def test_clock_names_are_those_of_the_deck():
    _, names = block_runs.clock_deck("header.spice", "cells.spice", {name: 20e-15 for name in PHASES}, 1.2)
    assert sorted(names) == sorted(clock_values())


@pytest.mark.parametrize("name, time", [("ph2_fall", 2 * PERIOD + 10e-9), ("ph1_rise", PERIOD - 2e-9),
                                        ("strobe_fall", 2 * PERIOD)])
def test_clock_edge_outside_its_cycle_fails(name, time):
    values = clock_values()
    values[name] = time
    with pytest.raises(RunError, match="outside its cycle"):
        clock_timing(values)


@pytest.mark.parametrize("timing, gaps", [(NOMINAL_TIMING, (5.0, 5.0, 248.0)), (CLOCK_TIMING, (5.0, 5.2, 248.3))])
def test_clock_figures(timing, gaps):
    result = clock_figures(timing)
    assert list(result) == ["gap_after_ph2_ns", "gap_after_ph1_ns", "integrate_ns"]
    assert tuple(result.values()) == pytest.approx(gaps, abs=1e-9)


# small-signal runs

SMALL = {
    "int1_gain": 1e4,
    "int2_gain": 10 ** 2.5,
    "vcmi_capacitance": 12.4e-12,
    "vinp_capacitance": 3.58e-12,
    "vinn_capacitance": 3.62e-12,
    **{f"load_{name}": (40 + 3 * number) * 1e-15 for number, name in enumerate(PHASES)},
}


@pytest.mark.parametrize("gain1, gain2, db1, db2", [(1e4, 10 ** 2.5, 80.0, 50.0), (10 ** 2.5, 1e4, 50.0, 80.0),
                                                    (1.5, 2e5, 20 * math.log10(1.5), 20 * math.log10(2e5))])
def test_small_signal_figures(gain1, gain2, db1, db2):
    values = dict(SMALL, int1_gain=gain1, int2_gain=gain2)
    result = small_signal_figures(values, *spectrum(9e-9, 1e-6))
    expected = {"int1_gain_db": db1, "int2_gain_db": db2, "switched1_pf": 6.2, "cs1_pf": 3.6,
                "ota1_white_nv": 9.0, "ota1_flicker_nv": 1000.0}
    assert list(result) == list(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-6), name


@pytest.mark.parametrize("changes, reason", [
    ({"vinp_capacitance": 6.2e-12, "vinn_capacitance": 6.2e-12}, "sampling capacitance"),
    ({"vinp_capacitance": 5.0e-12, "vinn_capacitance": 8.0e-12}, "sampling capacitance"),
    ({"vinp_capacitance": 0.0, "vinn_capacitance": 0.0}, "sampling capacitance"),
    ({"int1_gain": 1.0}, "int1_gain came out as"),
    ({"int2_gain": 0.5}, "int2_gain came out as"),
])
def test_implausible_small_signal_values(changes, reason):
    with pytest.raises(RunError, match=reason):
        small_signal_figures(dict(SMALL, **changes), *spectrum(9e-9, 1e-6))


# ngspice's output

def names():
    return [name for name, _ in measurements(*cycle_plan())]


def log_text(values, title="* turnsense model: block runs of one mismatch sample",
             usage=(17818, 17394, 3738, 1105), measured=True):
    """A log as ngspice writes it: the measure lines, then the printed values and the counts."""
    lines = ["Note: No compatibility mode selected!", "", f"Circuit: {title}", ""]
    if measured:
        lines += [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    lines += [f"{name} = {value:.9e}" for name, value in values.items()]
    total, transient, accepted, rejected = usage
    lines += [f"Total iterations = {total}", f"Transient iterations = {transient}",
              f"Accepted timepoints = {accepted}", f"Rejected timepoints = {rejected}",
              "Total analysis time (seconds) = 41.2"]
    return "\n".join(lines) + "\n"


def test_complete_log():
    values = raw_values()
    found = read_values(log_text(values), names())
    assert found == pytest.approx(values, rel=1e-8, abs=1e-15)


def test_truncated_log():
    text = log_text(raw_values())
    with pytest.raises(RunError, match="the run printed no"):
        read_values(text[:text.index("v1_5 = ")], names())


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("v1_3 = ", "v1_3 = x", 1), "holds no number"),
    (lambda text: text.replace("v2_4 = ", "v2_4 = nan", 1), "holds no number|not finite"),
    (lambda text: text + "search_input = 1.0e-04\n", "printed twice"),
])
def test_garbled_log(edit, reason):
    with pytest.raises(RunError, match=reason):
        read_values(edit(log_text(raw_values())), names())


@pytest.mark.parametrize("line", ["Error: measure  v1_3  find(AT) : out of interval",
                                  " meas tran v1_3 find v1 at=1.7e-06 failed!"])
def test_reported_errors(line):
    with pytest.raises(RunError, match="ngspice reported"):
        check_log(log_text(raw_values()) + line + "\n")


def test_deck_prints_every_measure():
    text = block_runs.deck("header.spice", "cells.spice")
    assert text.startswith("* turnsense model: block runs ")
    for name in names():
        assert f"meas tran {name} " in text
        assert f"\nprint {name}\n" in text
    assert text.index("rusage all") < text.index("quit")
    assert '.include "header.spice"' in text and '.include "cells.spice"' in text


def test_small_signal_deck_prints_every_value():
    text = block_runs.small_signal_deck("header.spice", "cells.spice", 1.2)
    assert text.startswith("* turnsense model: small-signal runs ")
    for name in block_runs.SMALL_SIGNAL_VALUES:
        assert f"\nprint {name}\n" in text
    assert f"wrdata {block_runs.NOISE_FILE} " in text
    assert text.index("rusage all") < text.index("quit")


def test_clock_deck_prints_every_edge():
    text, clock_names = block_runs.clock_deck("header.spice", "cells.spice", {name: 20e-15 for name in PHASES}, 1.2)
    assert text.startswith("* turnsense model: clock generator edges ")
    for name in clock_names:
        assert f"meas tran {name} " in text
        assert f"\nprint {name}\n" in text
    assert text.index("rusage all") < text.index("quit")


# the command, with a stand-in for ngspice that replays one log for each deck

BLOCKS = ["ota1", "sc1", "trim", "ota2", "sc2", "comp"]
FLOP_MOS = 5
BLOCK_MOS = len(BLOCKS) + FLOP_MOS
# three MOS of its own and a kit buffer
CLOCK_MOS = 3 + 4

SESSIONS = ("small", "clock", "blocks")
TITLES = {
    "small": "* turnsense model: small-signal runs",
    "clock": "* turnsense model: clock generator edges",
    "blocks": "* turnsense model: block runs",
}
USAGE = {"small": (412, 0, 0, 0), "clock": (5210, 5104, 1893, 141), "blocks": (17818, 17394, 3738, 1105)}
MOS = {"small": BLOCK_MOS, "clock": CLOCK_MOS, "blocks": BLOCK_MOS}
FOLDERS = {"small": "small", "clock": "clock", "blocks": "."}


def session_logs():
    return {
        "small": log_text(SMALL, TITLES["small"] + " of one mismatch sample", USAGE["small"], measured=False),
        "clock": log_text(clock_values(), TITLES["clock"] + " at the corner", USAGE["clock"]),
        "blocks": log_text(raw_values(), TITLES["blocks"] + " of one mismatch sample", USAGE["blocks"]),
    }


def command_folder(tmp_path, logs, status=None, noise=True):
    """A run folder, kit header and netlist for the command, and an ngspice that replays a log.

    The stand-in picks its log by the title line of run.sp in its own folder, and for the
    small-signal deck it writes the noise record there as wrdata would.
    """
    for name in ("counts_kit.lib", "counts_kit_devices.lib"):
        shutil.copy(CASES / name, tmp_path / name)
    flop = "".join(f"XM{number} q{number} d VSS VSS sg13_lv_nmos w=420n l=130n\n" for number in range(FLOP_MOS))
    (tmp_path / "stdcell.spice").write_text(
        ".subckt sg13g2_buf_2 X A VDD VSS\n"
        "XN0 net1 A VSS VSS sg13_lv_nmos w=640n l=130n\nXN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130n ng=2\n"
        "XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130n ng=2\nXP0 net1 A VDD VDD sg13_lv_pmos w=1u l=130n\n.ends\n"
        f".subckt sg13g2_dfrbpq_2 Q CLK D RESET_B VDD VSS\n{flop}.ends\n")
    (tmp_path / "header.spice").write_text(f".lib {tmp_path / 'counts_kit.lib'} mos_tt\n.include {tmp_path / 'stdcell.spice'}\n")
    blocks = "".join(f".subckt {name} a b\nxm a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n" for name in BLOCKS)
    clock = (".subckt clkgen vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe\n"
             "xm1 ph1 clk vss vss sg13_lv_nmos w=1u l=130n\nxm2 ph1 clk vdd vdd sg13_lv_pmos w=2u l=130n\n"
             "xm3 ph2 ph1 vss vss sg13_lv_nmos w=1u l=130n\nxb strobe ph1 vdd vss sg13g2_buf_2\n.ends\n")
    (tmp_path / "cells.spice").write_text(blocks + clock + ".subckt refdiv a b\nxc a b cap_cmim w=1u l=1u\n.ends\n")

    replay = tmp_path / "replay"
    replay.mkdir()
    for session in SESSIONS:
        (replay / f"{session}.log").write_text(logs[session])
        (replay / f"{session}.status").write_text(f"{(status or {}).get(session, 0)}\n")
    if noise:
        shutil.copy(CASES / "block_runs_noise.txt", replay / "noise.txt")

    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(f"""#!/bin/sh
title=$(head -n 1 run.sp)
case "$title" in
  "{TITLES['small']}"*) session=small ;;
  "{TITLES['clock']}"*) session=clock ;;
  "{TITLES['blocks']}"*) session=blocks ;;
  *) echo "no log for the deck '$title'"; exit 3 ;;
esac
cat "{replay}/$session.log"
if [ "$session" = small ] && [ -f "{replay}/noise.txt" ]; then
  cp "{replay}/noise.txt" {block_runs.NOISE_FILE}
fi
exit $(cat "{replay}/$session.status")
""")
    ngspice.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    return run


def run_command(tmp_path, run, header=True):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(run), SIGNOFF_VDD="1.2",
                       PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    if not header:
        environment.pop("SIGNOFF_HEADER")
    return subprocess.run([sys.executable, "-m", "turnsense.block_runs"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def expected_figures():
    result = figures(raw_values())
    result.update(small_signal_figures(SMALL, *read_noise(CASES / "block_runs_noise.txt")))
    result.update(clock_figures(CLOCK_TIMING))
    _, steps = cycle_plan()
    result["reset_lead_ns"] = (steps["release"] * PERIOD + CLOCK_TIMING["ph1"].rise - TRUE["reset_open"]) * 1e9
    for name in PHASES:
        result[f"load_{name}_ff"] = SMALL[f"load_{name}"] * 1e15
    result["iterations"] = sum(USAGE[session][0] for session in SESSIONS)
    result["accepted_timepoints"] = sum(USAGE[session][2] for session in SESSIONS)
    result["rejected_timepoints"] = sum(USAGE[session][3] for session in SESSIONS)
    result["device_evaluations"] = sum(USAGE[session][0] * MOS[session] for session in SESSIONS)
    return result


def test_command_prints_every_figure(tmp_path):
    run = command_folder(tmp_path, session_logs())
    done = run_command(tmp_path, run)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    expected = expected_figures()
    assert list(printed) == list(expected)
    for name, value in expected.items():
        if isinstance(value, int):
            assert printed[name] == str(value), name
        else:
            assert float(printed[name]) == pytest.approx(value, rel=2e-6, abs=1e-9), name
    assert float(printed["reset_lead_ns"]) == pytest.approx(5.1)
    assert printed["device_evaluations"] == str(412 * BLOCK_MOS + 5210 * CLOCK_MOS + 17818 * BLOCK_MOS)

    for session in SESSIONS:
        folder = run / FOLDERS[session]
        assert (folder / "run.sp").read_text().startswith(TITLES[session]), session
        assert "set num_threads=1" in (folder / ".spiceinit").read_text(), session


def test_each_session_counts_its_own_mos(tmp_path):
    run = command_folder(tmp_path, session_logs())
    assert run_command(tmp_path, run).returncode == 0
    for session in SESSIONS:
        assert counts.count_mos(run / FOLDERS[session] / "run.sp") == MOS[session], session


@pytest.mark.parametrize("session", SESSIONS)
@pytest.mark.parametrize("setup", ["truncated", "garbled", "ngspice failed", "no rusage", "transient op"])
def test_command_fails_with_a_reason(tmp_path, session, setup):
    logs = session_logs()
    text = logs[session]
    status = {}
    if setup == "truncated":
        text = text[:len(text) // 2]
    elif setup == "garbled":
        name = {"small": "int2_gain", "clock": "ph2_fall", "blocks": "v2_7"}[session]
        assert f"\n{name} = " in text
        text = text.replace(f"\n{name} = ", f"\n{name} = 1.2.3")
    elif setup == "ngspice failed":
        status[session] = 1
    elif setup == "no rusage":
        text = text[:text.index("Total iterations")]
    elif setup == "transient op":
        lines = text.splitlines(keepends=True)
        circuit = next(number for number, line in enumerate(lines) if line.startswith("Circuit: "))
        lines[circuit + 1:circuit + 1] = ["Warning: source stepping failed\n", "Note: Transient op started\n",
                                          "Note: Transient op finished successfully\n"]
        text = "".join(lines)
    logs[session] = text
    run = command_folder(tmp_path, logs, status)
    done = run_command(tmp_path, run)
    assert done.returncode != 0
    assert done.stderr.startswith("Error: block runs: ")
    if setup == "transient op":
        assert "transient fallback" in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("setup", ["no header", "no noise record"])
def test_command_fails_without_an_input(tmp_path, setup):
    run = command_folder(tmp_path, session_logs(), noise=setup != "no noise record")
    done = run_command(tmp_path, run, header=setup != "no header")
    assert done.returncode != 0
    assert done.stderr.startswith("Error: block runs: ")
    if setup == "no noise record":
        assert "can't read the noise record" in done.stderr
    assert "=" not in done.stdout
