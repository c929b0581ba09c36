"""Block runs of one mismatch sample: the transistor figures that the model takes.

The blocks are wired as the modulator wires them, with bench phases and controls in place of the
clock generator and the search logic, and the modulator's own retiming flop in the reset path. All
three ngspice sessions of a sample run the same netlist, so they hold the same mismatch draws.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from turnsense import counts, operating_point

ROOT = Path(__file__).resolve().parents[1]
DECK_FILE = counts.DECK_FILE
LOG_FILE = counts.LOG_FILE
NOISE_FILE = "noise.txt"
NGSPICE_MINUTES = 30

PERIOD = 500e-9
CONTROL_DELAY = 20e-9
READ_DELAY = 200e-9
LATE_READ = 480e-9
KNOWN_INPUT = 4e-3
COMPARATOR_COMMON_MODE = 0.6
# 1 kOhm, about the clock generator's own output resistance. Behind 100 Ohm, one mismatch sample at
# slow stopped with a time step too small on a DAC plate at the first phase edge.
PHASE_RESISTANCE = 1000
CONTROL_RESISTANCE = 1000

PHASES = ("ph1", "ph1b", "ph1e", "ph2", "ph2b", "ph2e", "strobe")


@dataclass(frozen=True)
class Edges:
    """50% times of a phase's rising and falling edges within a cycle, and their 0-to-100% ramps."""
    rise: float
    fall: float
    rise_time: float = 1e-9
    fall_time: float = 1e-9

    def high_at_start(self):
        return self.fall < self.rise


# Phase edges within a cycle that only the small-signal runs use, which need the phases' levels at
# time zero and nothing else: ph2 and ph2e span the cycle boundary and are high there.
NOMINAL_TIMING = {
    "ph1": Edges(8e-9, 250e-9),
    "ph1b": Edges(250e-9, 8e-9),
    "ph1e": Edges(8e-9, 248e-9),
    "ph2": Edges(255e-9, 3e-9),
    "ph2b": Edges(3e-9, 255e-9),
    "ph2e": Edges(255e-9, 1e-9),
    "strobe": Edges(8e-9, 248e-9),
}

# Comparator search: a step in ph2 of each cycle, halved every cycle, while the latch holds its
# decision. Eight steps from 5 mV reach +-10 mV and end within 39 uV.
SEARCH_FIRST_STEP = 5e-3
SEARCH_STEPS = 8
SLOT_START = 300e-9
SLOT_END = 420e-9

# Step response of v1: samples every 2 ns over the first 200 ns of ph2 in the DAC step's cycle,
# the whole settling time that the first integrator is allowed
STEP_SAMPLES = 100
STEP_SPACING = 2e-9
# settled: the last 10 ns move v1 by under 0.1% of the step
SETTLED_SAMPLES = 6
SETTLED_SHARE = 1e-3

# OTA1 noise: the fit of white plus flicker over this range of the v1 spectrum
NOISE_FIT = (1.0, 1e6)
CAPACITANCE_FREQUENCY = 1e5
# the load point of the sweep from 1 Hz at one point a decade
LOAD_POINT = round(math.log10(CAPACITANCE_FREQUENCY))


@dataclass(frozen=True)
class Cycle:
    reset: bool = False
    code: int = 31
    known_input: bool = False
    search: bool = False
    y: int | None = None


MID_CODE = 31

# time zero lies in ph2 of an integration at code 31, with the DAC idle
BEFORE_START = Cycle(code=MID_CODE)

# Trim and gain steps, one integration each: (name, code, known input, search). They come before
# the reset, because a reset release still pulls vcmi down and moves the trim taps by up to 0.5%
# in its first ph1. The codes lie near the middle of the array and alternate about it, so v1 stays
# within about 2 mV of zero and the integrator's leak moves no step by more than 0.2 uV
# (input-referred). The +4 mV cycles carry codes whose levels lie about 2 and 4 mV below the
# middle. The half step needs the least accuracy, so it takes the cycle before the reset, in which
# the retiming flop's D input rises.
TRIM_STEPS = [
    ("c31", 31, False, False),
    ("c32", 32, False, False),
    ("c30", 30, False, False),
    ("c34", 34, False, False),
    ("c27", 27, False, False),
    ("c23_known", 23, True, False),
    ("c23", 23, False, False),
    ("c15_known", 15, True, False),
    ("c31_search", 31, False, True),
]

