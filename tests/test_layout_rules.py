import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from measure.layout_rules import LAYERS, RULES, RuleError, count

ROOT = Path(__file__).resolve().parents[1]


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, name, x0, y0, x1, y1):
        layer = self.layout.layer(*LAYERS[name])
        self.top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

    def nplus(self, x0, y0, x1, y1):
        self.box("activ", x0, y0, x1, y1)

    def tie(self, x0, y0, x1, y1):
        self.box("activ", x0, y0, x1, y1)
        self.box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def clean_case():
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(5, 0, 7, 2)
    case.nplus(0, 15, 2, 19)

    # wide lines at their rules' space
    case.box("metal1", 0, 0, 0.4, 5)
    case.box("metal1", 0.62, 0, 0.78, 5)
    case.box("metal1", 10, 0, 21, 12)
    case.box("metal1", 21.6, 0, 22, 12)
    case.box("metal3", 0, 0, 0.5, 5)
    case.box("metal3", 0.74, 0, 0.94, 5)
    case.box("metal5", 10, 0, 21, 12)
    case.box("metal5", 21.6, 0, 22, 12)
    case.box("topmetal2", 0, 0, 6, 60)
    case.box("topmetal2", 11, 0, 13, 60)
    return case


def test_clean_case_counts_nothing(tmp_path):
    counts = count(clean_case().write(tmp_path / "clean.gds"))
    assert counts == {rule: 0 for rule in RULES}


def test_far_n_plus_area_is_counted(tmp_path):
    case = clean_case()
    case.nplus(25, 0, 27, 2)
    assert count(case.write(tmp_path / "far.gds"))["lu_b"] == 1


def test_far_part_of_a_near_n_plus_area_is_counted(tmp_path):
    # one strip from 5 um to 30 um: its end beyond 20 um is a miss though the strip touches the reach
    case = clean_case()
    case.nplus(1, 5, 1.5, 30)
    assert count(case.write(tmp_path / "strip.gds"))["lu_b"] == 1


def test_n_plus_in_a_well_needs_no_tie(tmp_path):
    case = clean_case()
    case.nplus(40, 0, 42, 2)
    case.box("nwell", 39, -1, 43, 3)
    assert count(case.write(tmp_path / "well.gds"))["lu_b"] == 0


def test_p_plus_in_a_well_is_no_tie(tmp_path):
    case = Case()
    case.box("metal1", 0, 0, 1, 1)
    case.nplus(0, 0, 2, 2)
    case.tie(30, 0, 32, 2)
    case.tie(8, 0, 10, 2)
    case.box("nwell", 7, -1, 11, 3)
    assert count(case.write(tmp_path / "welltie.gds"))["lu_b"] == 1


@pytest.mark.parametrize("rule, layer, wide, space, run, expected", [
    ("m1_e", "metal1", 0.4, 0.2, 2.0, 1),
    ("m1_e", "metal1", 0.4, 0.2, 0.9, 0),
    ("m1_e", "metal1", 0.3, 0.2, 2.0, 0),
    ("mn_e", "metal2", 0.4, 0.22, 2.0, 1),
    ("mn_e", "metal4", 0.39, 0.22, 2.0, 0),
    ("m1_f", "metal1", 10.5, 0.5, 11.0, 1),
    ("m1_f", "metal1", 10.5, 0.5, 9.0, 0),
    ("mn_f", "metal5", 10.5, 0.5, 11.0, 1),
    ("mn_f", "metal3", 9.5, 0.5, 11.0, 0),
    ("tm2_br", "topmetal2", 6.0, 4.0, 55.0, 1),
    ("tm2_br", "topmetal2", 6.0, 4.0, 45.0, 0),
    ("tm2_br", "topmetal2", 5.0, 4.0, 55.0, 0),
])
def test_space_beside_a_wide_line(tmp_path, rule, layer, wide, space, run, expected):
    # a narrow line beside a wide one, both as long as the run
    case = clean_case()
    x0 = 100
    case.box(layer, x0, 100, x0 + wide, 100 + run)
    narrow = 2.0 if layer == "topmetal2" else 0.2
    case.box(layer, x0 + wide + space, 100, x0 + wide + space + narrow, 100 + run)
    counts = count(case.write(tmp_path / "wide.gds"))
    assert counts[rule] == expected
    assert all(value == 0 for name, value in counts.items() if name != rule)


@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_line_on_either_side(tmp_path, wide_left):
    case = clean_case()
    widths = (0.4, 0.16) if wide_left else (0.16, 0.4)
    case.box("metal1", 100, 100, 100 + widths[0], 102)
    x = 100 + widths[0] + 0.2
    case.box("metal1", x, 100, x + widths[1], 102)
    assert count(case.write(tmp_path / "sides.gds"))["m1_e"] == 1


def test_two_narrow_neighbours_are_two_misses(tmp_path):
    case = clean_case()
    case.box("metal1", 100, 100, 100.4, 102)
    case.box("metal1", 99.64, 100, 99.8, 102)
    case.box("metal1", 100.6, 100, 100.76, 102)
    assert count(case.write(tmp_path / "pair.gds"))["m1_e"] == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError):
        count(tmp_path / "absent.gds")
    result = subprocess.run([sys.executable, "-m", "measure.layout_rules", str(tmp_path / "absent.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(RuleError):
        count(path)


def test_cell_with_nothing_drawn_fails(tmp_path):
    case = Case()
    case.box("metal2", 0, 0, 1, 1)
    with pytest.raises(RuleError):
        count(case.write(tmp_path / "bare.gds"))


@pytest.mark.parametrize("subcircuit, returncode", [("case", 0), ("other", 1)])
def test_gds_must_hold_the_extracted_cell(tmp_path, subcircuit, returncode):
    gds = clean_case().write(tmp_path / "clean.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.subckt {subcircuit} A B\n.ends {subcircuit}\n")
    result = subprocess.run([sys.executable, "-m", "measure.layout_rules", str(gds), "--netlist", str(netlist)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == returncode
    assert ("lu_b = 0" in result.stdout) == (returncode == 0)
