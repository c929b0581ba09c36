import dataclasses
import math
import sys
import types

import numpy as np
import pytest

from turnsense import model
from turnsense.loop import ideal_bits
from turnsense.model import (BOLTZMANN, START_CYCLES, ModelError, Noise, Parameters, calibrate, dead_zones,
                             flicker_coefficient, flicker_noise, kt_c_noise, kt_c_variance, leak1, leak2, level,
                             next_code, offset_at_code, run, settling_error, start_and_run, thermal_noise,
                             thermal_variance)

STEP = 248.76e-6
BINARY = tuple(STEP * 2 ** bit for bit in range(6))
UNIT = 250e-6


def ideal(**changes):
    """The design's a1, a2 and DAC levels with ideal integrators, no offsets and a binary array."""
    base = Parameters(a1=2.0, a2=0.5, dac1=0.1, dac2=0.4, gain1=math.inf, gain2=math.inf, switched1=6e-12,
                      cs1=4e-12, vref=0.6, int1_offset=0.0, int2_offset=0.0, comp_offset=0.0, v1_release=0.0,
                      weights=BINARY, half_step=-STEP / 2, white=9e-9, flicker=1e-6, temperature=300.0)
    return dataclasses.replace(base, **changes)


def trimmed(**changes):
    """Ideal parameters whose offset the search trims to exactly zero at code 32."""
    params = ideal(**changes)
    return dataclasses.replace(params, int1_offset=-level(params, 32))


def nearest_code(params, offset):
    return min(range(64), key=lambda code: abs(level(params, code) + offset))


# Figures

FIGURES = {
    "a1": 1.9975, "a2": 0.4993, "dac1_mv": 99.8, "dac2_mv": 399.1, "int1_gain_db": 80.0, "int2_gain_db": 60.0,
    "switched1_pf": 6.2, "cs1_pf": 3.6, "vref_v": 0.6, "int1_offset_mv": -0.03, "int2_offset_mv": 0.21,
    "comp_offset_mv": -0.82, "v1_release_mv": -0.31, "trim_weight0_uv": 248.9, "trim_weight1_uv": 497.6,
    "trim_weight2_uv": 995.1, "trim_weight3_uv": 1990.4, "trim_weight4_uv": 3981.0, "trim_weight5_uv": 7963.0,
    "half_step_uv": -124.4, "ota1_white_nv": 9.0, "ota1_flicker_nv": 980.0, "ota1_tau_ns": 12.0,
    "ota1_slew_v_us": 40.0, "integrate_ns": 240.0,
}
OPTIONAL = ["ota1_tau_ns", "ota1_slew_v_us", "integrate_ns"]


def test_figures_are_taken_to_si():
    params = Parameters.from_figures(FIGURES, 27.0)
    assert params.a1 == 1.9975 and params.a2 == 0.4993
    assert params.dac1 == pytest.approx(0.0998) and params.dac2 == pytest.approx(0.3991)
    assert params.gain1 == pytest.approx(1e4) and params.gain2 == pytest.approx(1e3)
    assert params.switched1 == pytest.approx(6.2e-12) and params.cs1 == pytest.approx(3.6e-12)
    assert params.int1_offset == pytest.approx(-30e-6) and params.comp_offset == pytest.approx(-0.82e-3)
    assert params.v1_release == pytest.approx(-0.31e-3) and params.int2_offset == pytest.approx(0.21e-3)
    assert params.weights == pytest.approx((248.9e-6, 497.6e-6, 995.1e-6, 1990.4e-6, 3981e-6, 7963e-6))
    assert params.half_step == pytest.approx(-124.4e-6)
    assert params.white == pytest.approx(9e-9) and params.flicker == pytest.approx(0.98e-6)
    assert params.tau == pytest.approx(12e-9) and params.slew == pytest.approx(40e6)
    assert params.integrate == pytest.approx(240e-9)
    assert params.temperature == pytest.approx(300.15)
    assert params.settles