# The summing nodes' common mode starts off its periodic level at the operating point and comes
# back by about half in each cycle, which every step carries. At fast, two integrations ahead left
# the LSB weight 2.6 uV high and four 0.4 uV.
SETTLING_CODES = [32, 31, 32, 31, 32]

# One DAC step at code 31 with y = 0, in the first cycle after the reset opens. The DAC moves the
# same caps the other way for y = 1.
DAC_Y = 0


def cycle_plan():
    """Cycles of the run, and the cycle in which each named integration step starts."""
    cycles = [Cycle(code=code) for code in SETTLING_CODES]
    steps = {}
    for name, code, known, search in TRIM_STEPS:
        steps[name] = len(cycles)
        cycles.append(Cycle(code=code, known_input=known, search=search))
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


def phase_pulse(edges):
    """Periodic phase with its 50% edges where the clock generator puts them."""
    high_at_start = edges.high_at_start()
    first, second = ("{vdd}", "0") if high_at_start else ("0", "{vdd}")
    if high_at_start:
        start, lead, trail = edges.fall - edges.fall_time / 2, edges.fall_time, edges.rise_time
        width = edges.rise - edges.fall - (lead + trail) / 2
    else:
        start, lead, trail = edges.rise - edges.rise_time / 2, edges.rise_time, edges.fall_time
        width = edges.fall - edges.rise - (lead + trail) / 2
    if start < 0 or width <= 0 or lead + width + trail >= PERIOD:
        raise RunError(f"phase edges at {edges.rise * 1e9:.3g} and {edges.fall * 1e9:.3g} ns do not fit a cycle")
    return (f"pulse({first} {second} {number(start)} {number(lead)} {number(trail)} "
            f"{number(width)} {number(PERIOD)})")


def strobe_wave(edges, cycles):
    """The strobe in the first cycles only, where the comparator search needs it."""
    points = [(0.0, "0")]
    for cycle in range(cycles):
        start = cycle * PERIOD
        points += [(start + edges.rise - edges.rise_time / 2, "0"), (start + edges.rise + edges.rise_time / 2, "{vdd}"),
                   (start + edges.fall - edges.fall_time / 2, "{vdd}"), (start + edges.fall + edges.fall_time / 2, "0")]
    return pwl(points)


def search_wave():
    """Step size of the comparator search, in volts, over a slot of each cycle."""
    points = [(0.0, "0")]
    for step in range(SEARCH_STEPS):
        size = number(SEARCH_FIRST_STEP / 2 ** step)
        start = step * PERIOD
        points += [(start + SLOT_START, "0"), (start + SLOT_START + 1e-9, size),
                   (start + SLOT_END - 1e-9, size), (start + SLOT_END, "0")]
    return pwl(points, width=4)


def read_time(cycle):
    return cycle * PERIOD + READ_DELAY


def step_time(steps, timing, sample):
    return steps["dac"] * PERIOD + timing["ph2"].rise + sample * STEP_SPACING


