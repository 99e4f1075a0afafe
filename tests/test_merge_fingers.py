# ==============================================================================
# test_merge_fingers.py   joined fingers of an extracted netlist
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def joined():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.readlines())


def devices(lines):
    return [line.split() for line in lines if line[:1] in "xX"]


def test_fingers_in_both_orientations_join():
    first = devices(joined())[0]
    assert first[1:6] == ["ifp", "gp", "lop", "vss", "sg13_lv_nmos"]
    parameters = dict(word.split("=") for word in first[6:])
    assert parameters["m"] == "3"
    assert parameters["w"] == "3u"
    # X1 runs from lop to ifp, so its 1.02p source is the joined drain's
    assert merge_fingers.value(parameters["ad"]) == pytest.approx((0.57 + 1.02 + 0.57) / 3 * 1e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(0.57e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx((3.38 + 6.68 + 3.38) / 3 * 1e-6)


def test_other_width_and_defaulted_areas_stay_apart():
    found = devices(joined())
    assert len(found) == 3
    assert dict(word.split("=") for word in found[1][6:])["w"] == "2u"
    assert found[2][0] == "X4"


def test_capacitors_and_subcircuit_lines_pass():
    lines = joined()
    assert lines[0].startswith("*") and lines[1].startswith(".subckt")
    assert [line.split()[0] for line in lines if line[:1] == "C"] == ["Cw0", "Cw1"]
    assert lines[-1].startswith(".ends")


def test_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos w=3u l=0.3u m=2\n"])