def test_optional_figures_may_be_absent():
    figures = {name: value for name, value in FIGURES.items() if name not in OPTIONAL}
    params = Parameters.from_figures(figures, 105.0)
    assert (params.tau, params.slew, params.integrate) == (None, None, None)
    assert not params.settles


@pytest.mark.parametrize("name", ["a1", "dac2_mv", "int2_gain_db", "cs1_pf", "v1_release_mv", "trim_weight3_uv",
                                  "half_step_uv", "ota1_flicker_nv"])
def test_missing_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(ModelError, match=name):
        Parameters.from_figures(figures, 27.0)


def test_every_missing_figure_is_named():
    figures = {key: value for key, value in FIGURES.items() if key not in ("dac1_mv", "trim_weight5_uv")}
    with pytest.raises(ModelError, match="dac1_mv.*trim_weight5_uv"):
        Parameters.from_figures(figures, 27.0)


@pytest.mark.parametrize("name", ["a2", "comp_offset_mv", "trim_weight0_uv", "int1_gain_db", "ota1_tau_ns"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "n/a"])
def test_figure_that_is_not_finite_fails(name, value):
    with pytest.raises(ModelError, match=name):
        Parameters.from_figures({**FIGURES, name: value}, 27.0)


def test_temperature_that_is_not_finite_fails():
    with pytest.raises(ModelError):
        Parameters.from_figures(FIGURES, math.nan)


def test_model_error_is_a_value_error():
    assert issubclass(ModelError, ValueError)


def test_noise_without_tau_fails():
    figures = {name: value for name, value in FIGURES.items() if name != "ota1_tau_ns"}
    params = Parameters.from_figures(figures, 27.0)
    with pytest.raises(ModelError, match="ota1_tau_ns"):
        Noise(1).samples(params, 100)
    with pytest.raises(ModelError, match="ota1_tau_ns"):
        calibrate(params, Noise(1))
    with pytest.raises(ModelError, match="ota1_tau_ns"):
        start_and_run(params, np.zeros(10), Noise(1))

    # kT/C and flicker alone do not need it
    assert len(Noise(1, thermal=False).samples(params, 100)) == 100


# Ideal loop

# Trim levels of zero and a threshold a hair below zero: ideal_bits decides +1 at u2 = 0, the model
# decides y = 1 only for v2 > comp_offset. The inputs avoid exact ties of u2 with zero, where
# rounding alone would decide.
def loop_ideal():
    return ideal(weights=(0.0,) * 6, half_step=0.0, comp_offset=-1e-12)


@pytest.mark.parametrize("u", [0.2718, -0.2718, 0.0137, -0.0137, 0.6123, -0.6123])
def test_ideal_model_follows_ideal_loop_at_dc(u):
    params = loop_ideal()
    x = np.full(4000, u * params.dac1)
    assert np.array_equal(2 * run(params, x, 31).bits - 1, ideal_bits(x / params.dac1))


def test_ideal_model_follows_ideal_loop_on_a_sine():
    params = loop_ideal()
    x = 0.05 * np.sin(2 * np.pi * np.arange(6000) / 317.3)
    assert np.array_equal(2 * run(params, x, 31).bits - 1, ideal_bits(x / params.dac1))


def test_first_decision_from_zero_is_a_zero_at_zero_threshold():
    # with comp_offset = 0, v2 = 0 is not above the threshold
    assert run(ideal(weights=(0.0,) * 6), np.zeros(1), 31).bits[0] == 0
    assert run(loop_ideal(), np.zeros(1), 31).bits[0] == 1


def test_loop_states_are_those_decided_on():
    params = loop_ideal()
    result = run(params, np.full(200, 0.031), 31)
    assert np.array_equal(result.bits, (result.v2 > params.comp_offset).astype(int))
    assert result.v1[0] == params.v1_release and result.v2[0] == 0.0


# Start-up

