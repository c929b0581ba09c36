import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from turnsense import block_runs
from turnsense.block_runs import RunError, check_log, cycle_plan, figures, measurements, read_values, trim_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
UNIT = 248.8e-6


def units(*values):
    return [value * UNIT for value in values]


# largest adjacent step and extreme levels

@pytest.mark.parametrize("weights, step, low, high", [
    (units(1, 2, 4, 8, 16, 32), 1, -31.5, 31.5),
    (units(-1, -2, -4, -8, -16, -32), 1, 31.5, -31.5),
    # the carry into the MSB is the largest step, 40 - 31
    (units(1, 2, 4, 8, 16, 40), 9, -35.5, 35.5),
    (units(-1, -2, -4, -8, -16, -40), 9, 35.5, -35.5),
    # the LSB's own step is the largest
    (units(3, 4, 8, 16, 32, 64), 3, -63.5, 63.5),
    # a light MSB: the level falls by 11 units at the carry from 31 to 32
    (units(1, 2, 4, 8, 16, 20), 11, -25.5, 25.5),
    # a heavy middle bit: +5 at its own carry, -3 at the two above
    (units(1, 2, 4, 12, 16, 32), 5, -33.5, 33.5),
])
def test_trim_figures(weights, step, low, high):
    assert trim_figures(weights) == pytest.approx((step * UNIT, low * UNIT, high * UNIT), abs=1e-12)


def test_every_carry_is_a_step():
    steps, levels = block_runs.carry_steps(units(1, 2, 4, 8, 16, 32))
    assert len(steps) == 63 and len(levels) == 64
    assert steps == pytest.approx([UNIT] * 63)


# figures from the raw values of a run

TRUE = {
    "a1": 1.9975,
    "a2": 0.4993,
    "weights": units(0.98, 2.01, 3.97, 8.05, 15.9, 32.2),
    "level0": -7.83e-3,
    "int2_offset": 0.21e-3,
    "opening1": 3.1e-6,
    "opening2": -1.7e-6,
    "dac1": 99.8e-3,
    "dac2": 399.1e-3,
    "v1_release": 0.37e-3,
    "ota1_input": -0.15e-3,
    "search_input": -0.82e-3,
}


def raw_values(true=TRUE):
    """Raw values of a run of ideal integrators with the given gains, levels and offsets.

    The second integrator's offset is split between its step in ph2 and what ph2e leaves on
    opening, as is the first integrator's level.
    """
    cycles, steps = cycle_plan()
    values = {}
    v1, v2 = 0.3e-3, -0.1e-3
    for index, cycle in enumerate(cycles):
        if cycle.reset:
            v1, v2 = true["v1_release"], 0.05e-3
            continue
        values[f"v1_{index}"] = v1
        values[f"v2_{index}"] = v2
        level = true["level0"] + sum(weight for bit, weight in enumerate(true["weights"]) if cycle.code >> bit & 1)
        known = block_runs.KNOWN_INPUT if cycle.known_input else 0.0
        dac = cycle.y is not None
        in_ph2 = true["int2_offset"] - true["opening2"] / true["a2"]
        v1, v2 = (v1 + true["a1"] * (known + level + (true["dac1"] if dac else 0.0)) - true["opening1"],
                  v2 + true["a2"] * (v1 + in_ph2 + (true["dac2"] if dac else 0.0)))
        values[f"v1_{index}_end"] = v1
        values[f"v2_{index}_end"] = v2
        v1 += true["opening1"]
        v2 += true["opening2"]
    values["ota1_input"] = true["ota1_input"]
    values["search_input"] = true["search_input"]
    return values


def test_figures_of_ideal_integrators():
    result = figures(raw_values())
    weights = TRUE["weights"]
    step, low, high = trim_figures(weights)
    level31 = TRUE["level0"] + sum(weights[:5])
    level32 = TRUE["level0"] + weights[5]
    expected = {
        "ota1_offset_mv": -0.15,
        "v1_release_mv": 0.37,
        "int2_offset_mv": 0.21,
        "comp_offset_mv": -0.82,
        **{f"trim_weight{bit}_uv": weight * 1e6 for bit, weight in enumerate(weights)},
        "trim_step_uv": step * 1e6,
        "trim_low_mv": low * 1e3,
        "trim_high_mv": high * 1e3,
        "int1_offset_mv": (level31 + level32) / 2 * 1e3,
        "a1": TRUE["a1"],
        "a2": TRUE["a2"],
        "dac1_mv": 99.8,
        "dac2_mv": 399.1,
    }
    assert list(result) == list(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-9, abs=1e-9), name


def test_weights_that_move_the_largest_step():
    true = dict(TRUE, weights=units(1, 2, 4, 8, 16, 40))
    assert figures(raw_values(true))["trim_step_uv"] == pytest.approx(9 * UNIT * 1e6)


@pytest.mark.parametrize("name, value, reason", [
    ("search_input", 9.99e-3, "end of the search's reach"),
    ("search_input", -9.99e-3, "end of the search's reach"),
    (f"v1_{cycle_plan()[1]['c23_known']}", 0.2, "a1 came out as"),
])
def test_implausible_values(name, value, reason):
    values = raw_values()
    values[name] = value
    with pytest.raises(RunError, match=reason):
        figures(values)


