"""Figures of the loop bench from its record, printed as name = number lines."""

import os
import sys
from pathlib import Path

import numpy as np

from turnsense.ones import compare_with_ideal
from turnsense.sequence import Clock, Sequence
from turnsense.waves import WaveError, read_wave

WAVE_FILE = "loop_wave.txt"
COLUMNS = ("clk", "bitstream", "ready", "int_reset", "vin", "v1", *(f"trim{bit}" for bit in range(6)))

DAC_LEVEL = 0.1
A1 = 2
WINDOW = 128
V1_DELAY = 100e-9
RAMP_FIRST = 1
RAMP_LAST = 16


def loop_samples(sequence, cycles):
    """Input x in DAC units and decision bit (0 or 1) of the first loop cycles.

    x is vin at the falling clock edge of each cycle, where the input is sampled. The bitstream
    changes just after that edge, so its bit is read halfway between it and the next rising edge.
    """
    clock = sequence.clock
    sampling = np.array([clock.falling(sequence.loop_edge(n)) for n in range(cycles)])
    following = np.array([clock.rise[sequence.loop_edge(n) + 1] for n in range(cycles)])
    x = sequence.wave.at("vin", sampling) / DAC_LEVEL
    bits = sequence.logic_level("bitstream", (sampling + following) / 2).astype(int)
    return x, bits


def v1_after(sequence, edge):
    """v1 held after a rising edge, read once the edge's switching has settled."""
    if edge >= len(sequence.clock.rise):
        raise WaveError(f"the record ends before clock edge {edge}")
    return float(sequence.wave.at("v1", sequence.clock.rise[edge] + V1_DELAY))


def verify_offset(sequence):
    """Input-referred offset from the slope of v1 over the verify ramp, in volts.

    The ramp's k-th integration is read after the rising edge that follows it, which is k edges after
    the edge at which int_reset falls.
    """
    start = sequence.verify_start
    for k in range(RAMP_FIRST, RAMP_LAST + 1):
        edge = start + k
        if edge >= len(sequence.clock.rise):
            raise WaveError("the record ends inside the verify ramp")
        if sequence.logic_level("int_reset", sequence.clock.rise[edge] + V1_DELAY):
            raise WaveError(f"int_reset is high {k} cycles into the verify ramp, so the ramp is too short")
    first = v1_after(sequence, start + RAMP_FIRST)
    last = v1_after(sequence, start + RAMP_LAST)
    return (last - first) / ((RAMP_LAST - RAMP_FIRST) * A1)


def figures(wave):
    """Every figure of the loop bench, in printing order."""
    clock = Clock(wave)
    sequence = Sequence(wave, clock)
    result = {}

    x, bits = loop_samples(sequence, 2 * WINDOW)
    (ones20, ideal20), (ones40, ideal40) = compare_with_ideal(bits, x, [(0, WINDOW), (WINDOW, WINDOW)])
    result["ones20"] = ones20
    result["ideal20"] = ideal20
    result["ones20_error"] = ones20 - ideal20
    result["ones40"] = ones40
    result["ideal40"] = ideal40
    result["ones40_error"] = ones40 - ideal40

    result["offset_uv"] = verify_offset(sequence) * 1e6
    for number, edge in enumerate(sequence.reset_edges, start=1):
        result[f"v1_release{number}_uv"] = v1_after(sequence, edge) * 1e6

    last = wave.time[-1]
    result["code"] = sum(int(sequence.logic_level(f"trim{bit}", last)) << bit for bit in range(6))
    return result


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {value:.4f}"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set, so the run folder is unknown")
        wave = read_wave(Path(folder) / WAVE_FILE, COLUMNS)
        result = figures(wave)
    except WaveError as error:
        print(f"Error: post_loop: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