@pytest.mark.parametrize("offset", [0.37e-3, -0.37e-3])
@pytest.mark.parametrize("release", [0.0, 0.3e-3, -0.3e-3])
@pytest.mark.parametrize("second", [0.2e-3, -0.2e-3])
def test_v2_at_each_decision_has_the_closed_form(offset, release, second):
    params = ideal(a1=1.9975, a2=0.4993, int1_offset=offset, v1_release=release, int2_offset=second)
    result = calibrate(params)
    for trial, v2, residue in zip(result.trials, result.v2, result.residues):
        ramp_offset = offset + level(params, trial, search=True)
        expected = params.a2 * (16 * release + params.a1 * ramp_offset * 16 * 15 / 2 + 16 * second)
        assert v2 == pytest.approx(expected, rel=1e-9, abs=1e-15)
        assert residue == pytest.approx(expected / (params.a1 * params.a2 * 120), rel=1e-9, abs=1e-15)


def test_search_worked_by_hand():
    # +1.1 mV: f(c) = 1.1 mV + (c - 32) 248.76 uV at each trial c
    result = calibrate(ideal(int1_offset=1.1e-3))
    assert result.trials == (32, 16, 24, 28, 26, 27)
    assert result.decisions == (1, 0, 0, 1, 0, 0)
    assert result.code == 27
    assert result.offset == pytest.approx(1.1e-3 - 4.5 * STEP, rel=1e-9)
    assert result.raw_offset == 1.1e-3


def test_next_code_follows_the_logic():
    assert next_code(0b100000, 0b100000, 1) == 0b010000
    assert next_code(0b100000, 0b100000, 0) == 0b110000
    assert next_code(0b011011, 0b000001, 1) == 0b011010
    assert next_code(0b011011, 0b000001, 0) == 0b011011


def sweep(params, codes):
    """Offsets on a level, 100 uV past it either way, and 10 uV either side of the half steps."""
    deltas = [0.0, 100e-6, -100e-6, STEP / 2 - 10e-6, STEP / 2 + 10e-6, -STEP / 2 + 10e-6, -STEP / 2 - 10e-6]
    return [-(level(params, code) + delta) for code in codes for delta in deltas]


CODES = [0, 1, 5, 17, 30, 31, 32, 33, 46, 58, 62, 63]


@pytest.mark.parametrize("offset", sweep(ideal(), CODES))
def test_search_ends_on_the_nearest_level(offset):
    params = ideal(int1_offset=offset)
    result = calibrate(params)
    assert result.code == nearest_code(params, offset)
    assert result.offset == pytest.approx(offset + level(params, result.code), abs=1e-12)


@pytest.mark.parametrize("offset", sweep(ideal(), [1, 17, 31, 32, 46, 62]))
def test_search_with_the_opposite_half_step_ends_one_code_low(offset):
    params = ideal(int1_offset=offset, half_step=STEP / 2)
    assert calibrate(params).code == max(nearest_code(params, offset) - 1, 0)


@pytest.mark.parametrize("offset, code", [(10e-3, 0), (8e-3, 0), (-10e-3, 63), (-8e-3, 63)])
def test_offset_beyond_the_trim_range_ends_at_an_end(offset, code):
    assert calibrate(ideal(int1_offset=offset)).code == code


def comparator_moves_nothing(offset):
    decisions = {}
    for comparator in (-1.5e-3, 0.0, 1.5e-3):
        result = calibrate(ideal(int1_offset=offset, comp_offset=comparator))
        decisions[comparator] = (result.decisions, result.code)
    return decisions[-1.5e-3] == decisions[0.0] == decisions[1.5e-3]


@pytest.mark.xfail(strict=True, reason="1 mV is four steps of 248.76 uV plus 5 uV, so the fourth trial's residue "
                                        "is 5 uV, and 1.5 mV / (a1 a2 120) = 12.5 uV moves that decision")
@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_comparator_offset_moves_no_decision_at_one_millivolt(offset):
    assert comparator_moves_nothing(offset)


@pytest.mark.parametrize("offset", [1.1e-3, -1.1e-3])
def test_comparator_offset_moves_no_decision(offset):
    assert comparator_moves_nothing(offset)


