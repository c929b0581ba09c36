"""Block runs of the model testbench: one mismatch sample of the blocks that carry mismatch.

The blocks are wired as the modulator wires them, with bench clocks and controls in place of the
clock generator and the search logic. Every figure of a sample comes from one transient in one
ngspice session, so all of them see the same mismatch draws. The run steps the first integrator one
cycle at a time through trim codes, a known input and the DAC, and ends with a reset, while the
comparator's offset is searched from bench inputs.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from turnsense import counts

ROOT = Path(__file__).resolve().parents[1]
DECK_FILE = counts.DECK_FILE
LOG_FILE = counts.LOG_FILE
NGSPICE_MINUTES = 30

PERIOD = 500e-9
CONTROL_DELAY = 20e-9
# The modulator retimes int_reset with a flop at the end of ph2, so it changes in the non-overlap
# before ph1, between PH2_FALL and PH1_RISE below.
RESET_DELAY = 5e-9
READ_DELAY = 200e-9
LATE_READ = 480e-9
KNOWN_INPUT = 4e-3
COMPARATOR_COMMON_MODE = 0.6
PHASE_RESISTANCE = 500

# Phase edges within a cycle, at their 50% points. ph2 and ph2e span the cycle boundary. The
# non-overlap (5 ns) and the early lead (2 ns) are the least that the architecture allows.
EDGE = 1e-9
PH1_RISE = 8e-9
PH1_FALL = 250e-9
PH1E_FALL = 248e-9
PH2_RISE = 255e-9
PH2_FALL = 3e-9
PH2E_FALL = 1e-9

# Comparator search: a step in ph2 of each cycle, halved every cycle, while the latch holds its
# decision. Eight steps from 5 mV reach +-10 mV and end within 39 uV.
SEARCH_FIRST_STEP = 5e-3
SEARCH_STEPS = 8
SLOT_START = 300e-9
SLOT_END = 420e-9


@dataclass(frozen=True)
class Cycle:
    reset: bool = False
    code: int = 31
    known_input: bool = False
    y: int | None = None


MID_CODE = 31

# time zero lies in ph2 of an integration at code 31, with the DAC idle
BEFORE_START = Cycle(code=MID_CODE)

# Trim and gain steps, one integration each: (name, code, known input). They come before the
# reset, because a reset release still pulls vcmi down and moves
# the trim taps by up to 0.5% in its first ph1. The codes lie near the middle of the array
# and alternate about it, so v1 stays within about 2 mV of zero and the integrator's leak moves
# no step by more than 0.2 uV (input-referred). The +4 mV cycles carry codes whose levels lie
# about 2 and 4 mV below the middle.
TRIM_STEPS = [
    ("c31", 31, False),
    ("c32", 32, False),
    ("c30", 30, False),
    ("c34", 34, False),
    ("c27", 27, False),
    ("c23_known", 23, True),
    ("c23", 23, False),
    ("c15_known", 15, True),
]

# The first integration after the operating point reads v1 about 12 uV high, and the LSB weight
# took all of it, so two integrations about the middle come before the trim steps.
SETTLING_CODES = [32, 31]

# One DAC step at code 31 with y = 0, in the first cycle after the reset opens. The DAC moves the
# same caps the other way for y = 1.
DAC_Y = 0


def cycle_plan():
    """Cycles of the run, and the cycle in which each named integration step starts.

    Two settling integrations come first. A reset follows the trim steps, and v1(0) is read in ph1 after it opens. The run ends with
    the DAC step of that cycle.
    """
    cycles = [Cycle(code=code) for code in SETTLING_CODES]
    steps = {}
    for name, code, known in TRIM_STEPS:
        steps[name] = len(cycles)
        cycles.append(Cycle(code=code, known_input=known))
    steps["reset"] = len(cycles)
    cycles.append(Cycle(reset=True, code=MID_CODE))
    steps["release"] = steps["dac"] = len(cycles)
    cycles.append(Cycle(code=MID_CODE, y=DAC_Y))
    return cycles, steps


class RunError(RuntimeError):
    """A block run that gave no trustworthy figure."""


# Deck

def number(value):
    return f"{value:.12g}"


def pwl(points, width=8):
    pairs = [f"{number(time)} {value}" for time, value in points]
    lines = []
    for start in range(0, len(pairs), width):
        lines.append(" ".join(pairs[start:start + width]))
    return "pwl(" + "\n+ ".join(lines) + ")"


def control_wave(initial, values, high="{vdd}", delay=CONTROL_DELAY):
    """Piecewise-linear control that takes each cycle's value at a delay into the cycle."""
    levels = [high if value else "0" for value in [initial, *values]]
    points = [(0.0, levels[0])]
    for cycle in range(len(values)):
        if levels[cycle + 1] != levels[cycle]:
            change = cycle * PERIOD + delay
            points += [(change, levels[cycle]), (change + 0.2e-9, levels[cycle + 1])]
    return pwl(points)


