"""Trim testbench: the bit weights on transistors, and the block runs' reading of the same step."""

import sys

from turnsense import block_runs, counts, deck

DECK = block_runs.ROOT / "benches" / "trim.sp"
MINUTES = 20
FIGURES = ["gain", "level0_mv", *(f"weight{bit}_uv" for bit in range(6)), "step_uv", "systematic_uv",
           "reach_mv", "span_mv", "direct63_uv", "direct0_uv", "settle_uv"]


def figures(folder, header, cells, vdd):
    """The deck's figures and counts, then the block runs of the same corner against its step.

    The model takes its trim levels from the block runs, so their largest step is held to the
    testbench's here.
    """
    result = deck.printed(deck.run(folder, DECK, header, cells, MINUTES), FIGURES)
    result.update(counts.figures(folder))
    blocks = block_runs.run(folder / "block_runs", header, cells, vdd)
    result["block_run_step_uv"] = blocks["trim_step_uv"]
    result["trim_spread_uv"] = abs(blocks["trim_step_uv"] - result["step_uv"])
    result["block_run_evaluations"] = blocks["device_evaluations"]
    return result


def main():
    try:
        result = figures(*block_runs.environment())
    except (deck.DeckError, block_runs.RunError, counts.CountError) as error:
        print(f"Error: trim: {error}", file=sys.stderr)
        return 1
    block_runs.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
