"""Model testbench: one sample's block runs, then the model's calibration and SNDR from them."""

import os
import sys

from turnsense import block_runs, counts, model
from turnsense.sndr import SndrError

OFFSET_LIMIT = 200e-6
# the nominal runs' noise seed; a mismatch sample takes its own number
NOMINAL_SEED = 1


def seed():
    """The mismatch sample's number, which seeds its noise too, or the nominal seed."""
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text:
        return NOMINAL_SEED
    try:
        return int(text)
    except ValueError:
        raise block_runs.RunError(f"SIGNOFF_SEED is not a whole number: '{text}'") from None


def model_figures(params, sample):
    """Calibration and SNDR of the model, each with its own noise record of the sample's seed.

    Both include noise, which is an estimate from .noise, flicker included.
    """
    calibration = model.calibrate(params, model.Noise(sample))
    return {
        "cal_code": calibration.code,
        "cal_offset_uv": calibration.offset * 1e6,
        "cal_pass": int(abs(calibration.offset) <= OFFSET_LIMIT),
        "raw_offset_uv": calibration.raw_offset * 1e6,
        "search_offset_uv": calibration.search_offset * 1e6,
        "sndr_db": model.sndr(params, model.Noise(sample)),
    }


def main():
    try:
        folder, header, cells, vdd = block_runs.environment()
        sample = seed()
        result = block_runs.run(folder, header, cells, vdd)
        params = model.Parameters.from_figures(result, block_runs.corner_temperature())
        result.update(model_figures(params, sample))
    except (block_runs.RunError, counts.CountError, model.ModelError, SndrError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 1
    block_runs.print_figures(result)
    print("note: sndr_db and cal_offset_uv include noise estimated from .noise, flicker included", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