def phase_pulse(rise, fall, active_high=True):
    """Periodic phase with its 50% edges at rise and fall within each cycle.

    A phase whose rise comes after its fall spans the cycle boundary and is high at time zero.
    """
    low, high = ("0", "{vdd}") if active_high else ("{vdd}", "0")
    if rise < fall:
        start, width, first, second = rise, fall - rise, low, high
    else:
        start, width, first, second = fall, rise - fall, high, low
    return (f"pulse({first} {second} {number(start - EDGE / 2)} {number(EDGE)} {number(EDGE)} "
            f"{number(width - EDGE)} {number(PERIOD)})")


def strobe_wave(cycles):
    points = [(0.0, "0")]
    for cycle in range(cycles):
        start = cycle * PERIOD
        points += [(start + PH1_RISE - EDGE / 2, "0"), (start + PH1_RISE + EDGE / 2, "{vdd}"),
                   (start + PH1E_FALL - EDGE / 2, "{vdd}"), (start + PH1E_FALL + EDGE / 2, "0")]
    return pwl(points)


def search_wave():
    """Step size of the comparator search, in volts, over a slot of each cycle."""
    points = [(0.0, "0")]
    for step in range(SEARCH_STEPS):
        size = number(SEARCH_FIRST_STEP / 2 ** step)
        start = step * PERIOD
        points += [(start + SLOT_START, "0"), (start + SLOT_START + EDGE, size),
                   (start + SLOT_END - EDGE, size), (start + SLOT_END, "0")]
    return pwl(points, width=4)


def read_time(cycle):
    return cycle * PERIOD + READ_DELAY


def measurements(cycles, steps):
    """Names and ngspice measure lines of every raw value that the run prints.

    v1 and v2 are read in ph1 of every cycle but the reset, where both integrators hold, and at
    the end of its ph2. The reset takes Ci out of the loop early in its ph1, so the step before it
    can be read only there.
    """
    lines = []
    for cycle in range(len(cycles)):
        if cycles[cycle].reset:
            continue
        for label, at in ((str(cycle), read_time(cycle)), (f"{cycle}_end", cycle * PERIOD + LATE_READ)):
            lines.append((f"v1_{label}", f"meas tran v1_{label} find v1 at={number(at)}"))
            lines.append((f"v2_{label}", f"meas tran v2_{label} find v2 at={number(at)}"))
    at = number(steps["reset"] * PERIOD + LATE_READ)
    lines.append(("ota1_input", f"meas tran ota1_input find ota1_input at={at}"))
    at = number((SEARCH_STEPS - 1) * PERIOD + SLOT_END + 30e-9)
    lines.append(("search_input", f"meas tran search_input find v(vd) at={at}"))
    return lines