def measurements(cycles, steps, timing=NOMINAL_TIMING, vdd=1.2):
    """Names and ngspice measure lines of every raw value of the transient.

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
    lines.append(("vref_level", f"meas tran vref_level find v(vref) at={number(read_time(steps['reset']))}"))
    for sample in range(STEP_SAMPLES):
        at = number(step_time(steps, timing, sample))
        lines.append((f"step_{sample}", f"meas tran step_{sample} find v1 at={at}"))
    start = number(steps["reset"] * PERIOD + PERIOD / 2)
    lines.append(("reset_open", f"meas tran reset_open when v(reset_q)={number(vdd / 2)} fall=1 from={start}"))
    return lines


SMALL_SIGNAL_VALUES = ["int1_gain", "int2_gain", "vcmi_capacitance", "vinp_capacitance", "vinn_capacitance",
                       *(f"load_{name}" for name in PHASES)]


def netlist(header, cells, timing, loads=False):
    """The blocks of one sample with their bench sources, as the transient and the load run use them."""
    cycles, steps = cycle_plan()
    search_time = SLOT_END - SLOT_START - 2e-9

    # the integrators' reset goes in a cycle ahead, since the retiming flop delays it by one
    reset_ahead = [cycle.reset for cycle in cycles[1:]] + [False]

    def control(name, initial, values, delay=CONTROL_DELAY):
        wave = control_wave(initial, values, delay=delay)
        level = "{vdd}" if initial else "0"
        return f"vcontrol_{name} {name}_src 0 dc {level} {wave}\nrcontrol_{name} {name}_src {name} {CONTROL_RESISTANCE}"

    controls = [
        control("int_reset", cycles[0].reset, reset_ahead),
        control("short", not BEFORE_START.known_input, [not cycle.known_input for cycle in cycles]),
        control("dac_enable", False, [cycle.y is not None for cycle in cycles]),
        control("y", False, [cycle.y == 1 for cycle in cycles]),
        control("search", BEFORE_START.search, [cycle.search for cycle in cycles]),
    ]
    for bit in range(6):
        controls.append(control(f"code{bit}", BEFORE_START.code >> bit & 1, [cycle.code >> bit & 1 for cycle in cycles]))

    phases = []
    for name in PHASES:
        edges = timing[name]
        initial = "{vdd}" if edges.high_at_start() else "0"
        wave = strobe_wave(edges, SEARCH_STEPS) if name == "strobe" else phase_pulse(edges)
        if name == "strobe":
            initial = "0"
        phases.append(f"v{name} {name}_src 0 dc {initial} {wave}\nr{name} {name}_src {name} {PHASE_RESISTANCE}")
        if loads:
            phases.append(f"iload_{name} 0 {name} dc 0 ac 0")

    return f""".include "{header}"
.include "{ROOT / 'benches' / 'models.spice'}"
.include "{ROOT / 'spice' / 'int1.spice'}"
.include "{ROOT / 'spice' / 'int2.spice'}"
.include "{cells}"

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
+ ph1 ph1b ph1e ph2 ph2b ph2e y short reset_q dac_enable search
+ code0 code1 code2 code3 code4 code5
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int1
xint2 vdd 0 ibias2 v1p v1n vref vcmi2 v2p v2n
+ ph1 ph1b ph1e ph2 ph2b ph2e
+ g_in g_inb g_mid g_midb g_rref g_rrefb g_rout g_routb sel_p nsel_p sel_n nsel_n int2
xcomp vdd 0 cinp cinn strobe q qb comp
xreset reset_q ph2b int_reset vdd vdd 0 sg13g2_dfrbpq_2

* bench phases at the clock generator's edge times, behind {PHASE_RESISTANCE} Ohm
{chr(10).join(phases)}

* Controls behind {CONTROL_RESISTANCE} Ohm, changed 20 ns into ph1 as the search logic changes them.
* int_reset goes through the modulator's flop, which moves it to the end of ph2.
{chr(10).join(controls)}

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

* small-signal probes, off in the transient
igain1 0 xint1.sump dc 0 ac 0
igain2 0 xint2.sump dc 0 ac 0
icap_vcmi 0 vcmi dc 0 ac 0
icap_vinp 0 vinp dc 0 ac 0

