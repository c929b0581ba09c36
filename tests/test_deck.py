import os
from pathlib import Path

import pytest

from turnsense import deck
from turnsense.deck import DeckError, flatten, printed, run, write

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT_LINE = '.include "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"'


# project includes

def test_project_includes_are_written_in_place():
    lines = flatten(CASES / "deck_top.sp").splitlines()
    assert lines == [
        "* deck test: top level",
        "* deck test: middle",
        "* deck test: leaf",
        f'.model search_logic d_cosim simulation="{ROOT}/build/cosim/search.so"',
        "cleaf b 0 1p",
        "rmiddle a b 1k",
        KIT_LINE,
        "vsupply vdd 0 1.2",
        ".end",
    ]


def test_root_is_the_checkout():
    assert deck.ROOT == ROOT
    assert "$ROOT" not in flatten(CASES / "deck_top.sp")


def test_include_outside_the_project_is_kept(tmp_path):
    # a deck outside the project is read, but its includes are not the project's
    (tmp_path / "other.spice").write_text("rother a 0 1\n")
    source = tmp_path / "bench.sp"
    source.write_text(f"* outside\n.include other.spice\n.include {CASES / 'deck_leaf.spice'}\n")
    assert flatten(source).splitlines() == [
        "* outside",
        ".include other.spice",
        "* deck test: leaf",
        f'.model search_logic d_cosim simulation="{ROOT}/build/cosim/search.so"',
        "cleaf b 0 1p",
    ]


@pytest.mark.parametrize("name", ["deck_self.sp", "deck_loop_a.spice"])
def test_file_that_includes_itself_fails(name):
    with pytest.raises(DeckError, match="includes itself"):
        flatten(CASES / name)


@pytest.mark.parametrize("name", ["deck_missing.sp", "deck_nowhere.sp"])
def test_missing_file_fails(name):
    with pytest.raises(DeckError, match="can't read .*deck_no"):
        flatten(CASES / name)


# run.sp

def test_write_puts_the_title_first(tmp_path):
    text = write(tmp_path, CASES / "deck_top.sp", "/kit/header.spice", "/run/cells.spice")
    assert (tmp_path / "run.sp").read_text() == text
    lines = text.splitlines()
    assert lines[:3] == ["* deck test: top level", '.include "/kit/header.spice"', '.include "/run/cells.spice"']
    assert lines[3:] == flatten(CASES / "deck_top.sp").splitlines()[1:]


# printed values

LOG = """Circuit: * deck test: top level

int1_headroom_mv    =  1.234560e+02
analog_power_uw = 5.000000e+01 at= 3.000000e-06
Total iterations = 1200
v1_swing_mv = -4.250000e+02
int1_headroom_mv = 1.234560e+02
"""


def test_meas_and_print_lines_are_read():
    assert printed(LOG, ["int1_headroom_mv", "analog_power_uw", "v1_swing_mv"]) == {
        "int1_headroom_mv": 123.456, "analog_power_uw": 50.0, "v1_swing_mv": -425.0}


def test_other_names_are_left_alone():
    assert printed(LOG + "v2_swing_mv = failed\n", ["analog_power_uw"]) == {"analog_power_uw": 50.0}


def test_missing_name_fails():
    with pytest.raises(DeckError, match="printed no v2_swing_mv"):
        printed(LOG, ["int1_headroom_mv", "v2_swing_mv"])


@pytest.mark.parametrize("line", ["v2_swing_mv = failed", "v2_swing_mv = 1.2.3", "v2_swing_mv =  x1e-3"])
def test_value_that_is_not_a_number_fails(line):
    with pytest.raises(DeckError, match="v2_swing_mv holds no number"):
        printed(LOG + line + "\n", ["v2_swing_mv"])


def test_name_printed_twice_with_different_values_fails():
    with pytest.raises(DeckError, match="printed twice"):
        printed(LOG + "v1_swing_mv = -4.250001e+02\n", ["v1_swing_mv"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(value):
    with pytest.raises(DeckError):
        printed(LOG + f"v2_swing_mv = {value}\n", ["v2_swing_mv"])


# run, with a stand-in for ngspice that prints a log and exits with a given status

def stand_in(tmp_path, log, status=0):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (tmp_path / "replay.log").write_text(log)
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(f"#!/bin/sh\ncat '{tmp_path / 'replay.log'}'\nexit {status}\n")
    ngspice.chmod(0o755)
    return f"{bin_folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("log, status, reason", [
    ("Error: no such vector v1\n", 0, "ngspice reported"),
    ("Note: Transient op started\n", 0, "transient fallback"),
    ("x = 1\n", 1, "exited with 1"),
])
def test_run_fails_on_a_bad_session(tmp_path, monkeypatch, log, status, reason):
    monkeypatch.setenv("PATH", stand_in(tmp_path, log, status))
    with pytest.raises(DeckError, match=reason):
        run(tmp_path / "run", CASES / "deck_top.sp", "header.spice", "cells.spice", 1)


def test_run_returns_the_log_and_writes_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, "x = 1\n"))
    assert run(tmp_path / "run", CASES / "deck_top.sp", "header.spice", "cells.spice", 1) == "x = 1\n"
    text = (tmp_path / "run" / "run.sp").read_text()
    assert '.include "header.spice"' in text and "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
