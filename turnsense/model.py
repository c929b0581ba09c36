"""Behavioural model of the modulator's errors and noise, fed from the block runs' figures."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CLOCK = 2e6
BAND = 2e3
TONE_AMPLITUDE = 25e-3

TRIM_BITS = 6
MIDDLE_CODES = (31, 32)
FIRST_TRIAL = 0b100000

# Start-up as the integrators see it, read from the logic's module turnsense_search. Its Settle
# state lasts 33 cycles from rst_n (count 0 to 32, the first ending at the first clock edge), and
# every ramp step 18 (count 0 to 17). The modulator's flop delays int_reset by one cycle, so the
# reset lands in count 0 of each step, and the comparator's decision taken early in count 17 is
# the one that updates trim at the step's end.
SETTLE_CYCLES = 33
STEP_CYCLES = 18
DECISION_STATE = 16
SEARCH_STEPS = 6
RELEASE_CYCLES = 1
CALIBRATION_CYCLES = SETTLE_CYCLES + (SEARCH_STEPS + 1) * STEP_CYCLES
START_CYCLES = CALIBRATION_CYCLES + RELEASE_CYCLES

# v2 after N integrations of a constant input-referred offset holds a1 a2 Vos N (N - 1) / 2
RAMP_SUM = DECISION_STATE * (DECISION_STATE - 1) / 2

# verify ramp: (v1[16] - v1[1]) / (15 a1)
VERIFY_FIRST = 1
VERIFY_LAST = 16


class ModelError(ValueError):
    """Parameters or inputs the model cannot run on."""


# Parameters

# printed figure name: field and the factor that takes it to SI
FIGURES = {
    "a1": ("a1", 1.0),
    "a2": ("a2", 1.0),
    "dac1_mv": ("dac1", 1e-3),
    "dac2_mv": ("dac2", 1e-3),
    "switched1_pf": ("switched1", 1e-12),
    "cs1_pf": ("cs1", 1e-12),
    "vref_v": ("vref", 1.0),
    "int1_offset_mv": ("int1_offset", 1e-3),
    "int2_offset_mv": ("int2_offset", 1e-3),
    "comp_offset_mv": ("comp_offset", 1e-3),
    "v1_release_mv": ("v1_release", 1e-3),
    "half_step_uv": ("half_step", 1e-6),
    "ota1_white_nv": ("white", 1e-9),
    "ota1_flicker_nv": ("flicker", 1e-9),
}
GAIN_FIGURES = {"int1_gain_db": "gain1", "int2_gain_db": "gain2"}
WEIGHT_FIGURES = [f"trim_weight{bit}_uv" for bit in range(TRIM_BITS)]
OPTIONAL_FIGURES = {
    "ota1_tau_ns": ("tau", 1e-9),
    "ota1_slew_v_us": ("slew", 1e6),
    "integrate_ns": ("integrate", 1e-9),
}
POSITIVE_FIGURES = ["a1", "a2", "switched1_pf", "cs1_pf", "vref_v", "ota1_tau_ns", "ota1_slew_v_us", "integrate_ns"]
NONNEGATIVE_FIGURES = ["ota1_white_nv", "ota1_flicker_nv"]


def figure_value(figures, name):
    if name not in figures or figures[name] is None:
        raise ModelError(f"the figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"the figure {name} is not a number ({figures[name]!r})") from None
    if not math.isfinite(value):
        raise ModelError(f"the figure {name} is not finite ({value})")
    if name in POSITIVE_FIGURES and value <= 0:
        raise ModelError(f"the figure {name} must be positive ({value})")
    if name in NONNEGATIVE_FIGURES and value < 0:
        raise ModelError(f"the figure {name} must not be negative ({value})")
    return value


@dataclass(frozen=True)
class Parameters:
    """One corner's figures in SI units: volts (differential, input-referred unless noted), farads, kelvin, seconds."""

    a1: float
    a2: float
    dac1: float
    dac2: float
    gain1: float
    gain2: float
    switched1: float
    cs1: float
    vref: float
    int1_offset: float
    int2_offset: float
    comp_offset: float
    v1_release: float
    weights: tuple
    half_step: float
    white: float
    flicker: float
    temperature: float
    tau: float | None = None
    slew: float | None = None
    integrate: float | None = None

    @classmethod
    def from_figures(cls, figures, temperature_c):
        """Parameters from a dict of printed block-run figures, whose names carry their units.

        Every missing or unusable figure is named in one ModelError.
        """
        problems = []

        def read(name, scale=1.0):
            try:
                return figure_value(figures, name) * scale
            except ModelError as error:
                problems.append(str(error))
                return None

        fields = {field: read(name, scale) for name, (field, scale) in FIGURES.items()}
        for name, field in GAIN_FIGURES.items():
            gain_db = read(name)
            fields[field] = None if gain_db is None else 10 ** (gain_db / 20)
        fields["weights"] = tuple(read(name, 1e-6) for name in WEIGHT_FIGURES)
        for name, (field, scale) in OPTIONAL_FIGURES.items():
            present = name in figures and figures[name] is not None
            fields[field] = read(name, scale) if present else None
        try:
            fields["temperature"] = float(temperature_c) + ZERO_CELSIUS
        except (TypeError, ValueError):
            problems.append(f"the temperature {temperature_c!r} is not a number")
        else:
            if not math.isfinite(fields["temperature"]):
                problems.append(f"the temperature {temperature_c} is not finite")

        if problems:
            raise ModelError("; ".join(problems))
        return cls(**fields)

    @property
    def settles(self):
        """Settling and slewing are modelled only when tau, slew and integrate are all known."""
        return self.tau is not None and self.slew is not None and self.integrate is not None