def deck(header, netlist):
    cycles, steps = cycle_plan()
    stop = steps["dac"] * PERIOD + LATE_READ + 10e-9
    search_time = SLOT_END - SLOT_START - EDGE

    def control(name, value, delay=CONTROL_DELAY):
        wave = control_wave(value(BEFORE_START), [value(cycle) for cycle in cycles], delay=delay)
        return f"v{name} {name}_src 0 {wave}"

    text = f"""* turnsense model: block runs of one mismatch sample

.include "{header}"
.include "{ROOT / 'benches' / 'models.spice'}"
.include "{ROOT / 'spice' / 'int1.spice'}"
.include "{ROOT / 'spice' / 'int2.spice'}"
.include "{netlist}"

vsupply vdd 0 {{vdd}}
xbias ibias vdd bench_bias
xref vref 0 bench_reference
vknown vinp_src 0 {number(KNOWN_INPUT)}
rknown vinp_src vinp 2
vground vinn_src 0 0
rground vinn_src vinn 2

* blocks in the modulator's order, which sets the order of the mismatch draws
xdiv vref 0 vcmi vcmi2 trimh triml refdiv
xint1 vdd 0 ibias ibias2 vinp vinn vref vcmi trimh triml v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e y short int_reset dac_enable search
+ code0 code1 code2 code3 code4 code5
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int1
xint2 vdd 0 ibias2 v1p v1n vref vcmi2 v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int2
xcomp vdd 0 cinp cinn strobe q qb comp

* bench clocks, 1 ns edges behind {PHASE_RESISTANCE} Ohm
vph1 ph1_src 0 {phase_pulse(PH1_RISE, PH1_FALL)}
vph1b ph1b_src 0 {phase_pulse(PH1_RISE, PH1_FALL, active_high=False)}
vph1e ph1e_src 0 {phase_pulse(PH1_RISE, PH1E_FALL)}
vph2 ph2_src 0 {phase_pulse(PH2_RISE, PH2_FALL)}
vph2b ph2b_src 0 {phase_pulse(PH2_RISE, PH2_FALL, active_high=False)}
vph2e ph2e_src 0 {phase_pulse(PH2_RISE, PH2E_FALL)}
vstrobe strobe_src 0 {strobe_wave(SEARCH_STEPS)}
rph1 ph1_src ph1 {PHASE_RESISTANCE}
rph1b ph1b_src ph1b {PHASE_RESISTANCE}
rph1e ph1e_src ph1e {PHASE_RESISTANCE}
rph2 ph2_src ph2 {PHASE_RESISTANCE}
rph2b ph2b_src ph2b {PHASE_RESISTANCE}
rph2e ph2e_src ph2e {PHASE_RESISTANCE}
rstrobe strobe_src strobe {PHASE_RESISTANCE}

* controls through kit buffers, changed 20 ns into ph1 as the search logic changes them, but
* int_reset in the non-overlap before ph1, as the modulator's retiming flop gives it
{control("int_reset", lambda cycle: cycle.reset, delay=RESET_DELAY)}
{control("short", lambda cycle: not cycle.known_input)}
{control("dac_enable", lambda cycle: cycle.y is not None)}
{control("y", lambda cycle: cycle.y == 1)}
{chr(10).join(control(f"code{bit}", lambda cycle, bit=bit: cycle.code >> bit & 1) for bit in range(6))}
xb_reset int_reset int_reset_src vdd 0 sg13g2_buf_2
xb_short short short_src vdd 0 sg13g2_buf_2
xb_enable dac_enable dac_enable_src vdd 0 sg13g2_buf_2
xb_search search 0 vdd 0 sg13g2_buf_2
xb_y y y_src vdd 0 sg13g2_buf_2
{chr(10).join(f"xb_code{bit} code{bit} code{bit}_src vdd 0 sg13g2_buf_2" for bit in range(6))}

* Comparator search. The comparator's inputs come from the bench, because nothing in the
* modulator can hold v2 at a chosen level. In ph2 of each cycle vd moves against the decision
* latched in ph1, by a step that halves every cycle, so it ends on the input offset.
csearch vd 0 1p
rsearch vd 0 1e15
vsearch step 0 {search_wave()}
bsearch 0 vd i='-1p*sgn(v(q)-v(qb))*v(step)/{number(search_time)}'
bcinp cinp_src 0 v='{COMPARATOR_COMMON_MODE}+0.5*v(vd)'
bcinn cinn_src 0 v='{COMPARATOR_COMMON_MODE}-0.5*v(vd)'
rcinp cinp_src cinp 1k
rcinn cinn_src cinn 1k

* Initial conditions near the settled state, held only for the operating point. Each OTA is
* held in unity gain with its summing nodes about their common-mode tap, each CMFB node where its
* outputs sit at vref and the shorted input plates on their inputs. Without them the capacitive
* nodes start anywhere, and the common-mode loops need some 20 cycles. The comparator's latch is
* left free, because a sink that held q low made the operating point fail, or land with the first
* integrator stuck, in some samples. Its first strobe decides it long before the search starts.
* The holds are 10 mS, because at 1 S the operating point of some samples failed outright.
vhold hold 0 pwl(0 10m 0.2n 0)
bhold1 xint1.sump 0 i='v(hold)*(v(xint1.sump)-v(vcmi)-0.5*(v(v1p)-v(v1n)))'
bhold2 xint1.sumn 0 i='v(hold)*(v(xint1.sumn)-v(vcmi)+0.5*(v(v1p)-v(v1n)))'
bhold3 xint1.xota.cm 0 i='v(hold)*(v(vref)-0.5*(v(v1p)+v(v1n)))'
bhold4 xint1.xsc.bp 0 i='v(hold)*(v(xint1.xsc.bp)-v(vinn))'
bhold5 xint1.xsc.bn 0 i='v(hold)*(v(xint1.xsc.bn)-v(vinn))'
bhold6 xint2.sump 0 i='v(hold)*(v(xint2.sump)-v(vcmi2)-0.5*(v(v2p)-v(v2n)))'
bhold7 xint2.sumn 0 i='v(hold)*(v(xint2.sumn)-v(vcmi2)+0.5*(v(v2p)-v(v2n)))'
bhold8 xint2.xota.cm 0 i='v(hold)*(v(vref)-0.5*(v(v2p)+v(v2n)))'
bhold9 xint2.xsc.bp 0 i='v(hold)*(v(xint2.xsc.bp)-0.5*(v(v1p)+v(v1n)))'
bhold10 xint2.xsc.bn 0 i='v(hold)*(v(xint2.xsc.bn)-0.5*(v(v1p)+v(v1n)))'

.option method=gear reltol=1e-4
.save v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.sump) v(xint1.sumn) v(vd)
.tran 1n {number(stop)} 0 25n

.control
run
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
let ota1_input = v(xint1.sumn)-v(xint1.sump)
{chr(10).join(line for _, line in measurements(cycles, steps))}
{chr(10).join(f"print {name}" for name, _ in measurements(cycles, steps))}
rusage all
quit
.endc
.end
"""
    return text


