import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from netlist import flatten

TOP = """.subckt top A B VSS
XN1 A G VSS VSS sg13_hv_nmos w=2u l=0.5u $ a comment
XS1 A B mid VSS leaf
Cw_A A VSS 5f
.ends top
"""

LEAF = """* second file
.subckt leaf P Q N VSS
XP1 P N Q VSS sg13_hv_nmos w=1u
+ l=1u
XC1 N VSS cap_cmim w=5u l=5u
XP2 inner P VSS VSS sg13_hv_nmos w=1u l=1u
.ends leaf
"""


def write(tmp_path, top=TOP, leaf=LEAF):
    paths = [tmp_path / "top.spice", tmp_path / "leaf.spice"]
    paths[0].write_text(top)
    paths[1].write_text(leaf)
    return paths


def test_flattened_names_nets_and_sizes(tmp_path):
    ports, devices = flatten(write(tmp_path), "top")
    assert ports == ["A", "B", "VSS"]
    by_name = {device.name: device for device in devices}
    assert sorted(by_name) == ["XN1", "XS1.XC1", "XS1.XP1", "XS1.XP2"]
    assert by_name["XN1"].nets == ["A", "G", "VSS", "VSS"]
    assert by_name["XS1.XP1"].nets == ["A", "mid", "B", "VSS"]
    assert by_name["XS1.XP1"].size("l") == pytest.approx(1.0)
    assert by_name["XS1.XC1"].nets == ["mid", "VSS"]
    assert by_name["XS1.XP2"].nets == ["XS1_inner", "A", "VSS", "VSS"]


def test_multiplier_is_refused(tmp_path):
    with pytest.raises(ValueError, match="m="):
        flatten(write(tmp_path, top=TOP.replace("l=0.5u", "l=0.5u m=2")), "top")


def test_unknown_model_is_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown model"):
        flatten(write(tmp_path, top=TOP.replace("sg13_hv_nmos", "nfet_made_up")), "top")


def test_port_count_mismatch_is_refused(tmp_path):
    with pytest.raises(ValueError, match="ports"):
        flatten(write(tmp_path, top=TOP.replace("XS1 A B mid VSS leaf", "XS1 A B mid leaf")), "top")
