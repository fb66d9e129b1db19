import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FINGER = "X{name} {drain} g {source} vee sg13_hv_nmos w=1u l=0.5u ad=0.3p as=0.2p pd=2.6u ps=2u"


def test_parallel_fingers_merge_and_keep_their_drain_side():
    lines = [".subckt cell a b g vee",
             FINGER.format(name=1, drain="a", source="b"),
             FINGER.format(name=2, drain="b", source="a"),
             ".ends"]
    merged = merge_fingers.merge(lines)
    assert merged[0] == ".subckt cell a b g vee" and merged[-1] == ".ends"
    assert len(merged) == 3
    device = merged[1].split()
    assert device[:6] == ["X1", "a", "g", "b", "vee", "sg13_hv_nmos"]
    params = dict(field.split("=") for field in device[6:])
    assert params["w"] == "2u" and params["ng"] == "2" and params["l"] == "0.5u"
    # the second finger's source side is a, so its as adds to the drain area of a
    assert params["ad"] == "0.5p" and params["as"] == "0.5p"
    assert params["pd"] == "4.6u" and params["ps"] == "4.6u"


def test_fingers_on_other_nets_stay_apart():
    lines = [FINGER.format(name=1, drain="a", source="b"), FINGER.format(name=2, drain="a", source="c")]
    assert len(merge_fingers.merge(lines)) == 2


def test_a_device_with_fingers_already_merged_is_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merge([FINGER.format(name=1, drain="a", source="b") + " ng=2"])


@pytest.mark.parametrize("line, dummy", [
    ("X131 vee vee vee vee npn13g2 nx=2", True),
    ("X7 pkp pkp pkp pkp sg13_lv_pmos w=10u l=0.4u ad=1p as=1p pd=4u ps=4u", True),
    ("X0 vee vee vee rppd l=7.7u w=1u b=0", True),
    ("X2 col vee vee vee npn13g2 nx=1", False),
    ("X3 a g a vee sg13_hv_nmos w=1u l=1u", False),
    ("Cw0 vee vee 1e-15", False),
])
def test_shorted_dummies_are_found(line, dummy):
    assert merge_fingers.shorted(line) is dummy