def test_comparator_offset_is_divided_by_120():
    # the fourth trial at +1 mV sits 4.96 uV above its null, so 0.59 mV holds it and 0.60 mV flips it
    residue = 1e-3 - 4 * STEP
    assert calibrate(ideal(int1_offset=1e-3, comp_offset=residue * 120 * 0.99)).decisions[3] == 1
    assert calibrate(ideal(int1_offset=1e-3, comp_offset=residue * 120 * 1.01)).decisions[3] == 0


def test_search_nulls_the_release_and_second_offsets():
    params = ideal(int1_offset=0.41e-3, v1_release=0.3e-3, int2_offset=-0.2e-3, comp_offset=0.9e-3)
    result = calibrate(params)
    expected = 0.41e-3 + 2 * (0.3e-3 - 0.2e-3) / (15 * 2.0) - 0.9e-3 / 120
    assert result.search_offset == pytest.approx(expected, rel=1e-12)
    assert result.code == nearest_code(params, expected)
    # the verify ramp starts from v1[1], so the release value and Vos2 do not reach it
    assert result.offset == pytest.approx(0.41e-3 + level(params, result.code), abs=1e-12)


def levels(params):
    return [level(params, code) for code in range(64)]


# a heavy MSB: 35 units against 31 below it, so levels -2 and +2 units meet at the carry
HEAVY = tuple(UNIT * units for units in (1, 2, 4, 8, 16, 35))
# a light MSB: 28 units, so the carry falls from +1.5 to -1.5 units and the levels overlap
LIGHT = tuple(UNIT * units for units in (1, 2, 4, 8, 16, 28))


@pytest.mark.parametrize("target, code", [
    (-1.0, 31),  # nearest, in the gap
    (0.5, 31),   # nearer +2 units, but more than half a unit below it: the code below
    (1.4, 31),
    (1.6, 32),   # within half a unit of +2 units
    (2.3, 32),
    (-2.3, 31),
    (5.2, 35),
    (-5.2, 28),
])
def test_heavy_msb_ends_on_the_nearest_or_the_code_below(target, code):
    params = ideal(weights=HEAVY, half_step=-UNIT / 2)
    assert calibrate(dataclasses.replace(params, int1_offset=-target * UNIT)).code == code


@pytest.mark.parametrize("target", np.arange(-33.2, 33.5, 0.7))
def test_heavy_msb_follows_its_rule_across_the_range(target):
    params = ideal(weights=HEAVY, half_step=-UNIT / 2, int1_offset=-target * UNIT)
    found = calibrate(params).code
    # the highest code whose level lies no more than half a unit above the target
    expected = max([code for code, value in enumerate(levels(params)) if value - UNIT / 2 <= target * UNIT],
                   default=0)
    assert found == expected


@pytest.mark.parametrize("target", np.arange(-30.3, 30.5, 0.7))
def test_light_msb_reaches_the_nearest_level(target):
    params = ideal(weights=LIGHT, half_step=-UNIT / 2, int1_offset=-target * UNIT)
    found = calibrate(params).code
    assert abs(level(params, found) - target * UNIT) == pytest.approx(
        min(abs(value - target * UNIT) for value in levels(params)), abs=1e-12)


def test_levels_are_centred_on_the_middle_codes():
    params = ideal(weights=HEAVY)
    assert level(params, 31) + level(params, 32) == pytest.approx(0.0, abs=1e-15)
    assert level(params, 32) == pytest.approx(2 * UNIT)
    assert level(params, 63) == pytest.approx(33 * UNIT)
    assert level(params, 32, search=True) == pytest.approx(2 * UNIT - STEP / 2)
    with pytest.raises(ModelError):
        level(params, 64)


# Leak

def test_poles_from_the_finite_gain():
    params = ideal(gain1=1e4, gain2=1e4)
    assert leak1(params) == pytest.approx(1 - 2 * 1.5 / 1e4, rel=1e-12)
    assert leak2(params) == pytest.approx(1 - 0.5 * (4 / 3) / 1e4, rel=1e-12)
    assert leak1(ideal()) == 1.0 and leak2(ideal()) == 1.0


