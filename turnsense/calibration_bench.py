"""Calibration testbench: the start-up search on transistors against the model of the same sample."""

import sys

from turnsense import block_runs, counts, deck, loop_bench, model, post_loop
from turnsense.sequence import Clock, Sequence
from turnsense.waves import WaveError, read_wave

DECK = block_runs.ROOT / "benches" / "calibration.sp"
WAVE_FILE = "calibration_wave.txt"
COLUMNS = (*post_loop.COLUMNS, "v2")
MINUTES = 50


def transistor_figures(wave):
    """Code at the end of the record, the verify-ramp offset and v1 at each reset release."""
    sequence = Sequence(wave, Clock(wave))
    result = {"offset_uv": post_loop.verify_offset(sequence) * 1e6}
    for number, edge in enumerate(sequence.reset_edges, start=1):
        result[f"v1_release{number}_uv"] = post_loop.v1_after(sequence, edge) * 1e6
    last = wave.time[-1]
    result["code"] = sum(int(sequence.logic_level(f"trim{bit}", last)) << bit for bit in range(6))

    # trial code and v2 at each search decision
    _, trials, v2 = loop_bench.search_record(wave)
    for step, (code, level) in enumerate(zip(trials, v2)):
        result[f"trial{step}_code"] = code
        result[f"decision{step}_mv"] = level * 1e3
    return result


def model_figures(params, transistors):
    """The model's search and verify ramp without noise, against the transistors' result."""
    calibration = model.calibrate(params, None)
    result = {
        "model_code": calibration.code,
        "model_offset_uv": calibration.offset * 1e6,
        "model_search_offset_uv": calibration.search_offset * 1e6,
        "model_offset_at_code_uv": model.offset_at_code(params, transistors["code"]) * 1e6,
    }
    for step, (code, level) in enumerate(zip(calibration.trials, calibration.v2)):
        result[f"model_trial{step}_code"] = code
        result[f"model_decision{step}_mv"] = level * 1e3
    result["code_diff"] = calibration.code - transistors["code"]
    return result


def print_figures(result):
    for name, value in result.items():
        print(post_loop.format_figure(name, value), flush=True)


def run(folder, header, cells, vdd, temperature):
    # The transistor figures are printed before the block runs start, so that a failed block run
    # still leaves the half hour of the deck on record.
    deck.run(folder, DECK, header, cells, MINUTES)
    transistors = transistor_figures(read_wave(folder / WAVE_FILE, COLUMNS))
    print_figures(transistors)
    print_figures(counts.figures(folder))

    blocks = block_runs.run(folder / "block_runs", header, cells, vdd)
    params = model.Parameters.from_figures(blocks, temperature)
    result = {"block_run_evaluations": blocks["device_evaluations"]}
    result.update(model_figures(params, transistors))
    print_figures(result)


def main():
    try:
        folder, header, cells, vdd = block_runs.environment()
        temperature = block_runs.corner_temperature()
        run(folder, header, cells, vdd, temperature)
    except (deck.DeckError, block_runs.RunError, counts.CountError, WaveError, model.ModelError) as error:
        print(f"Error: calibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
