import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402


def draw(folder, shapes, name="blk"):
    """Write a one-cell GDS; shapes are (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(str(folder), name + ".gds")
    layout.write(path)
    return path


def measure(folder, rule, shapes):
    return rule(rules.read_layers(draw(folder, shapes)))


def run(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, paths)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x, y, x + 1, y + 1)]


def nplus(x, y, length=1.0):
    return [("Activ", x, y, x + length, y + 1)]


# lu_b

# distance is from the tie to the farthest point of a 1 um N+ square; exactly
# 20 um passes, as the kit deck accepts N+ touching the tie grown by 20 um
@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.0, 0), (20.1, 1)])
@pytest.mark.parametrize("tie_left", [True, False])
def test_tie_reach(tmp_path, distance, count, tie_left):
    if tie_left:
        shapes = tie(0, 0) + nplus(distance, 0)
    else:
        shapes = nplus(0, 0) + tie(distance, 0)
    assert len(measure(tmp_path, rules.lu_b_violations, shapes)) == count


# farthest corner 19.80 and 20.08 um away on the diagonal
@pytest.mark.parametrize("offset, count", [(13.0, 0), (13.2, 1)])
def test_tie_reach_is_round(tmp_path, offset, count):
    shapes = tie(0, 0) + nplus(1 + offset, 1 + offset)
    assert len(measure(tmp_path, rules.lu_b_violations, shapes)) == count


def test_far_part_of_long_nplus_fails(tmp_path):
    shapes = tie(0, 0) + nplus(11, 0, length=20)
    found = measure(tmp_path, rules.lu_b_violations, shapes)
    assert len(found) == 1
    assert "(26.000, 0.500)" in found[0]


def test_each_far_nplus_counts(tmp_path):
    shapes = tie(0, 0) + nplus(30, 0) + nplus(0, 30)
    assert len(measure(tmp_path, rules.lu_b_violations, shapes)) == 2


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + nplus(5, 0) + [("NWell", -1, -1, 2, 2)]
    assert len(measure(tmp_path, rules.lu_b_violations, shapes)) == 1


def test_nplus_outside_pwell_is_not_checked(tmp_path):
    shapes = (nplus(0, 0) + [("NWell", -1, -1, 2, 2)]
              + tie(40, 0) + tie(80, 0)
              + nplus(40, 40) + [("PWell.block", 39, 39, 42, 42)])
    assert measure(tmp_path, rules.lu_b_violations, shapes) == []


def test_active_under_nsd_block_is_not_nplus(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [("nSD.block", 39, -1, 42, 2)]
    assert measure(tmp_path, rules.lu_b_violations, shapes) == []


def test_nplus_without_any_tie_fails(tmp_path):
    assert len(measure(tmp_path, rules.lu_b_violations, nplus(0, 0))) == 1


# wide_metal

def pair(layer, wide_width, gap, run, wide_first, narrow_width=0.2, wide_length=None):
    """A wide line and a narrow one beside it, the wide one left or right."""
    wide_length = wide_length or run + 4
    if wide_first:
        return [(layer, 0, 0, wide_width, wide_length),
                (layer, wide_width + gap, 1, wide_width + gap + narrow_width, 1 + run)]
    return [(layer, 0, 1, narrow_width, 1 + run),
            (layer, narrow_width + gap, 0, narrow_width + gap + wide_width, wide_length)]


def wide_count(folder, shapes):
    return len(measure(folder, rules.wide_metal_violations, shapes))


# a space exactly at the limit passes, since the kit deck flags spaces below it
@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.22, 0)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_wide_space(tmp_path, gap, count, wide_first):
    assert wide_count(tmp_path, pair("Metal1", 0.31, gap, 1.1, wide_first)) == count


# a line exactly 0.3 um wide is not wide: the kit deck asks for wider than
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_narrow_line_passes(tmp_path, wide_first):
    assert wide_count(tmp_path, pair("Metal1", 0.30, 0.21, 1.1, wide_first)) == 0


# a run of exactly 1 um does not count: the kit deck asks for more than 1 um
@pytest.mark.parametrize("run, count", [(1.0, 0), (1.01, 1)])
def test_metal1_parallel_run(tmp_path, run, count):
    assert wide_count(tmp_path, pair("Metal1", 0.31, 0.21, run, True)) == count


def test_two_wide_lines_count_once(tmp_path):
    shapes = [("Metal1", 0, 0, 0.4, 5), ("Metal1", 0.61, 0, 1.01, 5)]
    assert wide_count(tmp_path, shapes) == 1


def test_layers_are_separate(tmp_path):
    shapes = [("Metal1", 0, 0, 0.4, 5), ("Metal2", 0.5, 0, 0.7, 5)]
    assert wide_count(tmp_path, shapes) == 0


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("gap, count", [(0.59, 1), (0.60, 0)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_ten_micron_space(tmp_path, layer, gap, count, wide_first):
    assert wide_count(tmp_path, pair(layer, 10.1, gap, 10.1, wide_first)) == count


@pytest.mark.parametrize("width, run", [(10.0, 10.1), (10.1, 10.0)])
def test_ten_micron_limits_are_exclusive(tmp_path, width, run):
    assert wide_count(tmp_path, pair("Metal1", width, 0.59, run, True)) == 0


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.24, 0)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_upper_metal_wide_space(tmp_path, layer, gap, count, wide_first):
    assert wide_count(tmp_path, pair(layer, 0.40, gap, 1.1, wide_first)) == count


def test_upper_metal_width_limit(tmp_path):
    assert wide_count(tmp_path, pair("Metal2", 0.39, 0.23, 1.1, True)) == 0


@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.0, 0)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_topmetal2_wide_space(tmp_path, gap, count, wide_first):
    shapes = pair("TopMetal2", 5.1, gap, 51, wide_first, narrow_width=2)
    assert wide_count(tmp_path, shapes) == count


@pytest.mark.parametrize("width, run", [(5.0, 51), (5.1, 50)])
def test_topmetal2_limits_are_exclusive(tmp_path, width, run):
    shapes = pair("TopMetal2", width, 4.9, run, True, narrow_width=2)
    assert wide_count(tmp_path, shapes) == 0


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    shapes = pair("TopMetal2", 5.1, 4.9, 51, True, narrow_width=2) + [("IND", -1, -1, 5.5, 60)]
    assert wide_count(tmp_path, shapes) == 0


# command line

def test_clean_file_passes(tmp_path):
    path = draw(tmp_path, tie(0, 0) + nplus(5, 0) + [("Metal1", 0, 0, 0.4, 5)])
    code, out, _ = run(path)
    assert code == 0
    assert out.splitlines() == ["blk lu_b_violations = 0", "blk wide_metal_violations = 0"]


def test_violations_fail_with_locations(tmp_path):
    path = draw(tmp_path, tie(0, 0) + nplus(30, 0) + pair("Metal1", 0.31, 0.21, 1.1, True))
    code, out, _ = run(path)
    lines = out.splitlines()
    assert code == 1
    assert "blk lu_b_violations = 1" in lines
    assert "blk wide_metal_violations = 1" in lines
    assert any(line.startswith("blk lu_b: N+") and "(30.500, 0.500)" in line for line in lines)
    assert any(line.startswith("blk wide_metal: Metal1 space under 0.22 um") for line in lines)


def test_no_arguments_fail():
    code, out, err = run()
    assert code != 0 and "usage" in err


def test_missing_file_fails_beside_a_good_one(tmp_path):
    good = draw(tmp_path, tie(0, 0))
    code, out, err = run(good, tmp_path / "absent.gds")
    assert code != 0
    assert "blk lu_b_violations = 0" in out
    assert "absent.gds" in err


def test_garbled_text_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream file\n")
    assert run(path)[0] != 0


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path, tie(0, 0) + nplus(5, 0))
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])
    code, out, _ = run(path)
    assert code != 0
    assert "violations = 0" not in out


def test_layout_without_cells_fails(tmp_path):
    path = str(tmp_path / "empty.gds")
    db.Layout().write(path)
    code, _, err = run(path)
    assert code != 0 and "no top cell" in err


def test_top_cell_without_shapes_fails(tmp_path):
    code, _, err = run(draw(tmp_path, []))
    assert code != 0 and "no shapes" in err