def test_verify_ramp_with_a_leak():
    # v1[n] = a1 V (1 - p1^n) / (1 - p1), so the ramp reads V (p1 - p1^16) / (15 (1 - p1))
    params = ideal(gain1=100.0, int1_offset=0.5e-3, weights=(0.0,) * 6)
    pole = 1 - 2 * 1.5 / 100
    assert offset_at_code(params, 31) == pytest.approx(0.5e-3 * (pole - pole ** 16) / (15 * (1 - pole)), rel=1e-9)


DEAD_ZONE_INPUTS = np.array([-8e-6, -4e-6, 0.0, 4e-6, 8e-6])
DEAD_ZONE_CYCLES = 100_000


def test_forty_decibels_leave_a_dead_zone():
    densities = dead_zones(trimmed(gain1=100.0, gain2=100.0), DEAD_ZONE_INPUTS, DEAD_ZONE_CYCLES)
    assert np.all(densities == 0.5)


def test_hundred_decibels_leave_no_dead_zone():
    densities = dead_zones(trimmed(gain1=1e5, gain2=1e5), DEAD_ZONE_INPUTS, DEAD_ZONE_CYCLES)
    assert np.all(np.diff(densities) > 0)
    ideal_ones = DEAD_ZONE_CYCLES * (1 + DEAD_ZONE_INPUTS / 0.1) / 2
    assert np.all(np.abs(densities * DEAD_ZONE_CYCLES - ideal_ones) <= 1.5)


# Settling

TAU = 20e-9
SLEW = 20e6
TIME = 100e-9


def test_small_step_settles_exponentially():
    assert settling_error(0.1, TAU, SLEW, TIME) == pytest.approx(0.1 * math.exp(-5), rel=1e-12)
    assert settling_error(-0.1, TAU, SLEW, TIME) == pytest.approx(-0.1 * math.exp(-5), rel=1e-12)


def test_large_step_slews_first():
    # t0 = 1 V / 20 V/us - 20 ns = 30 ns, then 70 ns of linear settling from slew tau = 0.4 V
    assert settling_error(1.0, TAU, SLEW, TIME) == pytest.approx(0.4 * math.exp(-3.5), rel=1e-12)
    assert settling_error(-1.0, TAU, SLEW, TIME) == pytest.approx(-0.4 * math.exp(-3.5), rel=1e-12)


def test_step_that_slews_all_the_time_keeps_the_rest():
    # 3 V would slew for 130 ns, and in 100 ns it covers 2 V
    assert settling_error(3.0, TAU, SLEW, TIME) == pytest.approx(1.0, rel=1e-12)
    assert settling_error(-3.0, TAU, SLEW, TIME) == pytest.approx(-1.0, rel=1e-12)


def test_settling_is_continuous_at_the_slewing_boundary():
    edge = SLEW * TAU
    below = settling_error(edge * (1 - 1e-9), TAU, SLEW, TIME)
    above = settling_error(edge * (1 + 1e-9), TAU, SLEW, TIME)
    assert above == pytest.approx(below, rel=1e-7)
    # and so is its slope, exp(-T / tau) on both sides
    delta = edge * 1e-4
    slope_below = (settling_error(edge, TAU, SLEW, TIME) - settling_error(edge - delta, TAU, SLEW, TIME)) / delta
    slope_above = (settling_error(edge + delta, TAU, SLEW, TIME) - settling_error(edge, TAU, SLEW, TIME)) / delta
    assert slope_above == pytest.approx(slope_below, rel=1e-3)
    assert slope_below == pytest.approx(math.exp(-5), rel=1e-6)


def test_settling_is_continuous_when_slewing_takes_all_the_time():
    # slewing ends exactly at T for |D| = slew (T + tau) = 2.4 V, leaving slew tau
    edge = SLEW * (TIME + TAU)
    assert settling_error(edge * (1 - 1e-9), TAU, SLEW, TIME) == pytest.approx(SLEW * TAU, rel=1e-6)
    assert settling_error(edge * (1 + 1e-9), TAU, SLEW, TIME) == pytest.approx(SLEW * TAU, rel=1e-6)