def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


# ngspice's output

VALUE = re.compile(r"(?P<name>[a-z0-9_]+) = (?P<value>\S+)")


def read_values(text, names):
    """Raw values printed by the run, each exactly once, as a dict."""
    found = {}
    for line in text.splitlines():
        match = VALUE.fullmatch(line.strip())
        if not match or match["name"] not in names:
            continue
        name = match["name"]
        if name in found:
            raise RunError(f"{name} is printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise RunError(f"{name} holds no number: '{match['value']}'") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"the run printed no {missing[0]}" + (f" and {len(missing) - 1} more values" if len(missing) > 1 else ""))
    return found


def check_log(text):
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or line.rstrip().endswith("failed!"):
            raise RunError(f"ngspice reported: {line.strip()}")


# Figures

def carry_steps(weights):
    """Level steps between adjacent codes of a binary array, for codes 0 to 62 into the next."""
    levels = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(2 ** len(weights))]
    return [after - before for before, after in zip(levels, levels[1:])], levels


def trim_figures(weights):
    """Largest adjacent step, and the extreme levels about the middle of codes 31 and 32."""
    steps, levels = carry_steps(weights)
    middle = len(levels) // 2
    centre = (levels[middle - 1] + levels[middle]) / 2
    return max(abs(step) for step in steps), levels[0] - centre, levels[-1] - centre


