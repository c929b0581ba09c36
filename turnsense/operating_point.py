"""Refuse a run whose operating point came from ngspice's transient fallback."""

import sys
from pathlib import Path

from turnsense import counts

# ngspice notes each way it tries to the operating point; this one comes after every other failed
FALLBACK = "Transient op started"


class OperatingPointError(ValueError):
    """A run that did not reach a DC operating point."""


def check(folder):
    path = Path(folder) / counts.LOG_FILE
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise OperatingPointError(f"can't read the log {path}: {error.strerror}") from None
    if FALLBACK in text:
        raise OperatingPointError(f"{path}: the operating point failed and came from ngspice's transient fallback")


def main():
    try:
        check(counts.run_folder())
    except (OperatingPointError, counts.CountError) as error:
        print(f"Error: operating point: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