def test_model_ramps_with_linear_settling():
    # every step of the ramp is short of a1 e1 by exp(-T / tau), here exp(-2)
    params = ideal(int1_offset=0.5e-3, weights=(0.0,) * 6, tau=TAU, slew=1e6 / TAU, integrate=2 * TAU)
    assert offset_at_code(params, 31) == pytest.approx(0.5e-3 * (1 - math.exp(-2)), rel=1e-9)


def test_settling_needs_all_three_figures():
    params = ideal(int1_offset=0.5e-3, weights=(0.0,) * 6, tau=TAU, integrate=2 * TAU)
    assert offset_at_code(params, 31) == pytest.approx(0.5e-3, rel=1e-12)


# Noise

def test_kt_c_variance_by_hand():
    # 4 k 300 K 6 pF / (4 pF)^2 = 6.2129e-9 V^2
    assert kt_c_variance(ideal()) == pytest.approx(4 * 1.380649e-23 * 300 * 6e-12 / 16e-24, rel=1e-12)
    assert kt_c_variance(ideal()) == pytest.approx(6.2129e-9, rel=1e-4)
    assert BOLTZMANN == 1.380649e-23


def test_kt_c_draws_have_their_variance():
    params = ideal(temperature=378.15, cs1=3.6e-12)
    draws = kt_c_noise(params, 200_000, np.random.default_rng(11))
    assert np.var(draws) == pytest.approx(kt_c_variance(params), rel=0.02)
    alone = Noise(12, thermal=False, flicker=False).samples(params, 200_000)
    assert np.var(alone) == pytest.approx(kt_c_variance(params), rel=0.02)


def test_thermal_variance_by_hand():
    # (6 / 4)^2 (9 nV)^2 / (4 x 10 ns) = 4.55625e-9 V^2
    params = ideal(tau=10e-9)
    assert thermal_variance(params) == pytest.approx(4.55625e-9, rel=1e-12)
    draws = thermal_noise(params, 200_000, np.random.default_rng(13))
    assert np.var(draws) == pytest.approx(4.55625e-9, rel=0.02)


def band_variance(sequence, first, last, sample_rate=2e6):
    """Variance of a sequence in the bins whose frequencies lie from first to last."""
    count = len(sequence)
    spectrum = np.fft.rfft(sequence)
    frequencies = np.fft.rfftfreq(count, 1 / sample_rate)
    weight = np.full(len(spectrum), 2.0)
    if count % 2 == 0:
        weight[-1] = 1.0
    chosen = (frequencies >= first) & (frequencies <= last)
    return float(np.sum(weight[chosen] * np.abs(spectrum[chosen]) ** 2) / count ** 2)


@pytest.mark.parametrize("first, last", [(2e6 / 65536, 2e3), (1e3, 100e3), (20e3, 1e6)])
def test_flicker_band_variance_follows_the_log(first, last):
    params = ideal(flicker=0.98e-6, switched1=6.2e-12, cs1=3.6e-12)
    generator = np.random.default_rng(21)
    # each record's lowest bins scatter by about 20%, so the test averages 100 records
    variances = [band_variance(flicker_noise(params, 65536, generator), first, last) for _ in range(100)]
    expected = (6.2 / 3.6) ** 2 * 0.98e-6 ** 2 * math.log(last / first)
    assert flicker_coefficient(params) == pytest.approx((6.2 / 3.6) ** 2 * 0.98e-12, rel=1e-12)
    assert np.mean(variances) == pytest.approx(expected, rel=0.1)


def test_flicker_has_no_dc_and_its_whole_variance():
    params = ideal()
    generator = np.random.default_rng(22)
    records = [flicker_noise(params, 4999, generator) for _ in range(200)]
    assert max(abs(np.mean(record)) for record in records) < 1e-18
    expected = flicker_coefficient(params) * math.log(4999 / 2)
    assert np.mean([np.var(record) for record in records]) == pytest.approx(expected, rel=0.1)