* Initial conditions near the settled state, held only for the operating point. Each OTA is
* held in unity gain with its summing nodes about their common-mode tap, each CMFB node where its
* outputs sit at vref and the shorted input plates on their inputs. Without them the capacitive
* nodes start anywhere, and the common-mode loops need some 20 cycles. The comparator's latch is
* left free, because a sink that held q low made the operating point fail, or land with the first
* integrator stuck, in some samples. Its first strobe decides it long before the search starts.
* The holds are 10 mS, because at 1 S the operating point of some samples failed outright. The
* same holds make the small-signal runs see each OTA in unity gain through a noiseless path.
vhold hold 0 dc 10m pwl(0 10m 0.2n 0)
vhold_plates hold_plates 0 dc 10m pwl(0 10m 0.2n 0)
bhold1 xint1.sump 0 i='v(hold)*(v(xint1.sump)-v(vcmi)-0.5*(v(v1p)-v(v1n)))'
bhold2 xint1.sumn 0 i='v(hold)*(v(xint1.sumn)-v(vcmi)+0.5*(v(v1p)-v(v1n)))'
bhold3 xint1.xota.cm 0 i='v(hold)*(v(vref)-0.5*(v(v1p)+v(v1n)))'
bhold4 xint1.xsc.bp 0 i='v(hold_plates)*(v(xint1.xsc.bp)-v(vinn))'
bhold5 xint1.xsc.bn 0 i='v(hold_plates)*(v(xint1.xsc.bn)-v(vinn))'
bhold6 xint2.sump 0 i='v(hold)*(v(xint2.sump)-v(vcmi2)-0.5*(v(v2p)-v(v2n)))'
bhold7 xint2.sumn 0 i='v(hold)*(v(xint2.sumn)-v(vcmi2)+0.5*(v(v2p)-v(v2n)))'
bhold8 xint2.xota.cm 0 i='v(hold)*(v(vref)-0.5*(v(v2p)+v(v2n)))'
bhold9 xint2.xsc.bp 0 i='v(hold)*(v(xint2.xsc.bp)-0.5*(v(v1p)+v(v1n)))'
bhold10 xint2.xsc.bn 0 i='v(hold)*(v(xint2.xsc.bn)-0.5*(v(v1p)+v(v1n)))'
bhold11 xreset.net5 0 i='v(hold)*v(xreset.net5)'

* Time points at the step response's samples, so that they are not read by interpolation
vsamples samples 0 {pwl([(step_time(steps, timing, sample), "0") for sample in range(STEP_SAMPLES)])}
rsamples samples 0 1k

* reltol=5e-4, as in the trim testbench, moved the trim weights by at most 0.2 uV and v1 at the
* release by 6 uV against 1e-4, at two thirds of the cost. vntol=1e-5 lets Newton converge on
* sc1's floating DAC plates near vss at the first phase edges, where some samples stopped with a
* time step too small, and moved no v1 reading by more than 0.03 uV.
.option method=gear reltol=5e-4 vntol=1e-5
"""


def alter_levels(levels):
    sources = {name: f"v{name}" if name in PHASES else f"vcontrol_{name}" for name in levels}
    return "\n".join(f"alter @{sources[name]}[dc] = {number(value)}" for name, value in levels.items())


def small_signal_deck(header, cells, vdd):
    """Small-signal runs of the same netlist: phase loads, DC gains, OTA1's noise, sampling capacitance.

    The phases and controls sit at their levels of time zero, ph2 of an integration, where the
    holds close each OTA in unity gain through a noiseless path, so v1's noise is OTA1's own input
    noise up to far beyond the band. The gains come from 1 Hz and the loads on the phases from
    100 kHz of one sweep. In the ph1 state the top plates of Cs1, Cd1 and the trim array of both
    sides hang on vcmi, and Cs1's input plates join vcmi to vinp and vinn, each 2 Ohm from the
    bench's ideal source, so the current that a drive on vcmi sends into them gives Cs1 alone.
    """
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    ph1_state = {"ph1": vdd, "ph1b": 0, "ph1e": vdd, "ph2": 0, "ph2b": vdd, "ph2e": 0, "strobe": 0,
                 "short": 0, "dac_enable": 0, "int_reset": 0}
    loads = "\n".join(f"alter @iload_{name}[acmag] = 1" for name in PHASES)
    unload = "\n".join(f"alter @iload_{name}[acmag] = 0" for name in PHASES)
    load_values = "\n".join(f"let admittance_{name} = 1/v({name})\n"
                             f"let load_{name} = imag(admittance_{name}[{LOAD_POINT}])/{number(omega)}\n"
                             f"print load_{name}" for name in PHASES)
    return f"""* turnsense model: small-signal runs of one mismatch sample

{netlist(header, cells, NOMINAL_TIMING, loads=True)}
.control
save all

* gains at 1 Hz, phase loads at 100 kHz
{loads}
alter @igain1[acmag] = 1
alter @igain2[acmag] = 1
ac dec 1 1 {number(CAPACITANCE_FREQUENCY)}
let gain1 = (v(v1p)-v(v1n))/(v(xint1.sumn)-v(xint1.sump))
let gain2 = (v(v2p)-v(v2n))/(v(xint2.sumn)-v(xint2.sump))
let int1_gain = mag(gain1[0])
let int2_gain = mag(gain2[0])
print int1_gain
print int2_gain
{load_values}
{unload}
alter @igain2[acmag] = 0

