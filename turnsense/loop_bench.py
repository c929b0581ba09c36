"""Loop testbench: the calibrated modulator on transistors, and the model run on the same inputs.

After the transistor run, the block runs of the same corner feed the model, which runs the same
start-up and the same input sequence from the same reset. The ones count at +20 mV is compared, and
because one code moves that count by a sixth of a one, so are the code, the calibrated offset at the
transistors' code and v2 at each of the six search decisions.
"""

import sys

from turnsense import block_runs, counts, deck, model, post_loop
from turnsense.sequence import Clock, Sequence
from turnsense.ones import count_ones
from turnsense.waves import WaveError, read_wave

DECK = block_runs.ROOT / "benches" / "loop.sp"
MINUTES = 110
DECK_FIGURES = ["int1_headroom_mv", "int2_headroom_mv", "analog_power_uw", "v1_cm_avg_mv", "v1_cm_min_mv",
                "v1_cm_max_mv", "v2_cm_avg_mv", "v2_cm_min_mv", "v2_cm_max_mv", "v1_swing_mv", "v2_swing_mv"]
COLUMNS = (*post_loop.COLUMNS, "v2")

SEARCH_STEPS = model.SEARCH_STEPS
# v2 after 16 integrations is read 10 ns before the clock edge that starts the decision's cycle,
# late in ph2 of the sixteenth integration
DECISION_READ = -10e-9
TRIAL_READ = 8


def search_record(wave):
    """Trial code, and v2 at its decision, of each search step of the transistor run.

    Each step's reset falls at the clock edge that starts its first integration; sixteen edges on
    starts the cycle whose strobe decides.
    """
    clock = Clock(wave)
    sequence = Sequence(wave, clock)
    if len(sequence.reset_edges) < SEARCH_STEPS + 2:
        raise WaveError(f"the record holds {len(sequence.reset_edges)} integrator resets, fewer than the "
                        f"{SEARCH_STEPS} search steps, the verify ramp and the release")
    trials, v2 = [], []
    for step in range(SEARCH_STEPS):
        start = sequence.reset_edges[step]
        decision = start + model.DECISION_STATE
        if decision >= len(clock.rise):
            raise WaveError(f"the record ends before search step {step} decides")
        trials.append(sum(int(sequence.logic_level(f"trim{bit}", clock.rise[start + TRIAL_READ])) << bit
                          for bit in range(6)))
        v2.append(float(wave.at("v2", clock.rise[decision] + DECISION_READ)))
    return sequence, trials, v2


def loop_inputs(sequence, cycles):
    """vin at the sampling instant of each loop cycle, in volts."""
    x, _ = post_loop.loop_samples(sequence, cycles)
    return x * post_loop.DAC_LEVEL


def agreement(params, wave, transistors):
    """The model against the transistor run, from the same reset and on the same inputs."""
    sequence, trials, v2 = search_record(wave)
    window = post_loop.WINDOW
    start = model.start_and_run(params, loop_inputs(sequence, 2 * window))
    ones20 = count_ones(start.bits, 0, window)
    result = {
        "model_ones20": ones20,
        "ones20_diff": ones20 - transistors["ones20"],
        "model_ones40": count_ones(start.bits, window, window),
        "model_code": start.code,
    }

    offset = model.offset_at_code(params, transistors["code"])
    result["model_offset_uv"] = offset * 1e6
    result["offset_diff_uv"] = abs(offset * 1e6 - transistors["offset_uv"])

    # v2 at each decision, referred to the input, both at the transistors' own trial code
    scale = params.a1 * params.a2 * model.RAMP_SUM
    worst = 0.0
    for step, (code, measured) in enumerate(zip(trials, v2)):
        quiet = [0.0] * model.STEP_CYCLES
        predicted = model.ramp(model.Integrators(params), code, True, quiet).v2[model.DECISION_STATE]
        result[f"decision{step}_code"] = code
        result[f"decision{step}_uv"] = measured / scale * 1e6
        result[f"decision{step}_model_uv"] = predicted / scale * 1e6
        worst = max(worst, abs(measured - predicted) / scale * 1e6)
    result["decision_diff_uv"] = worst
    return result


def figures(folder, header, cells, vdd, temperature):
    text = deck.run(folder, DECK, header, cells, MINUTES)
    result = deck.printed(text, DECK_FIGURES)
    wave = read_wave(folder / post_loop.WAVE_FILE, COLUMNS)
    transistors = post_loop.figures(wave)
    result.update(transistors)
    result.update(counts.figures(folder))

    blocks = block_runs.run(folder / "block_runs", header, cells, vdd)
    result["block_run_evaluations"] = blocks["device_evaluations"]
    params = model.Parameters.from_figures(blocks, temperature)
    result.update(agreement(params, wave, transistors))
    return result


def main():
    try:
        folder, header, cells, vdd = block_runs.environment()
        temperature = block_runs.corner_temperature()
        result = figures(folder, header, cells, vdd, temperature)
    except (deck.DeckError, block_runs.RunError, counts.CountError, WaveError, model.ModelError) as error:
        print(f"Error: loop: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(post_loop.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