# Trim levels and DAC

def raw_level(params, code):
    """sum_k bit_k(code) w_k, before centring."""
    return sum(weight for bit, weight in enumerate(params.weights) if code >> bit & 1)


def level(params, code, search=False):
    """Input-referred trim level of a code.

    level(code) = sum_k bit_k w_k - (sum(31) + sum(32)) / 2, so that the mean of codes 31 and 32
    is zero, plus half_step while search is high. The search rounds when half_step is about
    -w0 / 2. With +w0 / 2 it ends one code below the nearest level.
    """
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ModelError(f"trim code {code} lies outside 0 to {2 ** TRIM_BITS - 1}")
    middle = sum(raw_level(params, middle_code) for middle_code in MIDDLE_CODES) / 2
    return raw_level(params, code) - middle + (params.half_step if search else 0.0)


def dac1_input(params, y):
    """Input that the first DAC adds: +dac1 for y = 0, -dac1 for y = 1."""
    return -params.dac1 if y else params.dac1


def dac2_input(params, y):
    """Input of the second integrator that its DAC adds: +dac2 for y = 0, -dac2 for y = 1."""
    return -params.dac2 if y else params.dac2


def first_input(params, x, trim_level, y, dac_enable, noise):
    """e1[n] = x[n] + int1_offset + level(code, search) + dac1(y[n]) dac_enable + noise[n]."""
    dac = dac1_input(params, y) if dac_enable else 0.0
    return x + params.int1_offset + trim_level + dac + noise


# Integrator errors

def leak1(params):
    """Pole of the first integrator, p1 = 1 - a1 (switched1 / cs1) / gain1.

    In ph2 the switched caps meet the summing node at -v1 / gain1, so each cycle they take the
    charge switched1 v1 / gain1 from Ci1 = cs1 / a1. The reference chapter Conventional
    delta-sigma modulators (section 1.4, Integrator errors) ties this leak to dead zones at DC
    inputs and asks for a DC gain of the order of OSR^(5/4), about 67 dB at OSR 500.
    """
    return 1 - params.a1 * (params.switched1 / params.cs1) / params.gain1


def leak2(params):
    """Pole of the second integrator, p2 = 1 - a2 (1 + dac2 / (2 vref)) / gain2.

    Cs2 and Cd2 are both switched, and Cd2 / Cs2 = dac2 / (2 vref) because the DAC caps swing
    2 vref differentially.
    """
    return 1 - params.a2 * (1 + params.dac2 / (2 * params.vref)) / params.gain2


def settling_error(step, tau, slew, integrate):
    """Part of a wanted step D of v1 still missing after the time T = integrate.

    When |D| <= slew tau, v1 settles linearly and the error is D exp(-T / tau). A larger step slews
    for t0 = |D| / slew - tau and then settles linearly, leaving
    sign(D) slew tau exp(-(T - t0) / tau). When T <= t0 the whole remaining step,
    sign(D) (|D| - slew T), is the error.
    """
    if abs(step) <= slew * tau:
        return step * math.exp(-integrate / tau)
    slewing = abs(step) / slew - tau
    sign = math.copysign(1.0, step)
    if integrate <= slewing:
        return sign * (abs(step) - slew * integrate)
    return sign * slew * tau * math.exp(-(integrate - slewing) / tau)


