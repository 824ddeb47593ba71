import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rule_check.py"
sys.path.insert(0, str(SCRIPT.parent))
import rule_check  # noqa: E402

# layer numbers typed in from the kit's sg13g2.lyp, not taken from the script
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path, capsys, *options):
    code = rule_check.main([str(path), *options])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, output


def tie(x0, y0, x1, y1, contact=True):
    shapes = [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]
    if contact:
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        shapes.append((CONT, (xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)))
    return shapes


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def lines(layer, width, space, length, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, length, width + space + other_width))]


def places(output, rule):
    found = re.findall(rf"^{re.escape(rule)} at \(([-\d.]+), ([-\d.]+)\) um", output, re.M)
    return [(float(x), float(y)) for x, y in found]


# LU.b

def test_nplus_19um_from_tie_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", tie(-5, 0, 0, 2) + nplus(10, 0, 19, 2))
    code, figures, _ = check(gds, capsys)
    assert code == 0
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_nplus_shapes"] == 1
    assert figures["lu_b_substrate_ties"] == 1
    assert figures["lu_b_worst_distance_um"] == pytest.approx(19.0, abs=0.003)


def test_nplus_reaching_21um_fails_at_its_far_edge(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", tie(-5, 0, 0, 2) + nplus(15, 0, 21, 2))
    code, figures, output = check(gds, capsys)
    assert code == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_distance_um"] == pytest.approx(21.0, abs=0.003)
    [(x, y)] = places(output, "LU.b")
    assert x == pytest.approx(20.5, abs=0.01) and y == pytest.approx(1.0, abs=0.01)


def test_lu_b_distance_is_euclidean(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0, 2, 2) + nplus(13, 13, 14, 14))
    code, figures, _ = check(gds, capsys)
    assert code == 0
    assert figures["lu_b_worst_distance_um"] == pytest.approx(12 * 2**0.5, abs=0.003)


def test_nearest_of_two_ties_counts(tmp_path, capsys):
    shapes = tie(-5, 0, 0, 2) + tie(40, 0, 45, 2) + nplus(10, 0, 30, 2)
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert code == 0
    assert figures["lu_b_substrate_ties"] == 2
    assert figures["lu_b_worst_distance_um"] == pytest.approx(20.0, abs=0.003)


def test_uncontacted_tap_is_no_tie(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", tie(-5, 0, 0, 2, contact=False) + nplus(3, 0, 5, 2))
    code, figures, _ = check(gds, capsys)
    assert code == 1
    assert figures["lu_b_substrate_ties"] == 0
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_distance_um"] == float("inf")


def test_tap_inside_nwell_is_no_tie(tmp_path, capsys):
    shapes = tie(-5, 0, 0, 2) + [(NWELL, (-6, -1, 1, 3))] + nplus(3, 0, 5, 2)
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert figures["lu_b_substrate_ties"] == 0


def test_only_nplus_in_pwell_is_checked(tmp_path, capsys):
    shapes = tie(-5, 0, 0, 2) + nplus(3, 0, 5, 2)
    shapes += nplus(100, 0, 102, 2) + [(NWELL, (99, -1, 103, 3))]
    shapes += nplus(200, 0, 202, 2) + [(PWELL_BLOCK, (199, -1, 203, 3))]
    shapes += [(ACTIV, (300, 0, 302, 2)), (PSD, (299, -1, 303, 3))]
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert code == 0
    assert figures["lu_b_nplus_shapes"] == 1
    assert figures["lu_b_worst_distance_um"] == pytest.approx(5.0, abs=0.003)


def test_nplus_in_a_subcell_is_checked(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("device")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 2))
    for layer, box in tie(-5, 0, 0, 2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(19, 0))))
    gds = tmp_path / "a.gds"
    layout.write(str(gds))
    code, figures, _ = check(gds, capsys, "--cell", "top")
    assert code == 1
    assert figures["lu_b_worst_distance_um"] == pytest.approx(21.0, abs=0.003)


