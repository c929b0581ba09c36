import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTED = """* pair, extracted
.subckt pair a b g s
X0 a g s s sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 s g a s sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 b g s s sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 a b cap_cmim l=11.4u w=11.4u
Cw0 a b 1.5e-15
.ends pair
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_of_one_device_merge_with_summed_sizes():
    merged = devices(merge_fingers.merge(EXTRACTED.splitlines(keepends=True)))
    first = merged[0]
    assert first[1:6] == ["a", "g", "s", "s", "sg13_lv_pmos"]
    params = dict(word.split("=") for word in first[6:])
    assert params["ng"] == "2"
    assert float(params["w"]) == pytest.approx(20e-6)
    # the second finger's source is the first one's drain
    assert float(params["ad"]) == pytest.approx(3.8e-12)
    assert float(params["as"]) == pytest.approx(5.3e-12)
    assert float(params["pd"]) == pytest.approx(20.76e-6)
    assert params["pre_layout"] == "0"


def test_other_lengths_devices_and_capacitors_pass():
    lines = merge_fingers.merge(EXTRACTED.splitlines(keepends=True))
    merged = devices(lines)
    assert [d[0] for d in merged] == ["X0", "X2", "X3"]
    assert dict(w.split("=") for w in merged[1][6:])["ng"] == "1"
    assert merged[2] == "X3 a b cap_cmim l=11.4u w=11.4u".split()
    assert "Cw0 a b 1.5e-15\n" in lines


def test_a_finger_with_a_multiplier_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g s s sg13_lv_nmos w=1u l=1u m=2\n"])


def test_a_finger_that_names_its_own_ng_gets_it_once():
    lines = ["X0 a g s s sg13_lv_nmos w=1u l=1u ng=1 m=1 ad=1p as=1p pd=1u ps=1u\n",
             "X1 s g a s sg13_lv_nmos w=1u l=1u ng=1 m=1 ad=1p as=1p pd=1u ps=1u\n"]
    words = devices(merge_fingers.merge(lines))[0]
    names = [word.split("=")[0] for word in words[6:]]
    assert names.count("ng") == 1 and "m" not in names
    assert dict(word.split("=") for word in words[6:])["ng"] == "2"


def test_fingers_that_differ_in_another_parameter_are_refused():
    lines = ["X0 a g s s sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u pre_layout=0\n",
             "X1 s g a s sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u pre_layout=1\n"]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)
