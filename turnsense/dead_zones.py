"""Dead zones of the model at small DC inputs, fed from the corner's block runs."""

import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from turnsense import block_runs, counts, model

CSV_FILE = "dead_zones.csv"

# The integrators' leak makes the loop lock onto one pattern over a range of DC inputs, and the
# reference chapter Conventional delta-sigma modulators (section 1.4, Integrator errors) ties the
# width of that range to their DC gain. We sweep about zero and about simple fractions of the
# model's own DAC level, with the model's noise off.
WINDOWS = (("zero", 0.0), ("quarter", 0.25), ("minus_quarter", -0.25), ("third", 1 / 3), ("minus_third", -1 / 3))
HALF_WIDTH = 300e-6
STEP = 2e-6
# One 2 uV step moves the ideal count by 3 ones at a DAC level of 100 mV
CYCLES = 300_000

# A range is flat when its counts lie within FLAT_ONES of each other while the ideal count moves
# by more than IDEAL_ONES.
FLAT_ONES = 1
IDEAL_ONES = 2


@dataclass(frozen=True)
class Zone:
    """A flat range of a sweep: its first and last inputs and their indices."""

    first: int
    last: int
    low: float
    high: float

    @property
    def width(self):
        return self.high - self.low


def window_inputs(centre, half_width=HALF_WIDTH, step=STEP):
    points = round(half_width / step)
    return centre + step * np.arange(-points, points + 1)


def ideal_density(inputs, dac):
    """Ones density of the ideal loop for DC inputs, with y = 1 subtracting the DAC level."""
    return (1 + np.asarray(inputs, dtype=float) / dac) / 2


def ones_counts(densities, cycles):
    """Whole ones counts from densities over a number of cycles; anything else is garbled."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles <= 0:
        raise ValueError(f"the cycle count {cycles!r} is not a positive whole number")
    values = np.asarray(densities, dtype=float)
    if values.ndim != 1 or not len(values):
        raise ValueError("the densities must be a non-empty one-dimensional sequence")
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values > 1):
        raise ValueError("a density is not a finite number from 0 to 1")
    ones = values * cycles
    counts = np.round(ones)
    if np.any(np.abs(ones - counts) > 1e-6):
        first = int(np.argmax(np.abs(ones - counts) > 1e-6))
        raise ValueError(f"density {first} ({values[first]}) is not a whole count of {cycles} cycles")
    return counts.astype(int)


def widest_flat(inputs, ones, ideal_ones):
    """The widest range of consecutive inputs over which the counts stay within FLAT_ONES of each
    other while the ideal count moves by more than IDEAL_ONES, or None where there is none.

    The inputs must rise strictly. Of equally wide ranges, the lowest is taken.
    """
    x = np.asarray(inputs, dtype=float)
    counts = np.asarray(ones)
    ideal = np.asarray(ideal_ones, dtype=float)
    if x.ndim != 1 or counts.ndim != 1 or ideal.ndim != 1:
        raise ValueError("the inputs and counts must be one-dimensional")
    if not len(x) == len(counts) == len(ideal):
        raise ValueError(f"{len(x)} inputs, {len(counts)} counts and {len(ideal)} ideal counts")
    if len(x) < 2:
        raise ValueError("a sweep needs two inputs or more")
    if counts.dtype.kind not in "iu":
        raise ValueError("the counts must be whole numbers")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(ideal))):
        raise ValueError("an input or an ideal count is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("the inputs do not rise strictly")

    best = None
    for first in range(len(x)):
        low = high = counts[first]
        last = first
        while last + 1 < len(x):
            low, high = min(low, counts[last + 1]), max(high, counts[last + 1])
            if high - low > FLAT_ONES:
                break
            last += 1
        if abs(ideal[last] - ideal[first]) <= IDEAL_ONES:
            continue
        zone = Zone(first, last, float(x[first]), float(x[last]))
        if best is None or zone.width > best.width:
            best = zone
    return best


# Sweep

def sweep(params, inputs):
    return model.dead_zones(params, inputs, CYCLES)


def windows(params):
    """Every window's inputs and densities.

    The windows run side by side, one process each, because each takes about two minutes.
    """
    inputs = [window_inputs(fraction * params.dac1) for _, fraction in WINDOWS]
    with ProcessPoolExecutor(min(len(WINDOWS), os.cpu_count() or 1)) as pool:
        densities = list(pool.map(sweep, [params] * len(inputs), inputs))
    return inputs, densities


def figures(params, inputs, densities):
    result = {"cycles": CYCLES}
    widest = None
    for (name, _), x, density in zip(WINDOWS, inputs, densities):
        zone = widest_flat(x, ones_counts(density, CYCLES), ideal_density(x, params.dac1) * CYCLES)
        result[f"dead_zone_{name}_uv"] = zone.width * 1e6 if zone else 0.0
        if zone and (widest is None or zone.width > widest.width):
            widest = zone
    result["dead_zone_uv"] = widest.width * 1e6 if widest else 0.0
    if widest:
        result["dead_zone_low_uv"] = widest.low * 1e6
        result["dead_zone_high_uv"] = widest.high * 1e6

    # the zero window holds exactly zero at its middle
    zero = densities[0][len(inputs[0]) // 2]
    error = zero - ideal_density(0.0, params.dac1)
    result["zero_density_error_ppm"] = error * 1e6
    result["zero_error_uv"] = 2 * error * params.dac1 * 1e6
    return result


def write_csv(path, params, inputs, densities):
    x = np.concatenate(inputs)
    density = np.concatenate(densities)
    order = np.argsort(x, kind="stable")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["input_uv", "density", "ideal_density"])
        for index in order:
            writer.writerow([f"{x[index] * 1e6:.3f}", f"{density[index]:.9f}",
                             f"{ideal_density(x[index], params.dac1):.9f}"])


def run(folder, header, cells, vdd, temperature):
    blocks = block_runs.run(folder, header, cells, vdd)
    params = model.Parameters.from_figures(blocks, temperature)
    result = {name: blocks[name] for name in ("int1_gain_db", "int2_gain_db", "dac1_mv")}
    result["block_run_evaluations"] = blocks["device_evaluations"]
    result["model_code"] = model.calibrate(params, None).code

    inputs, densities = windows(params)
    write_csv(folder / CSV_FILE, params, inputs, densities)
    result.update(figures(params, inputs, densities))
    return result


def main():
    try:
        folder, header, cells, vdd = block_runs.environment()
        temperature = block_runs.corner_temperature()
        result = run(folder, header, cells, vdd, temperature)
    except (block_runs.RunError, counts.CountError, model.ModelError, ValueError, OSError) as error:
        print(f"Error: dead zones: {error}", file=sys.stderr)
        return 1
    block_runs.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
