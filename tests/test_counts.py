import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from turnsense.counts import CountError, Netlist, count_mos, figures, read_usage

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST_FILES = ["counts_deck.sp", "counts_cells.spice", "counts_stdcell.spice", "counts_kit.lib",
                 "counts_kit_devices.lib"]

# two pairs of two inverters, a kit inverter and the first of two kit buffers
DECK_MOS = 2 * 2 * 2 + 2 + 4


def run_folder(tmp_path, log="counts_tran.log", edit=None):
    """A run folder as signoff leaves it, with the test deck as run.sp."""
    for name in NETLIST_FILES:
        shutil.copy(CASES / name, tmp_path / name)
    deck = (CASES / "counts_deck.sp").read_text()
    if edit:
        deck = edit(deck)
    (tmp_path / "run.sp").write_text(deck)
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    return tmp_path


# ngspice's counts

def test_transient_run():
    usage = read_usage(CASES / "counts_tran.log")
    assert usage == {"iterations": 118702, "accepted_timepoints": 5650, "rejected_timepoints": 1203}


def test_each_reloaded_circuit_adds_its_last_report():
    usage = read_usage(CASES / "counts_reset.log")
    assert usage == {"iterations": 805 + 241, "accepted_timepoints": 0, "rejected_timepoints": 0}


@pytest.mark.parametrize("name, reason", [
    ("counts_unreported_reset.log", "ran an analysis that no 'rusage all' report follows"),
    ("counts_no_rusage.log", "ran an analysis that no 'rusage all' report follows"),
    ("counts_rerun.log", "ran an analysis that no 'rusage all' report follows"),
    ("counts_truncated.log", "has no 'Accepted timepoints' line"),
    ("counts_garbled.log", "holds no whole number"),
    ("counts_zero.log", "reports no iteration"),
    ("counts_empty.log", "shows no circuit"),
    ("no_such.log", "can't read the log"),
])
def test_bad_logs(name, reason):
    with pytest.raises(CountError, match=re.escape(reason)):
        read_usage(CASES / name)


def test_transient_without_time_points(tmp_path):
    text = (CASES / "counts_tran.log").read_text().replace("Accepted timepoints = 5650", "Accepted timepoints = 0")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(CountError, match="no accepted time point"):
        read_usage(tmp_path / "run.log")


# MOS in the netlist

def test_hierarchy_and_kit_cells(tmp_path):
    netlist = Netlist(run_folder(tmp_path) / "run.sp")
    assert netlist.mos("inverter", "test") == 2
    assert netlist.mos("pair", "test") == 4
    assert netlist.mos("sg13g2_inv_1", "test") == 2
    assert netlist.mos("cap_cmim", "test") == 0
    assert netlist.redefined == ["sg13g2_buf_1"]
    assert netlist.count() == DECK_MOS


def test_multiplier_and_fingers_count_once(tmp_path):
    folder = run_folder(tmp_path, edit=lambda deck: deck.replace("xa a b vdd 0 pair", "xa a b vdd 0 inverter m=8"))
    assert count_mos(folder / "run.sp") == DECK_MOS - 4 + 2


def test_instances_in_control_block_and_after_end_are_ignored(tmp_path):
    def edit(deck):
        deck = deck.replace("run\n", "run\nxghost a b vdd 0 pair\n")
        return deck + "xlate a b vdd 0 pair\n"
    assert count_mos(run_folder(tmp_path, edit=edit) / "run.sp") == DECK_MOS


@pytest.mark.parametrize("edit, reason", [
    (lambda deck: deck.replace("xb b c vdd 0 pair", "xb b c vdd 0 pairs"), "pairs is defined neither"),
    (lambda deck: deck.replace(".include counts_cells.spice", ".include missing.spice"), "missing.spice is not there"),
    (lambda deck: deck.replace(".lib counts_kit.lib mos_tt\n", ""), "cap_cmim is defined neither"),
    (lambda deck: deck.replace(".ends pair", ".ends pair\n.subckt loop a\nxself a loop\n.ends\nxl a loop"),
     "loop instantiates itself"),
    (lambda deck: deck.replace(".ends pair\n", ""), "pair has no .ends"),
    (lambda deck: deck.replace("vsupply", ".if (1)\nxc a b vdd 0 pair\n.endif\nvsupply"), "conditional netlist"),
    (lambda deck: deck.replace("vsupply", "m1 d g s b nmos\nvsupply"), "bare MOS line"),
])
def test_bad_netlists(tmp_path, edit, reason):
    with pytest.raises(CountError, match=re.escape(reason)):
        count_mos(run_folder(tmp_path, edit=edit) / "run.sp")


def test_no_mos(tmp_path):
    def edit(deck):
        return re.sub(r"^x(a|b|buffer|driver) .*\n", "", deck, flags=re.M)
    with pytest.raises(CountError, match="holds no MOS"):
        count_mos(run_folder(tmp_path, edit=edit) / "run.sp")


# the command as the bench runs it

def test_figures(tmp_path):
    assert figures(run_folder(tmp_path)) == {
        "iterations": 118702,
        "accepted_timepoints": 5650,
        "rejected_timepoints": 1203,
        "mos": DECK_MOS,
        "device_evaluations": 118702 * DECK_MOS,
    }


def run_counts(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "turnsense.counts"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure(tmp_path):
    done = run_counts(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "iterations = 118702",
        "accepted_timepoints = 5650",
        "rejected_timepoints = 1203",
        f"mos = {DECK_MOS}",
        f"device_evaluations = {118702 * DECK_MOS}",
    ]


@pytest.mark.parametrize("setup", ["no folder", "no log", "truncated log", "no deck"])
def test_command_fails_with_a_reason(tmp_path, setup):
    folder = None
    if setup == "no log":
        folder = run_folder(tmp_path, log=None)
    elif setup == "truncated log":
        folder = run_folder(tmp_path, log="counts_truncated.log")
    elif setup == "no deck":
        folder = run_folder(tmp_path)
        (folder / "run.sp").unlink()
    done = run_counts(folder)
    assert done.returncode != 0
    assert done.stderr.startswith("Error: counts: ")
    assert "=" not in done.stdout