def line_fit(x, y):
    """Slope and intercept of the least-squares line through the points (x, y)."""
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if count < 3 or spread == 0:
        raise RunError("too few distinct points for a line")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def figures(values):
    """Figures of one sample from the raw values of its run, in printing order."""
    _, steps = cycle_plan()
    known = {name: known_input for name, _, known_input in TRIM_STEPS}

    def read(signal, cycle):
        return values[f"{signal}_{cycle}"]

    def before(name):
        return read("v1", steps[name])

    # Steps run from ph1 to the end of ph2. What ph2e leaves on opening, read from there to the
    # next ph1, is the same every cycle and belongs to the offsets alone.
    def step1(name):
        return read("v1", f"{steps[name]}_end") - before(name)

    def step2(name):
        return read("v2", f"{steps[name]}_end") - read("v2", steps[name])

    def opening(signal):
        cycles = [steps[name] for name, _, _ in TRIM_STEPS]
        jumps = [read(signal, after) - read(signal, f"{cycle}_end") for cycle, after in zip(cycles, cycles[1:])]
        return sum(jumps) / len(jumps)

    opening1 = opening("v1")
    opening2 = opening("v2")

    # a1 from the +4 mV input at code 23, then every level input-referred
    a1 = (step1("c23_known") - step1("c23")) / KNOWN_INPUT
    if not 0.5 < abs(a1) < 8:
        raise RunError(f"a1 came out as {a1:.4g}")

    def level(name):
        return step1(name) / a1 - (KNOWN_INPUT if known.get(name) else 0.0)

    # each weight from two codes that differ in its bit alone; the MSB from the carry at 31 to 32
    weights = [level("c31") - level("c30"), level("c34") - level("c32"), level("c31") - level("c27"),
               level("c31") - level("c23"), level("c31") - level("c15_known")]
    weights.append(level("c32") - level("c31") + sum(weights))
    trim_step, trim_low, trim_high = trim_figures(weights)

    # a2 and the second integrator's offset, from a line through its steps against the v1 it
    # sampled, over the trim steps
    slope, intercept = line_fit([before(name) for name, _, _ in TRIM_STEPS], [step2(name) for name, _, _ in TRIM_STEPS])
    a2 = slope
    if not 0.1 < abs(a2) < 4:
        raise RunError(f"a2 came out as {a2:.4g}")
    int2_level = intercept / a2

    search_input = values["search_input"]
    reach = 2 * SEARCH_FIRST_STEP * (1 - 2 ** -SEARCH_STEPS)
    if abs(search_input) > reach - 2 * SEARCH_FIRST_STEP / 2 ** (SEARCH_STEPS - 1):
        raise RunError(f"the comparator's offset lies at the end of the search's reach ({search_input * 1e3:.4g} mV)")

    # OTA1's offset is the input (inp - inn) it holds in unity gain at the end of the reset, and
    # v1(0) is v1 in ph1 after the reset opens
    result = {
        "ota1_offset_mv": values["ota1_input"] * 1e3,
        "v1_release_mv": before("release") * 1e3,
        "int2_offset_mv": (int2_level + opening2 / a2) * 1e3,
        "comp_offset_mv": search_input * 1e3,
    }
    for bit, weight in enumerate(weights):
        result[f"trim_weight{bit}_uv"] = weight * 1e6
    result["trim_step_uv"] = trim_step * 1e6
    result["trim_low_mv"] = trim_low * 1e3
    result["trim_high_mv"] = trim_high * 1e3
    # the first integrator's own offset, with the array at its middle
    result["int1_offset_mv"] = ((level("c31") + level("c32")) / 2 + opening1 / a1) * 1e3
    result["a1"] = a1
    result["a2"] = a2

    # DAC levels: the input that y = 0 adds, against code 31 with the DAC idle
    dac1 = step1("dac") / a1 - level("c31")
    dac2 = step2("dac") / a2 - before("dac") - int2_level
    result["dac1_mv"] = dac1 * 1e3
    result["dac2_mv"] = dac2 * 1e3
    return result


# Run

def run(folder, header, netlist):
    folder = Path(folder)
    (folder / DECK_FILE).write_text(deck(header, netlist))
    (folder / ".spiceinit").write_text(spiceinit())
    with open(folder / LOG_FILE, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise RunError(f"ngspice ran over {NGSPICE_MINUTES} minutes") from None
    text = (folder / LOG_FILE).read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}, see {folder / LOG_FILE}")
    check_log(text)
    return read_values(text, [name for name, _ in measurements(*cycle_plan())])


def main():
    try:
        folder = counts.run_folder()
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the blocks' netlist")
        result = figures(run(folder, header, netlist))
        result.update(counts.figures(folder))
    except (RunError, counts.CountError) as error:
        print(f"Error: block runs: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
