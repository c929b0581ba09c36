"""Plain testbench decks run from a command bench, with the kit header and cells that signoff gives."""

import math
import re
from pathlib import Path

from turnsense import block_runs, counts

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"\s*\.inc(lude)?\s+(?P<path>\S+)\s*$", re.IGNORECASE)
PRINTED = re.compile(r"\s*(?P<name>[a-z_][a-z0-9_]*)\s*=\s*(?P<value>\S+)")


class DeckError(RuntimeError):
    """A deck that could not be run or read."""


def flatten(path, seen=()):
    """The deck's text with $ROOT replaced and the project's own includes written in place.

    ngspice reads an included file as it is, so a $ROOT inside it (the co-simulated logic's path)
    would stay unreplaced. Includes outside the project, the kit's, are left as they are.
    """
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    except OSError as error:
        raise DeckError(f"can't read {path}: {error.strerror}") from None
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            target = Path(match["path"].strip("\"'"))
            target = target if target.is_absolute() else path.parent / target
            if ROOT in target.resolve().parents:
                text += flatten(target, (*seen, path)).splitlines()
                continue
        text.append(line)
    return "\n".join(text) + "\n"


def write(folder, source, header, cells):
    """run.sp from a deck: its title line, the kit header and cells, then the deck itself."""
    title, _, body = flatten(source).partition("\n")
    text = f'{title}\n.include "{header}"\n.include "{cells}"\n{body}'
    (Path(folder) / counts.DECK_FILE).write_text(text)
    return text


def run(folder, source, header, cells, minutes):
    """Run a deck in its folder, one thread, and return ngspice's log once it is checked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return block_runs.ngspice(folder, write(folder, source, header, cells), block_runs.spiceinit(), minutes)
    except block_runs.RunError as error:
        raise DeckError(str(error)) from None


def printed(text, names):
    """Values that the deck printed under the given names, each once (meas lines or print)."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match["name"] not in names:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise DeckError(f"{match['name']} holds no number: '{match['value']}'") from None
        if not math.isfinite(value):
            raise DeckError(f"{match['name']} is not finite")
        if match["name"] in found and found[match["name"]] != value:
            raise DeckError(f"{match['name']} is printed twice with different values")
        found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"the deck printed no {', '.join(missing)}")
    return found