* OTA1 noise at v1
noise v(v1p,v1n) igain1 dec 10 {number(NOISE_FIT[0])} 1e7
print onoise_total
setplot previous
wrdata {NOISE_FILE} onoise_spectrum
alter @igain1[acmag] = 0

* Sampling capacitance in ph1. Cs1's input plates sit on the input there, so their holds come
* off, since they would shunt the plates in the small-signal run.
{alter_levels(ph1_state)}
alter @vhold_plates[dc] = 0
alter @icap_vcmi[acmag] = 1
ac lin 1 {number(CAPACITANCE_FREQUENCY)} {number(CAPACITANCE_FREQUENCY)}
let vcmi_capacitance = imag(1/v(vcmi))/{number(omega)}
let vinp_capacitance = imag(v(vinp)/(2*v(vcmi)))/{number(omega)}
let vinn_capacitance = imag(v(vinn)/(2*v(vcmi)))/{number(omega)}
print vcmi_capacitance
print vinp_capacitance
print vinn_capacitance
rusage all
quit
.endc
.end
"""


def deck(header, cells, timing=NOMINAL_TIMING, vdd=1.2):
    cycles, steps = cycle_plan()
    stop = steps["dac"] * PERIOD + LATE_READ + 10e-9
    lines = measurements(cycles, steps, timing, vdd)
    return f"""* turnsense model: block runs of one mismatch sample

{netlist(header, cells, timing)}
.save v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.sump) v(xint1.sumn) v(vd) v(vref) v(reset_q)
.tran 1n {number(stop)} 0 25n

.control
run
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
let ota1_input = v(xint1.sumn)-v(xint1.sump)
{chr(10).join(line for _, line in lines)}
{chr(10).join(f"print {name}" for name, _ in lines)}
rusage all
quit
.endc
.end
"""


def clock_deck(header, cells, loads, vdd):
    """The clock generator alone at the corner, each phase loaded as in the block runs."""
    capacitors = "\n".join(f"cload_{name} {name} 0 {number(loads[name])}" for name in PHASES)
    middle, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    lines = []
    for name in PHASES:
        for edge in ("rise", "fall"):
            lines.append(f"meas tran {name}_{edge} when v({name})={number(middle)} {edge}=1 td={number(PERIOD)}")
            lines.append(f"meas tran {name}_{edge}_low when v({name})={number(low)} {edge}=1 td={number(PERIOD)}")
            lines.append(f"meas tran {name}_{edge}_high when v({name})={number(high)} {edge}=1 td={number(PERIOD)}")
    names = [line.split()[2] for line in lines]
    return f"""* turnsense model: clock generator edges at the corner

.include "{header}"
.include "{ROOT / 'benches' / 'models.spice'}"
.include "{cells}"

vsupply vdd 0 {{vdd}}
xclock clk 0 bench_clock vhigh={{vdd}}
xclk vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe clkgen
{capacitors}

* The run starts from zero with no operating point, which failed at slow for one mismatch sample,
* and reads the second cycle. reltol=1e-3 moved no edge by more than 0.3 ns against 5e-4, at 0.4
* times the cost.
.option method=gear reltol=1e-3
.save v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2b) v(ph2e) v(strobe)
.tran 0.1n {number(1.5 * PERIOD + 40e-9)} 0 5n uic

.control
run
{chr(10).join(lines)}
{chr(10).join(f"print {name}" for name in names)}
rusage all
quit
.endc
.end
""", names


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


def read_noise(path):
    """Frequency and output noise density (V/sqrt(Hz)) from the wrdata file of the noise run."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RunError(f"can't read the noise record {path}: {error.strerror}") from None
    try:
        data = np.array([[float(row[0]), float(row[1])] for row in rows])
    except (ValueError, IndexError):
        raise RunError(f"{path} holds a line that is not a frequency and a density") from None
    if len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise RunError(f"{path} holds no usable noise spectrum")
    return data[:, 0], data[:, 1]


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