class Integrators:
    """Both integrators and the comparator, one clock cycle at a time, in differential volts."""

    def __init__(self, params):
        self.params = params
        self.pole1 = leak1(params)
        self.pole2 = leak2(params)
        self.v1 = 0.0
        self.v2 = 0.0

    def clear(self):
        """The Settle cycles: the state is irrelevant there, so both are taken as zero."""
        self.v1 = 0.0
        self.v2 = 0.0

    def reset(self):
        """After a reset opens, v1 starts from v1_release and v2 from zero."""
        self.v1 = self.params.v1_release
        self.v2 = 0.0

    def decide(self):
        """y[n] = 1 when v2[n] > comp_offset."""
        return 1 if self.v2 > self.params.comp_offset else 0

    def integrate(self, e1, y, dac_enable):
        """One cycle of both delaying integrators.

        v1[n+1] = v1[n] + D - error(D), with D = (p1 - 1) v1[n] + a1 e1[n]
        v2[n+1] = p2 v2[n] + a2 (v1[n] + int2_offset + dac2(y[n]) dac_enable)
        """
        params = self.params
        v1 = self.v1
        step = (self.pole1 - 1) * v1 + params.a1 * e1
        if params.settles:
            step -= settling_error(step, params.tau, params.slew, params.integrate)
        dac = dac2_input(params, y) if dac_enable else 0.0
        self.v1 = v1 + step
        self.v2 = self.pole2 * self.v2 + params.a2 * (v1 + params.int2_offset + dac)


# Noise

def kt_c_variance(params):
    """Input-referred kT/C of the switched caps, both phases and both sides: 4 k T switched1 / cs1^2 per cycle."""
    return 4 * BOLTZMANN * params.temperature * params.switched1 / params.cs1 ** 2


def noise_gain(params):
    """OTA1's own input noise, referred to the modulator's input, is scaled by switched1 / cs1."""
    return params.switched1 / params.cs1


def thermal_variance(params):
    """OTA1's thermal floor sampled in the closed loop's noise bandwidth 1 / (4 tau).

    variance = (switched1 / cs1)^2 white^2 / (4 tau) per cycle
    """
    if params.tau is None:
        raise ModelError("OTA1's thermal noise needs its closed-loop time constant (ota1_tau_ns)")
    return noise_gain(params) ** 2 * params.white ** 2 / (4 * params.tau)


def flicker_coefficient(params):
    """K of the input-referred flicker PSD K / f, with K = (switched1 / cs1)^2 flicker^2."""
    return noise_gain(params) ** 2 * params.flicker ** 2


def kt_c_noise(params, cycles, generator):
    return generator.normal(0.0, math.sqrt(kt_c_variance(params)), cycles)


def thermal_noise(params, cycles, generator):
    return generator.normal(0.0, math.sqrt(thermal_variance(params)), cycles)