# wide-metal spacing

def test_wide_metal2_lines_at_0p25_pass(tmp_path, capsys):
    code, figures, _ = check(write_gds(tmp_path / "a.gds", lines(METAL2, 0.5, 0.25, 20)), capsys)
    assert code == 0
    assert figures["wide_space_violations"] == 0


def test_wide_metal2_lines_at_0p23_fail(tmp_path, capsys):
    code, figures, output = check(write_gds(tmp_path / "a.gds", lines(METAL2, 0.5, 0.23, 20)), capsys)
    assert code == 1
    assert figures["m2_e_violations"] == 1
    assert figures["wide_space_violations"] == 1
    [(x, y)] = places(output, "M2.e")
    assert x == pytest.approx(10.0, abs=0.01) and y == pytest.approx(0.615, abs=0.01)
    assert "space 0.230 um over a run of 20.000 um" in output


@pytest.mark.parametrize("space, failures", [(0.59, 1), (0.61, 0)])
def test_very_wide_metal2_lines(tmp_path, capsys, space, failures):
    code, figures, _ = check(write_gds(tmp_path / "a.gds", lines(METAL2, 12, space, 20)), capsys)
    assert figures["m2_f_violations"] == failures
    assert figures["m2_e_violations"] == 0
    assert code == failures


def test_narrow_beside_wide_takes_the_wide_rule(tmp_path, capsys):
    code, figures, _ = check(write_gds(tmp_path / "a.gds", lines(METAL2, 0.5, 0.23, 5, other_width=0.2)), capsys)
    assert code == 1
    assert figures["m2_e_violations"] == 1


def test_two_narrow_lines_are_not_checked(tmp_path, capsys):
    code, figures, _ = check(write_gds(tmp_path / "a.gds", lines(METAL2, 0.2, 0.23, 20)), capsys)
    assert code == 0
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("length, failures", [(0.9, 0), (1.1, 1)])
def test_run_limit(tmp_path, capsys, length, failures):
    shapes = [(METAL2, (0, 0, 20, 0.5)), (METAL2, (5, 0.73, 5 + length, 0.93))]
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert figures["m2_e_violations"] == failures
    assert code == failures


@pytest.mark.parametrize("layer, width, space, rule, failures", [
    (METAL2, 0.35, 0.23, "m2_e", 0),
    (METAL2, 0.45, 0.23, "m2_e", 1),
    (METAL1, 0.35, 0.21, "m1_e", 1),
    (METAL1, 0.35, 0.23, "m1_e", 0),
    (METAL1, 0.25, 0.21, "m1_e", 0),
    (METAL2, 9.0, 0.5, "m2_f", 0),
    (METAL2, 10.5, 0.5, "m2_f", 1),
])
def test_width_limit(tmp_path, capsys, layer, width, space, rule, failures):
    code, figures, _ = check(write_gds(tmp_path / "a.gds", lines(layer, width, space, 20)), capsys)
    assert figures[rule + "_violations"] == failures
    assert figures["wide_space_violations"] == failures


@pytest.mark.parametrize("length, failures", [(20, 1), (8, 0)])
def test_narrow_beside_very_wide_line(tmp_path, capsys, length, failures):
    shapes = lines(METAL2, 12, 0.5, length, other_width=0.2)
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert figures["m2_f_violations"] == failures
    assert figures["m2_e_violations"] == 0


@pytest.mark.parametrize("layer, rule", [(METAL3, "m3_e"), (METAL4, "m4_e"), (METAL5, "m5_e")])
def test_upper_metals(tmp_path, capsys, layer, rule):
    code, figures, _ = check(write_gds(tmp_path / "a.gds", lines(layer, 0.5, 0.23, 20)), capsys)
    assert code == 1
    assert figures[rule + "_violations"] == 1
    assert figures["wide_space_violations"] == 1