def noise_figures(frequency, density):
    """White floor and flicker of OTA1, from S(f) = white^2 + flicker^2 / f over the fit range.

    Each point is weighted by its own level, so the flicker decades count as much as the floor.
    """
    inside = (frequency >= NOISE_FIT[0]) & (frequency <= NOISE_FIT[1])
    if np.count_nonzero(inside) < 10:
        raise RunError("the noise record does not cover its fit range")
    f = frequency[inside]
    power = density[inside] ** 2
    basis = np.column_stack([np.ones_like(f), 1 / f]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker <= 0:
        raise RunError(f"the noise spectrum is not white plus flicker (fit {white:.3g}, {flicker:.3g})")
    return math.sqrt(white), math.sqrt(flicker)


def step_figures(samples, spacing):
    """Slew rate and settling time constant of v1 from its samples through a step.

    The slew rate is the steepest slope between samples. The time constant comes from a line
    through the logarithm of what is left of the step, where that lies between 30% and 0.3%, so the
    last samples must have settled to well within that.
    """
    samples = np.asarray(samples)
    final = samples[-1]
    total = final - samples[0]
    if abs(total) < 1e-3:
        raise RunError(f"the DAC step moved v1 by only {total * 1e3:.3g} mV")
    if abs(final - samples[-SETTLED_SAMPLES]) > SETTLED_SHARE * abs(total):
        raise RunError("v1 has not settled by the end of the DAC step's samples")
    slew = np.max(np.abs(np.diff(samples))) / spacing
    left = (final - samples) / total
    times = np.arange(len(samples)) * spacing
    tail = (left < 0.3) & (left > 3e-3)
    if np.count_nonzero(tail) < 3:
        raise RunError("too few samples in the settling tail of the DAC step")
    slope, _ = np.polyfit(times[tail], np.log(left[tail]), 1)
    if slope >= 0:
        raise RunError("v1 does not settle in the DAC step")
    return slew, -1 / slope


def figures(values):
    """Figures of one sample from the raw values of its transient, in printing order."""
    _, steps = cycle_plan()
    known = {name: known_input for name, _, known_input, _ in TRIM_STEPS}
    measured = [name for name, _, _, _ in TRIM_STEPS]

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
        cycles = [steps[name] for name in measured]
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
    slope, intercept = line_fit([before(name) for name in measured], [step2(name) for name in measured])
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
    result["half_step_uv"] = (level("c31_search") - level("c31")) * 1e6
    # the first integrator's own offset, with the array at its middle
    result["int1_offset_mv"] = ((level("c31") + level("c32")) / 2 + opening1 / a1) * 1e3
    result["a1"] = a1
    result["a2"] = a2

    # DAC levels: the input that y = 0 adds, against code 31 with the DAC idle
    dac1 = step1("dac") / a1 - level("c31")
    dac2 = step2("dac") / a2 - before("dac") - int2_level
    result["dac1_mv"] = dac1 * 1e3
    result["dac2_mv"] = dac2 * 1e3
    result["vref_v"] = values["vref_level"]

    slew, tau = step_figures([values[f"step_{sample}"] for sample in range(STEP_SAMPLES)], STEP_SPACING)
    result["ota1_slew_v_us"] = slew * 1e-6
    result["ota1_tau_ns"] = tau * 1e9
    return result


def small_signal_figures(values, frequency, density):
    """DC gains, OTA1's noise and the sampling capacitance, from the small-signal runs."""
    for name in ("int1_gain", "int2_gain"):
        if values[name] <= 1:
            raise RunError(f"{name} came out as {values[name]:.4g}")
    switched = values["vcmi_capacitance"] / 2
    cs1 = (values["vinp_capacitance"] + values["vinn_capacitance"]) / 2
    if not 0 < cs1 < switched:
        raise RunError(f"the sampling capacitance came out as {cs1 * 1e12:.4g} pF for Cs1 and "
                       f"{switched * 1e12:.4g} pF a side on vcmi")
    white, flicker = noise_figures(frequency, density)
    return {
        "int1_gain_db": 20 * math.log10(values["int1_gain"]),
        "int2_gain_db": 20 * math.log10(values["int2_gain"]),
        "switched1_pf": switched * 1e12,
        "cs1_pf": cs1 * 1e12,
        "ota1_white_nv": white * 1e9,
        "ota1_flicker_nv": flicker * 1e9,
    }


def clock_timing(values):
    """Phase edges within a cycle from the clock generator's second cycle, and the time ph2 integrates."""
    timing = {}
    for name in PHASES:
        ramp = {}
        for edge in ("rise", "fall"):
            low, high = values[f"{name}_{edge}_low"], values[f"{name}_{edge}_high"]
            ramp[edge] = abs(high - low) / 0.8
        timing[name] = Edges(values[f"{name}_rise"] - PERIOD, values[f"{name}_fall"] - PERIOD,
                             ramp["rise"], ramp["fall"])
    for name, edges in timing.items():
        for time in (edges.rise, edges.fall):
            if not 0 < time < PERIOD:
                raise RunError(f"the clock generator's {name} has an edge outside its cycle ({time * 1e9:.4g} ns)")
    return timing


def clock_figures(timing):
    ph1, ph2 = timing["ph1"], timing["ph2"]
    return {
        "gap_after_ph2_ns": (ph1.rise - ph2.fall) * 1e9,
        "gap_after_ph1_ns": (ph2.rise - ph1.fall) * 1e9,
        "integrate_ns": (ph2.fall + PERIOD - ph2.rise) * 1e9,
    }


# Run

def ngspice(folder, text, init, minutes=NGSPICE_MINUTES):
    """One ngspice session in its own folder; its log, checked for errors and the op fallback."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK_FILE).write_text(text)
    (folder / ".spiceinit").write_text(init)
    with open(folder / LOG_FILE, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise RunError(f"ngspice ran over {minutes} minutes in {folder}") from None
    text = (folder / LOG_FILE).read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}, see {folder / LOG_FILE}")
    check_log(text)
    try:
        operating_point.check(folder)
    except operating_point.OperatingPointError as error:
        raise RunError(str(error)) from None
    return text


def run(folder, header, cells, vdd):
    """Every session of one sample; the figures, the clock timing and the summed cost."""
    folder = Path(folder)
    init = spiceinit()
    sessions = {"small": folder / "small", "clock": folder / "clock", "blocks": folder}

    text = ngspice(sessions["small"], small_signal_deck(header, cells, vdd), init)
    small = read_values(text, SMALL_SIGNAL_VALUES)
    loads = {name: small[f"load_{name}"] for name in PHASES}
    for name, value in loads.items():
        if not 1e-15 < value < 1e-10:
            raise RunError(f"the load on {name} came out as {value:.4g} F")

    clock_text, names = clock_deck(header, cells, loads, vdd)
    timing = clock_timing(read_values(ngspice(sessions["clock"], clock_text, init), names))

    cycles, steps = cycle_plan()
    text = ngspice(sessions["blocks"], deck(header, cells, timing, vdd), init)
    values = read_values(text, [name for name, _ in measurements(cycles, steps, timing, vdd)])
    result = figures(values)
    result.update(small_signal_figures(small, *read_noise(sessions["small"] / NOISE_FILE)))
    result.update(clock_figures(timing))
    result["reset_lead_ns"] = ((steps["release"] * PERIOD + timing["ph1"].rise) - values["reset_open"]) * 1e9
    for name in PHASES:
        result[f"load_{name}_ff"] = loads[name] * 1e15
    result.update(cost(sessions.values()))
    return result


def cost(folders):
    """ngspice's counts of every session added up, with each session's MOS."""
    total = {"iterations": 0, "accepted_timepoints": 0, "rejected_timepoints": 0, "device_evaluations": 0}
    for folder in folders:
        session = counts.figures(folder)
        for name in total:
            total[name] += session[name]
    return total


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise RunError("SIGNOFF_VDD must give the corner's supply") from None


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise RunError("SIGNOFF_TEMP must give the corner's temperature") from None


def environment():
    folder = counts.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the blocks' netlist")
    return folder, header, cells, corner_vdd()


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        result = run(*environment())
    except (RunError, counts.CountError) as error:
        print(f"Error: block runs: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