# ngspice's output

def names():
    return [name for name, _ in measurements(*cycle_plan())]


def log_text(values):
    """A log as ngspice writes it: the measure lines, then the printed values and the counts."""
    lines = ["Note: No compatibility mode selected!", "", "Circuit: * turnsense model: block runs of one mismatch sample", ""]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    lines += [f"{name} = {value:.9e}" for name, value in values.items()]
    lines += ["Total iterations = 17818", "Transient iterations = 17394", "Accepted timepoints = 3738",
              "Rejected timepoints = 1105", "Total analysis time (seconds) = 41.2"]
    return "\n".join(lines) + "\n"


def test_complete_log():
    values = raw_values()
    found = read_values(log_text(values), names())
    assert found == pytest.approx(values, rel=1e-8, abs=1e-15)


def test_truncated_log():
    text = log_text(raw_values())
    with pytest.raises(RunError, match="the run printed no"):
        read_values(text[:text.index("v1_5 = ")], names())


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("v1_3 = ", "v1_3 = x", 1), "holds no number"),
    (lambda text: text.replace("v2_4 = ", "v2_4 = nan", 1), "holds no number|not finite"),
    (lambda text: text + "search_input = 1.0e-04\n", "printed twice"),
])
def test_garbled_log(edit, reason):
    with pytest.raises(RunError, match=reason):
        read_values(edit(log_text(raw_values())), names())


@pytest.mark.parametrize("line", ["Error: measure  v1_3  find(AT) : out of interval",
                                  " meas tran v1_3 find v1 at=1.7e-06 failed!"])
def test_reported_errors(line):
    with pytest.raises(RunError, match="ngspice reported"):
        check_log(log_text(raw_values()) + line + "\n")


def test_deck_prints_every_measure():
    text = block_runs.deck("header.spice", "cells.spice")
    for name in names():
        assert f"meas tran {name} " in text
        assert f"\nprint {name}\n" in text
    assert text.index("rusage all") < text.index("quit")
    assert '.include "header.spice"' in text and '.include "cells.spice"' in text


# the command, with a stand-in for ngspice that replays a log

BLOCKS = ["ota1", "sc1", "trim", "ota2", "sc2", "comp"]
MOS = len(BLOCKS) + 11 * 4


def command_folder(tmp_path, log, status=0):
    """A run folder, kit header and netlist for the command, and an ngspice that prints the given log."""
    for name in ("counts_kit.lib", "counts_kit_devices.lib"):
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "stdcell.spice").write_text(
        ".subckt sg13g2_buf_2 X A VDD VSS\n"
        "XN0 net1 A VSS VSS sg13_lv_nmos w=640n l=130n\nXN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130n ng=2\n"
        "XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130n ng=2\nXP0 net1 A VDD VDD sg13_lv_pmos w=1u l=130n\n.ends\n")
    (tmp_path / "header.spice").write_text(f".lib {tmp_path / 'counts_kit.lib'} mos_tt\n.include {tmp_path / 'stdcell.spice'}\n")
    blocks = "".join(f".subckt {name} a b\nxm a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n" for name in BLOCKS)
    (tmp_path / "cells.spice").write_text(blocks + ".subckt refdiv a b\nxc a b cap_cmim w=1u l=1u\n.ends\n")

    (tmp_path / "replay.log").write_text(log)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(f"#!/bin/sh\ncat '{tmp_path / 'replay.log'}'\nexit {status}\n")
    ngspice.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    return run


def run_command(tmp_path, run, header=True):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(run),
                       PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    if not header:
        environment.pop("SIGNOFF_HEADER")
    return subprocess.run([sys.executable, "-m", "turnsense.block_runs"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure(tmp_path):
    run = command_folder(tmp_path, log_text(raw_values()))
    done = run_command(tmp_path, run)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == list(figures(raw_values())) + [
        "iterations", "accepted_timepoints", "rejected_timepoints", "mos", "device_evaluations"]
    assert float(printed["a1"]) == pytest.approx(TRUE["a1"], rel=1e-5)
    assert printed["mos"] == str(MOS)
    assert printed["device_evaluations"] == str(17818 * MOS)
    assert "set num_threads=1" in (run / ".spiceinit").read_text()


@pytest.mark.parametrize("setup", ["truncated", "garbled", "ngspice failed", "no rusage", "no header"])
def test_command_fails_with_a_reason(tmp_path, setup):
    text = log_text(raw_values())
    status = 0
    if setup == "truncated":
        text = text[:len(text) // 2]
    elif setup == "garbled":
        text = text.replace("v2_7 = ", "v2_7 = 1.2.3")
    elif setup == "ngspice failed":
        status = 1
    elif setup == "no rusage":
        text = text[:text.index("Total iterations")]
    run = command_folder(tmp_path, text, status)
    done = run_command(tmp_path, run, header=setup != "no header")
    assert done.returncode != 0
    assert done.stderr.startswith("Error: block runs: ")
    assert "=" not in done.stdout
