"""Clock cycles and the calibration sequence as seen on the logic outputs of a record."""

import numpy as np

from turnsense.waves import WaveError

# Largest departure of a clock period from the record's median period
PERIOD_TOLERANCE = 0.1


class Clock:
    """Rising and falling edges of the clock column, checked to run without a stop."""

    def __init__(self, wave, name="clk"):
        values = wave[name]
        low, high = float(values.min()), float(values.max())
        if high - low < 0.3:
            raise WaveError(f"{name} swings only {high - low:.3g} V, so the clock never runs")
        self.level = (low + high) / 2
        self.rise = wave.crossings(name, self.level, rising=True)
        self.fall = wave.crossings(name, self.level, rising=False)
        if len(self.rise) < 3:
            raise WaveError(f"{name} has only {len(self.rise)} rising edges")

        periods = np.diff(self.rise)
        self.period = float(np.median(periods))
        odd = np.nonzero(np.abs(periods / self.period - 1) > PERIOD_TOLERANCE)[0]
        if len(odd):
            where = self.rise[odd[0]]
            raise WaveError(f"{name} stops or glitches after its edge at {where:.6g} s "
                            f"(period {periods[odd[0]]:.4g} s against {self.period:.4g} s)")
        if wave.end - self.rise[-1] > (1 + PERIOD_TOLERANCE) * self.period:
            raise WaveError(f"{name} stops at {self.rise[-1]:.6g} s, before the record ends at {wave.end:.6g} s")

        # falling edge of each cycle that has one before the next rising edge
        self.fall_in_cycle = np.full(len(self.rise), np.nan)
        index = np.searchsorted(self.fall, self.rise)
        for cycle, position in enumerate(index):
            if position < len(self.fall):
                ends = self.rise[cycle + 1] if cycle + 1 < len(self.rise) else np.inf
                if self.fall[position] < ends:
                    self.fall_in_cycle[cycle] = self.fall[position]

    def edge_before(self, time):
        """Index of the last rising edge at or before a time."""
        index = int(np.searchsorted(self.rise, time, side="right")) - 1
        if index < 0:
            raise WaveError(f"no clock edge precedes {time:.6g} s")
        return index

    def falling(self, cycle):
        """Falling edge inside a cycle, the sampling instant of the loop."""
        if cycle < 0 or cycle >= len(self.rise) or np.isnan(self.fall_in_cycle[cycle]):
            raise WaveError(f"cycle {cycle} has no falling clock edge in the record")
        return float(self.fall_in_cycle[cycle])


class Sequence:
    """Integrator resets and loop start of the calibration, located on clock edges.

    A logic output that changes at a rising edge is credited to that edge, which is the last rising
    edge before its crossing.
    """

    def __init__(self, wave, clock):
        self.wave = wave
        self.clock = clock

        # a reset that ends before the clock runs belongs to power-up, not to the sequence
        reset_falls = wave.crossings("int_reset", clock.level, rising=False)
        reset_falls = reset_falls[reset_falls >= clock.rise[0]]
        self.reset_edges = [clock.edge_before(time) for time in reset_falls]

        ready_rises = wave.crossings("ready", clock.level, rising=True)
        if not len(ready_rises):
            raise WaveError("ready never rises, so the loop never starts")
        self.loop_start = clock.edge_before(ready_rises[-1])
        ready_falls = wave.crossings("ready", clock.level, rising=False)
        later = ready_falls[ready_falls > ready_rises[-1]]
        self.loop_end = clock.edge_before(later[0]) if len(later) else len(clock.rise) - 1

        releases = [edge for edge in self.reset_edges if edge <= self.loop_start]
        if len(releases) < 2:
            raise WaveError("the record holds no verify ramp (fewer than two integrator resets before the loop starts)")
        self.verify_start = releases[-2]

    def loop_edge(self, cycle):
        """Rising edge that starts loop cycle n, counted from the first cycle with ready high."""
        edge = self.loop_start + cycle
        if edge + 1 > self.loop_end:
            raise WaveError(f"loop cycle {cycle} does not fit in the record: the loop runs for "
                            f"{self.loop_end - self.loop_start} whole cycles")
        return edge

    def logic_level(self, name, times):
        return self.wave.at(name, times) > self.clock.level
