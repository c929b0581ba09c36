"""Simulation cost of a bench run, from ngspice's own counts and the MOS in its netlist."""

import os
import re
import sys
from pathlib import Path

DECK_FILE = "run.sp"
LOG_FILE = "run.log"

# kit subcircuits that each hold one PSP MOS, the clamps included
KIT_MOS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "nmoscl_2", "nmoscl_4"})

USAGE_KEYS = {
    "Total iterations": "iterations",
    "Transient iterations": "transient_iterations",
    "Accepted timepoints": "accepted_timepoints",
    "Rejected timepoints": "rejected_timepoints",
}
USAGE_LINE = re.compile(r"(?P<key>[A-Za-z][A-Za-z ]*?)\s*=\s*(?P<value>.*)")
CIRCUIT_LINE = re.compile(r"Circuit: ")
ANALYSIS_LINE = re.compile(r"Doing analysis at TEMP")


class CountError(ValueError):
    """A run whose cost can't be counted."""


# ngspice's counts

class Circuit:
    """One circuit that ngspice loaded, with the `rusage all` reports printed while it was loaded."""

    def __init__(self, line):
        self.line = line
        self.reports = []
        self.unreported = False

    def add(self, name, value, where):
        if name == "iterations":
            self.reports.append({})
            self.unreported = False
        elif not self.reports:
            raise CountError(f"{where} comes before any 'Total iterations' line")
        report = self.reports[-1]
        if name in report:
            raise CountError(f"{where} repeats a line of the report above it")
        report[name] = value

    def counts(self, path):
        """Counts of the last report, which holds those of every analysis run on this circuit."""
        if self.unreported:
            raise CountError(f"{path}: the circuit loaded at line {self.line} ran an analysis that no "
                             "'rusage all' report follows")
        if not self.reports:
            return None
        report = self.reports[-1]
        missing = [key for key, name in USAGE_KEYS.items() if name not in report]
        if missing:
            raise CountError(f"{path}: the last report of the circuit loaded at line {self.line} has no "
                             f"'{missing[0]}' line, so the log is cut short or it is not 'rusage all'")
        if report["transient_iterations"] and not report["accepted_timepoints"]:
            raise CountError(f"{path}: transient iterations but no accepted time point in the circuit "
                             f"loaded at line {self.line}")
        return report


def read_usage(path):
    """Newton iterations and accepted and rejected time points of a run, from its log.

    The iterations are ngspice's "Total iterations", which take in every operating point. An .ac
    bench therefore counts the iterations of its operating points, since each frequency point is one
    linear solve. ngspice starts its counts afresh with every circuit it loads (also at each `reset`
    after an alterparam), so the last report of each circuit is taken and the circuits are added up.
    """
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise CountError(f"can't read the log {path}: {error.strerror}") from None

    circuits = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if CIRCUIT_LINE.match(text):
            circuits.append(Circuit(number))
        elif not circuits:
            continue
        elif ANALYSIS_LINE.match(text):
            circuits[-1].unreported = True
        else:
            match = USAGE_LINE.fullmatch(text)
            if not match or match["key"] not in USAGE_KEYS:
                continue
            where = f"{path} line {number}: '{text}'"
            try:
                value = int(match["value"])
            except ValueError:
                raise CountError(f"{where} holds no whole number") from None
            if value < 0:
                raise CountError(f"{where} is negative")
            circuits[-1].add(USAGE_KEYS[match["key"]], value, where)
    if not circuits:
        raise CountError(f"{path} shows no circuit, so ngspice never loaded the deck")

    total = {"iterations": 0, "accepted_timepoints": 0, "rejected_timepoints": 0}
    for circuit in circuits:
        report = circuit.counts(path)
        if report:
            for name in total:
                total[name] += report[name]
    if total["iterations"] == 0:
        raise CountError(f"{path} reports no iteration, so it holds no 'rusage all' of a run")
    return total


# MOS in the netlist

def logical_lines(path):
    """Lines of a SPICE file with comments removed and continuations joined, each with its line number."""
    try:
        raw = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CountError(f"can't read the netlist {path}: {error.strerror}") from None

    lines = []
    for number, line in enumerate(raw, start=1):
        line = re.sub(r";.*|(^|\s)\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CountError(f"{path} line {number}: a continuation with no line to continue")
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1])
        else:
            lines.append((line, number))
    return lines


def include_path(argument, source, folder):
    """File named by an .include or .lib line, looked up beside the including file, then in the run folder."""
    name = argument.strip("\"'")
    candidates = [Path(name)] if Path(name).is_absolute() else [source.parent / name, folder / name]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise CountError(f"{source}: the included file {name} is not there")


