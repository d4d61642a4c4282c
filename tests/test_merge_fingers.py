import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

CELL = """* cell, extracted by Magic
.subckt cell vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.77 pd=26.29 as=7.54 ps=52.58 w=26 l=0.25
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=3.77 pd=26.29 as=7.54 ps=52.58 w=26 l=0.25
X2 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=4 as=3 ps=5 w=13 l=0.25
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=23 l=0.35
X4 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
Cw0 in out 2.5e-15
Cw1 out vss 1.25e-14
.ends cell
"""


def devices(text):
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "fet" in line:
            values = dict(token.split("=") for token in tokens[6:])
            found.append((tuple(tokens[1:6]), {name: float(value) for name, value in values.items()}))
    return found


def device(text, nets, width):
    matches = [values for found, values in devices(text) if found == nets and values["w"] == pytest.approx(width)]
    assert len(matches) == 1
    return matches[0]


DRIVER = ("out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt")


def test_parallel_fingers_become_one_device():
    driver = device(merge_fingers.merge(CELL), DRIVER, 52)
    assert driver["nf"] == 2
    assert driver["l"] == pytest.approx(0.25)


def test_a_finger_drawn_the_other_way_round_keeps_its_areas_by_terminal():
    # X1 has its drain on vss, so its as and ad change places as it joins X0
    driver = device(merge_fingers.merge(CELL), DRIVER, 52)
    assert driver["ad"] == pytest.approx(3.77 + 7.54)
    assert driver["as"] == pytest.approx(7.54 + 3.77)
    assert driver["pd"] == pytest.approx(26.29 + 52.58)


def test_other_finger_widths_and_nets_stay_apart():
    merged = merge_fingers.merge(CELL)
    assert len(devices(merged)) == 3
    assert device(merged, DRIVER, 13)["nf"] == 1
    assert device(merged, ("out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"), 23)["nf"] == 1


def test_capacitors_and_other_devices_are_kept():
    merged = merge_fingers.merge(CELL)
    assert "Cw0 in out 2.5e-15" in merged
    assert "Cw1 out vss 1.25e-14" in merged
    assert "X4 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17" in merged
    assert merged.splitlines()[1] == ".subckt cell vdd vss in out"
    assert merged.rstrip().endswith(".ends cell")


def test_missing_width_fails():
    garbled = CELL.replace("w=23 l=0.35", "l=0.35")
    with pytest.raises(merge_fingers.MergeError, match="w missing"):
        merge_fingers.merge(garbled)


def test_non_numeric_size_fails():
    garbled = CELL.replace("w=13", "w=thirteen")
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.merge(garbled)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge_fingers.MergeError, match="exactly one subcircuit"):
        merge_fingers.merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["--out", str(tmp_path), str(tmp_path / "absent.spice")]) == 1
