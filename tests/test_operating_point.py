"""The check that refuses an operating point from ngspice's transient fallback."""

import pytest

from turnsense.operating_point import OperatingPointError, check, main


def write_log(folder, text):
    (folder / "run.log").write_text(text)


def test_source_stepping_passes(tmp_path):
    write_log(tmp_path, "Note: Starting source stepping\nNote: Source stepping completed\n")
    check(tmp_path)


def test_transient_fallback_fails(tmp_path):
    write_log(tmp_path, "Warning: source stepping failed\n Reference value :  0.0Note: Transient op started\n"
              "Note: Transient op finished successfully\n")
    with pytest.raises(OperatingPointError, match="transient fallback"):
        check(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="can't read"):
        check(tmp_path)


def test_main_exits_nonzero(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, "Note: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "transient fallback" in capsys.readouterr().err


def test_main_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1