def kit_subcircuits(path, seen):
    """Names of the subcircuits that a model library and the files it pulls in define."""
    if path in seen:
        return set()
    seen.add(path)
    names = set()
    for line, _ in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
        elif keyword in (".include", ".inc") and len(words) > 1:
            names |= kit_subcircuits(include_path(words[1], path, path.parent), seen)
        elif keyword == ".lib" and len(words) > 2:
            names |= kit_subcircuits(include_path(words[1], path, path.parent), seen)
    return names


def instance_target(line):
    """Subcircuit that an X line instantiates: the last word before its parameters."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    if not names:
        return None
    return names[-1].lower()


class Netlist:
    """Subcircuits and top-level instances of a deck and everything it includes.

    We expand the hierarchy here rather than count ngspice's `listing expand`, which cuts its long
    lines and drops instances from a deck of this size. The kit's libraries are only scanned for
    the names they define, and their subcircuits are leaves.
    """

    def __init__(self, deck):
        self.deck = Path(deck)
        self.folder = self.deck.parent
        self.subcircuits = {}
        self.top = []
        self.kit = set()
        self.redefined = []
        self._kit_files = set()
        self._open_files = []
        self._inside = None
        self._body = self.top
        self.read(self.deck)
        if self._inside is not None:
            raise CountError(f"{self.deck}: subcircuit {self._inside} has no .ends")

    def read(self, path):
        path = path.resolve()
        if path in self._open_files:
            raise CountError(f"{path} includes itself")
        self._open_files.append(path)
        in_control = False
        for line, number in logical_lines(path):
            where = f"{path} line {number}"
            words = line.split()
            keyword = words[0].lower()

            if in_control:
                in_control = keyword != ".endc"
            elif keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword == ".subckt":
                self.begin(words, where)
            elif keyword == ".ends":
                if self._inside is None:
                    raise CountError(f"{where}: .ends outside a subcircuit")
                self._inside = None
                self._body = self.top
            elif keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise CountError(f"{where}: an .include line without a file")
                self.read(include_path(words[1], path, self.folder))
            elif keyword == ".lib":
                if len(words) < 3:
                    raise CountError(f"{where}: a library section is defined in the netlist")
                self.kit |= kit_subcircuits(include_path(words[1], path, self.folder), self._kit_files)
            elif keyword in (".if", ".elseif", ".else", ".endif"):
                raise CountError(f"{where}: a conditional netlist, whose instances can't be counted without ngspice")
            elif keyword[0] == "m":
                raise CountError(f"{where}: a bare MOS line, while the kit's MOS are subcircuits")
            elif keyword[0] == "x":
                target = instance_target(line)
                if target is None:
                    raise CountError(f"{where}: an instance without a subcircuit name")
                self._body.append((target, where))
        self._open_files.pop()

    def begin(self, words, where):
        if len(words) < 2:
            raise CountError(f"{where}: a .subckt line without a name")
        if self._inside is not None:
            raise CountError(f"{where}: subcircuit {words[1]} is defined inside {self._inside}")
        self._inside = words[1].lower()

        # ngspice keeps the first definition and ignores a later one with a warning
        if self._inside in self.subcircuits:
            self.redefined.append(self._inside)
            self._body = []
        else:
            self._body = self.subcircuits[self._inside] = []

    def mos(self, name, where, path=()):
        """MOS inside one instance of a subcircuit, found through its whole hierarchy."""
        if name in KIT_MOS:
            return 1
        if name in path:
            raise CountError(f"{where}: subcircuit {name} instantiates itself")
        if name in self.subcircuits:
            return sum(self.mos(target, place, path + (name,)) for target, place in self.subcircuits[name])
        if name in self.kit:
            return 0
        raise CountError(f"{where}: subcircuit {name} is defined neither in the netlist nor in the kit's libraries")

    def count(self):
        """MOS of the whole deck, one for each kit MOS instance in the expanded hierarchy.

        A kit MOS counts once whatever its ng= or m=, since ngspice evaluates each instance once and
        scales its currents.
        """
        return sum(self.mos(target, where) for target, where in self.top)


def count_mos(deck):
    total = Netlist(deck).count()
    if total == 0:
        raise CountError(f"{deck} holds no MOS")
    return total


# figures of a run folder

def figures(folder):
    folder = Path(folder)
    usage = read_usage(folder / LOG_FILE)
    mos = count_mos(folder / DECK_FILE)
    return {
        "iterations": usage["iterations"],
        "accepted_timepoints": usage["accepted_timepoints"],
        "rejected_timepoints": usage["rejected_timepoints"],
        "mos": mos,
        "device_evaluations": usage["iterations"] * mos,
    }


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CountError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def main():
    try:
        result = figures(run_folder())
    except CountError as error:
        print(f"Error: counts: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