def test_seeded_runs_repeat_and_seeds_differ():
    params = ideal(int1_offset=0.2e-3, tau=10e-9)
    x = np.full(3000, 12e-3)
    first = start_and_run(params, x, Noise(7))
    again = start_and_run(params, x, Noise(7))
    other = start_and_run(params, x, Noise(8))
    assert np.array_equal(first.bits, again.bits) and np.array_equal(first.v1, again.v1)
    assert first.calibration == again.calibration
    assert not np.array_equal(first.v1, other.v1)
    assert first.calibration.v2 != other.calibration.v2


def test_noise_generator_runs_on():
    params = ideal(tau=10e-9)
    noise = Noise(5)
    assert not np.array_equal(noise.samples(params, 500), noise.samples(params, 500))


# Whole sequence

def test_start_and_run_is_calibrate_then_run():
    params = ideal(int1_offset=-0.62e-3, v1_release=0.2e-3, int2_offset=0.1e-3, comp_offset=0.4e-3, gain1=1e4,
                   gain2=3e3, tau=12e-9, slew=40e6, integrate=240e-9)
    x = 20e-3 * np.sin(2 * np.pi * np.arange(2000) / 400)
    whole = start_and_run(params, x)
    calibration = calibrate(params)
    assert whole.calibration == calibration and whole.code == calibration.code
    alone = run(params, x, calibration.code)
    assert np.array_equal(whole.bits, alone.bits) and np.array_equal(whole.v1, alone.v1)


def test_start_up_takes_the_logic_cycles():
    # 33 Settle cycles, six search steps and the verify ramp of 18, and the release
    assert START_CYCLES == 33 + 7 * 18 + 1


def test_bad_loop_inputs_fail():
    with pytest.raises(ModelError):
        run(ideal(), [0.0, math.nan], 31)
    with pytest.raises(ModelError):
        run(ideal(), np.zeros((2, 2)), 31)


def test_dead_zones_returns_one_density_an_input():
    inputs = [-20e-3, 0.0, 20e-3]
    densities = dead_zones(trimmed(), inputs, 2000)
    assert densities.shape == (3,)
    assert densities == pytest.approx([0.4, 0.5, 0.6], abs=2e-3)


# SNDR, with a stand-in estimator of our own in place of turnsense.sndr

def own_sndr(samples, sample_rate, band, tone_bin, lobe=4):
    count = len(samples)
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count) + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    last = int(band * count / sample_rate)
    signal = power[tone_bin - lobe:tone_bin + lobe + 1].sum()
    # noise bins in band away from DC and the tone, scaled to the whole band
    noise_bins = [k for k in range(lobe, last + 1) if abs(k - tone_bin) > lobe]
    noise = power[noise_bins].mean() * last
    return 10 * math.log10(signal / noise), int(np.argmax(power[1:last + 1])) + 1


@pytest.fixture
def stand_in(monkeypatch):
    calls = []

    def sndr_db(samples, sample_rate=2e6, band=2e3):
        value, peak = own_sndr(np.asarray(samples), sample_rate, band, 33)
        calls.append({"count": len(samples), "sample_rate": sample_rate, "band": band, "peak": peak,
                      "levels": set(np.unique(samples))})
        return value

    module = types.ModuleType("turnsense.sndr")
    module.sndr_db = sndr_db
    monkeypatch.setitem(sys.modules, "turnsense.sndr", module)
    return calls


def test_sndr_record_and_tone(stand_in):
    value = model.sndr(trimmed(), None)
    call = stand_in[0]
    assert (call["count"], call["sample_rate"], call["band"], call["peak"]) == (65536, 2e6, 2e3, 33)
    assert call["levels"] <= {-1.0, 1.0}
    assert value > 90


def test_sndr_with_kt_c_alone_by_hand(stand_in):
    # a 25 mV tone against 4 k T switched1 / cs1^2 in 2 kHz of 1 MHz: about 74.0 dB
    params = trimmed()
    signal = 25e-3 ** 2 / 2
    expected = 10 * math.log10(signal / (kt_c_variance(params) * 2 * 2e3 / 2e6))
    ratios = [10 ** (-model.sndr(params, Noise(seed, thermal=False, flicker=False)) / 10) for seed in range(6)]
    assert -10 * math.log10(np.mean(ratios)) == pytest.approx(expected, abs=1.0)