def flicker_noise(params, cycles, generator, sample_rate=CLOCK):
    """Flicker as a slowly varying offset: one-sided PSD K / f from the record's first bin to Nyquist.

    White Gaussian noise over the whole record is shaped in the frequency domain, with the DC bin at
    zero. Bin k gets the power K ln(f_high / f_low) over its own width, clipped to the first bin's
    frequency below and to Nyquist above, rather than K / f_k times the bin width, because K / f
    changes across the lowest bins. The variance in a band f1 to f2 then sums to K ln(f2 / f1).
    """
    if cycles < 2:
        return np.zeros(cycles)
    spacing = sample_rate / cycles
    bins = np.arange(cycles // 2 + 1)
    low = np.maximum(bins - 0.5, 1.0) * spacing
    high = np.minimum(bins + 0.5, cycles / 2) * spacing
    power = np.zeros(len(bins))
    power[1:] = flicker_coefficient(params) * np.log(high[1:] / low[1:])

    # the irfft puts 2 |X_k|^2 / N^2 of variance in bin k and |X_k|^2 / N^2 in the Nyquist bin
    share = np.full(len(bins), 0.5)
    if cycles % 2 == 0:
        share[-1] = 1.0
    spectrum = np.fft.rfft(generator.standard_normal(cycles))
    return np.fft.irfft(spectrum * np.sqrt(power * share * cycles), cycles)


class Noise:
    """Input-referred noise added to e1 every cycle, drawn from one seeded numpy Generator.

    Every figure that includes noise is an estimate from .noise (flicker included). The generator
    runs on from call to call, so two runs repeat exactly only from two Noise objects of the same
    seed. The noise that a reset leaves on v1 is not modelled, since v1_release comes from silent
    transistors.
    """

    def __init__(self, seed, kt_c=True, thermal=True, flicker=True):
        self.seed = seed
        self.generator = np.random.default_rng(seed)
        self.kt_c = kt_c
        self.thermal = thermal
        self.flicker = flicker

    def samples(self, params, cycles):
        """The sum of the chosen sources for a record of the given number of cycles."""
        total = np.zeros(cycles)
        if self.kt_c:
            total += kt_c_noise(params, cycles, self.generator)
        if self.thermal:
            total += thermal_noise(params, cycles, self.generator)
        if self.flicker:
            total += flicker_noise(params, cycles, self.generator)
        return total


def noise_record(params, noise, cycles):
    if noise is None:
        return [0.0] * cycles
    return noise.samples(params, cycles).tolist()


# Start-up sequence

@dataclass(frozen=True)
class Ramp:
    """One 18-cycle step. v1[k] and v2[k] are the states after k integrations, k = 0 to 17."""

    code: int
    v1: tuple
    v2: tuple
    decision: int


@dataclass(frozen=True)
class Calibration:
    """Result of the start-up search and verify ramp.

    residues are the decisions' v2 referred to the input, v2 / (a1 a2 120). raw_offset is the first
    integrator's own input-referred offset with the array at its middle (int1_offset). search_offset
    is the offset that the search nulls, which adds v1_release and the second integrator's and
    comparator's offsets as the ramps see them:
    int1_offset + 2 (v1_release + int2_offset) / (15 a1) - comp_offset / (a1 a2 120).
    """

    code: int
    trials: tuple
    v2: tuple
    residues: tuple
    decisions: tuple
    offset: float
    raw_offset: float
    search_offset: float


def ramp(integrators, code, search, noise):
    """One step with the input shorted and the DAC off.

    Cycle 0 applies the code and resets both integrators, and cycles 1 to 17 integrate. The
    comparator decides early in cycle 17 on v2[16], after 16 integrations.
    """
    params = integrators.params
    trim_level = level(params, code, search)
    integrators.reset()
    v1 = [integrators.v1]
    v2 = [integrators.v2]
    decision = None
    for cycle in range(1, STEP_CYCLES):
        if cycle == DECISION_STATE + 1:
            decision = integrators.decide()
        integrators.integrate(first_input(params, 0.0, trim_level, 0, False, noise[cycle]), 0, False)
        v1.append(integrators.v1)
        v2.append(integrators.v2)
    return Ramp(code, tuple(v1), tuple(v2), decision)


def next_code(code, trial, decision):
    """The logic's update of trim: (code & ~trial if the decision is 1, else code) | (trial >> 1)."""
    kept = code & ~trial if decision else code
    return kept | trial >> 1


def verify_offset(params, verify):
    """Calibrated offset from the verify ramp, (v1[16] - v1[1]) / (15 a1), as the transistor bench reads it."""
    return (verify.v1[VERIFY_LAST] - verify.v1[VERIFY_FIRST]) / ((VERIFY_LAST - VERIFY_FIRST) * params.a1)


def search_offset(params):
    return (params.int1_offset
            + 2 * (params.v1_release + params.int2_offset) / ((DECISION_STATE - 1) * params.a1)
            - params.comp_offset / (params.a1 * params.a2 * RAMP_SUM))


def calibration_sequence(integrators, noise):
    """Settle, the six search steps MSB first with search high, and the verify ramp with search low."""
    params = integrators.params
    integrators.clear()

    code = FIRST_TRIAL
    ramps = []
    start = SETTLE_CYCLES
    for step in range(SEARCH_STEPS):
        result = ramp(integrators, code, True, noise[start:start + STEP_CYCLES])
        ramps.append(result)
        code = next_code(code, FIRST_TRIAL >> step, result.decision)
        start += STEP_CYCLES
    verify = ramp(integrators, code, False, noise[start:start + STEP_CYCLES])

    scale = params.a1 * params.a2 * RAMP_SUM
    return Calibration(
        code=code,
        trials=tuple(result.code for result in ramps),
        v2=tuple(result.v2[DECISION_STATE] for result in ramps),
        residues=tuple(result.v2[DECISION_STATE] / scale for result in ramps),
        decisions=tuple(result.decision for result in ramps),
        offset=verify_offset(params, verify),
        raw_offset=params.int1_offset,
        search_offset=search_offset(params),
    )


def calibrate(params, noise=None):
    """The start-up search and verify ramp.

    Where the levels rise with the code, the search ends on the highest code whose level lies no
    more than -half_step above -search_offset. With evenly spaced levels that is the nearest level.
    A heavy bit leaves a gap wider than a step at its carry, and an offset in the gap that is
    nearer the upper level still ends on the code below, unless it lies within -half_step of it.
    A light bit makes the levels overlap at its carry, and the search still reaches the nearest
    level.

    Every figure that includes noise is an estimate from .noise (flicker included).
    """
    return calibration_sequence(Integrators(params), noise_record(params, noise, CALIBRATION_CYCLES))


def offset_at_code(params, code, noise=None):
    """Calibrated offset of the verify ramp alone at a given code, with search low.

    Every figure that includes noise is an estimate from .noise (flicker included).
    """
    verify = ramp(Integrators(params), code, False, noise_record(params, noise, STEP_CYCLES))
    return verify_offset(params, verify)


# Loop

@dataclass(frozen=True)
class Run:
    """Decisions y[n] (0 or 1) of the loop and the states v1[n], v2[n] the comparator decided on."""

    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


@dataclass(frozen=True)
class Start:
    """The whole start-up followed by the loop."""

    code: int
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    calibration: Calibration


def loop_inputs(x):
    inputs = np.asarray(x, dtype=float)
    if inputs.ndim != 1:
        raise ModelError("the loop input must be a one-dimensional sequence")
    if not np.all(np.isfinite(inputs)):
        raise ModelError("the loop input holds a value that is not finite")
    return inputs.tolist()


def loop(integrators, inputs, code, noise):
    """The release reset, then one decision and one integration a cycle with the DAC and input on."""
    params = integrators.params
    trim_level = level(params, code)
    integrators.reset()
    bits, v1, v2 = [], [], []
    for x, sample in zip(inputs, noise):
        y = integrators.decide()
        bits.append(y)
        v1.append(integrators.v1)
        v2.append(integrators.v2)
        integrators.integrate(first_input(params, x, trim_level, y, True, sample), y, True)
    return Run(np.array(bits, dtype=int), np.array(v1), np.array(v2))


def run(params, x, code, noise=None):
    """The loop after release at a given code, for inputs x in volts, one a cycle.

    Every figure that includes noise is an estimate from .noise (flicker included).
    """
    inputs = loop_inputs(x)
    return loop(Integrators(params), inputs, code, noise_record(params, noise, len(inputs)))


def start_and_run(params, x, noise=None):
    """Start-up from rst_n, then the loop on x, as the transistor loop bench runs it.

    The noise is drawn as one record over the whole sequence. Every figure that includes noise is an
    estimate from .noise (flicker included).
    """
    inputs = loop_inputs(x)
    noise = noise_record(params, noise, START_CYCLES + len(inputs))
    integrators = Integrators(params)
    calibration = calibration_sequence(integrators, noise[:CALIBRATION_CYCLES])
    result = loop(integrators, inputs, calibration.code, noise[START_CYCLES:])
    return Start(calibration.code, result.bits, result.v1, result.v2, calibration)


def tone(tone_bin, record, settle, amplitude=TONE_AMPLITUDE):
    """A coherent sine of tone_bin periods in the record, preceded by settle cycles of the same tone."""
    cycles = np.arange(settle + record) - settle
    return amplitude * np.sin(2 * np.pi * tone_bin * cycles / record)


def sndr(params, noise, tone_bin=33, record=65536, settle=4096):
    """SNDR in the 2 kHz band of a -6 dBFS tone (25 mV of +-50 mV) after start-up.

    The record of the decisions as +-1 starts after settle cycles of the tone. Every figure that
    includes noise is an estimate from .noise (flicker included), and flicker below the first bin of
    the whole sequence is not in it.
    """
    from turnsense.sndr import sndr_db

    result = start_and_run(params, tone(tone_bin, record, settle), noise)
    samples = 2.0 * result.bits[settle:] - 1.0
    return sndr_db(samples, sample_rate=CLOCK, band=BAND)


def dead_zones(params, inputs, cycles):
    """Ones density of the loop over cycles after the start-up, for each DC input in volts.

    A dead zone shows as a range of inputs over which the density stays flat.
    """
    densities = []
    for x in np.asarray(inputs, dtype=float):
        densities.append(float(np.mean(start_and_run(params, np.full(cycles, x)).bits)))
    return np.array(densities)