def test_notch_in_one_polygon(tmp_path, capsys):
    shapes = [(METAL2, (0, 0, 0.5, 20)), (METAL2, (0, 0, 1.23, 0.5)), (METAL2, (0.73, 0, 1.23, 20))]
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert figures["m2_e_violations"] == 1


@pytest.mark.parametrize("wide_length, failures", [(0.9, 0), (5, 1)])
def test_run_counts_only_beside_the_wide_part(tmp_path, capsys, wide_length, failures):
    # a narrow line flush with a short wide stub, 0.23 um above a narrow neighbour
    shapes = [(METAL2, (0, 0, wide_length, 0.5)), (METAL2, (0, 0, 20, 0.2)), (METAL2, (0, -0.43, 20, -0.23))]
    code, figures, output = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert figures["m2_e_violations"] == failures
    if failures:
        assert f"over a run of {wide_length:.3f} um" in output


def test_no_check_through_a_line_between(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 20, 12)), (METAL1, (0, 12.25, 20, 12.41)), (METAL1, (0, 12.59, 20, 12.75))]
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert figures["m1_f_violations"] == 1
    assert figures["m1_e_violations"] == 0


@pytest.mark.parametrize("width, space, length, failures", [
    (6, 4.9, 60, 1),
    (6, 5.1, 60, 0),
    (6, 4.9, 40, 0),
    (4.5, 4.9, 60, 0),
])
def test_topmetal2(tmp_path, capsys, width, space, length, failures):
    code, figures, _ = check(write_gds(tmp_path / "a.gds", lines(TOPMETAL2, width, space, length)), capsys)
    assert figures["tm2_br_violations"] == failures
    assert code == failures


def test_topmetal2_inside_ind_is_not_checked(tmp_path, capsys):
    shapes = lines(TOPMETAL2, 6, 4.9, 60) + [(IND, (-1, -1, 61, 18))]
    code, figures, _ = check(write_gds(tmp_path / "a.gds", shapes), capsys)
    assert code == 0
    assert figures["tm2_br_violations"] == 0


# inputs that must fail

def test_missing_file(tmp_path, capsys):
    assert check(tmp_path / "absent.gds", capsys)[0] == 2


def test_garbled_file(tmp_path, capsys):
    gds = tmp_path / "a.gds"
    gds.write_text("not a layout\n")
    assert check(gds, capsys)[0] == 2


def test_truncated_file(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", lines(METAL2, 0.5, 0.23, 20))
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    assert check(gds, capsys)[0] == 2


def test_zero_byte_file(tmp_path, capsys):
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"")
    assert check(gds, capsys)[0] == 2


def test_layout_without_cells(tmp_path, capsys):
    gds = tmp_path / "a.gds"
    db.Layout().write(str(gds))
    assert check(gds, capsys)[0] == 2


def test_empty_top_cell(tmp_path, capsys):
    assert check(write_gds(tmp_path / "a.gds", []), capsys)[0] == 2


def test_no_shapes_on_checked_layers(tmp_path, capsys):
    assert check(write_gds(tmp_path / "a.gds", [((200, 0), (0, 0, 1, 1))]), capsys)[0] == 2


def test_missing_top_cell(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", lines(METAL2, 0.5, 0.25, 20), cell="cdac")
    assert check(gds, capsys, "--cell", "nosuchcell")[0] == 2
    assert check(gds, capsys, "--cell", "cdac")[0] == 0


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "a.gds"
    layout.write(str(gds))
    assert check(gds, capsys)[0] == 2
    assert check(gds, capsys, "--cell", "second")[0] == 0


def test_command_line_exit_codes(tmp_path):
    failing = write_gds(tmp_path / "a.gds", lines(METAL2, 0.5, 0.23, 20))
    result = subprocess.run([sys.executable, str(SCRIPT), str(failing)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "wide_space_violations = 1" in result.stdout

    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
