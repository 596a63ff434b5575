import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bias_vg_loop", ROOT / "benches/bias_vg_loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

EXTRACTED = """* wk_bias, extracted by Magic
.subckt wk_bias VDDA VSS IBIAS VBN VBP VCN VCP VCASC VG PON PONB VGEN VGENB
X4 VG vin xdrv_xm VG sg13_hv_pmos w=8u l=2u
X18 xdrv_xm vin VG VG sg13_hv_pmos w=8u l=2u
X7 VG xdrv_x VDDA VDDA sg13_hv_pmos w=8u l=0.5u
X9 vin vin xref_vgref xref_vgref sg13_hv_pmos w=0.25u l=4u
Cw1 VG vin 1e-15
.ends wk_bias
"""


def test_sense_devices_move_to_the_new_port():
    lines = bench.open_loop(EXTRACTED, 2).splitlines()
    assert lines[1].endswith(" VGS")
    assert lines[2].split()[1:5] == ["VGS", "vin", "xdrv_xm", "VGS"]
    assert lines[3].split()[1:5] == ["xdrv_xm", "vin", "VGS", "VGS"]
    assert lines[4].split()[1:5] == ["VG", "xdrv_x", "VDDA", "VDDA"]
    assert lines[6].split()[1:3] == ["VG", "vin"]


def test_a_missing_sense_device_fails():
    with pytest.raises(SystemExit):
        bench.open_loop(EXTRACTED, 3)


def test_schematic_sense_devices_are_counted(tmp_path):
    schematic = tmp_path / "wk_bias.spice"
    schematic.write_text("""* wk_bias_vgdrv alone
.subckt wk_bias_vgdrv VDDA VSS VIN VBN VGEN VGENB OUT SENSE
XP1A xm VIN SENSE SENSE sg13_hv_pmos w=8u l=2u
XP1B xm VIN SENSE SENSE sg13_hv_pmos w=8u l=2u
XP2 OUT x VDDA VDDA sg13_hv_pmos w=8u l=0.5u
.ends wk_bias_vgdrv
.subckt other A SENSE
XP9 A A SENSE SENSE sg13_hv_pmos w=1u l=1u
.ends other
""")
    assert bench.schematic_sense_count(schematic) == 2
