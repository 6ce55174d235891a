# ==============================================================================
# test_kit_rules.py    Tests of the LU.b and wide-space checks
# ==============================================================================

import contextlib
import io
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kit_rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import kit_rules  # noqa: E402

ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# ------------------------------------------------------------------------------
# Layout builders
# ------------------------------------------------------------------------------


def tie(x, y, contact=True):
    boxes = [(ACTIV, (x, y, x + 1, y + 1)),
             (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contact:
        boxes += [(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
                  (METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7))]
    return boxes


def pmos_well(x, y):
    return [(NWELL, (x, y, x + 10, y + 10)),
            (ACTIV, (x + 2, y + 2, x + 4, y + 4)),
            (PSD, (x + 1.9, y + 1.9, x + 4.1, y + 4.1))]


def nplus(x, y=0, length=1):
    return [(ACTIV, (x, y, x + length, y + 1))]


def base():
    return nplus(0) + tie(5, 0) + pmos_well(-40, 0)


def write(path, boxes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (number, datatype), box in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(tmp_path, boxes, top="top"):
    gds = write(tmp_path / "case.gds", boxes)
    return check(gds, top)


def check(gds, top="top"):
    stream = io.StringIO()
    with contextlib.redirect_stdout(stream):
        code = kit_rules.main([str(gds), top])
    return code, parse(stream.getvalue().splitlines())


def parse(lines):
    result = {}
    for line in lines:
        match = re.match(r"(\w+) = (\d+)", line)
        worst = re.search(r"worst ([0-9.]+) um", line)
        result[match.group(1)] = int(match.group(2))
        result[match.group(1).replace("violations", "worst")] = (
            float(worst.group(1)) if worst else None)
    return result


# ------------------------------------------------------------------------------
# Clean case
# ------------------------------------------------------------------------------


def test_clean_layout(tmp_path):
    metal = [(METAL1, (200, 0, 200.31, 5)), (METAL1, (200.53, 0, 200.69, 5)),
             (METAL2, (210, 0, 210.4, 5)), (METAL2, (210.64, 0, 210.84, 5)),
             (TOPMETAL2, (300, 0, 305.01, 60)), (TOPMETAL2, (310.01, 0, 312.01, 60))]
    code, result = run(tmp_path, base() + metal)
    assert code == 0
    assert result["lub_violations"] == 0
    assert result["wide_space_violations"] == 0
    assert result["lub_worst"] == pytest.approx(5.0, abs=0.002)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("gap, expected", [(19.99, 0), (20.0, 0), (20.01, 1)])
def test_lub_limit(tmp_path, side, gap, expected):
    tie_x = gap if side == "right" else -gap
    boxes = nplus(0) + tie(tie_x, 0) + pmos_well(-80, 40)
    code, result = run(tmp_path, boxes)
    assert result["lub_violations"] == expected
    assert result["lub_worst"] == pytest.approx(gap, abs=0.002)
    assert code == expected


@pytest.mark.parametrize("step, expected", [(14.13, 0), (14.16, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, step, expected):
    boxes = nplus(0) + tie(step, step) + pmos_well(-80, 40)
    code, result = run(tmp_path, boxes)
    assert result["lub_violations"] == expected
    assert result["lub_worst"] == pytest.approx(step * 2 ** 0.5, abs=0.005)


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_lub_reports_farthest(tmp_path, far_side):
    near, far = 22.0, 30.0
    left, right = (far, near) if far_side == "left" else (near, far)
    boxes = nplus(-left) + nplus(right) + tie(0, 0) + pmos_well(-80, 40)
    code, result = run(tmp_path, boxes)
    assert code == 1
    assert result["lub_violations"] == 2
    assert result["lub_worst"] == pytest.approx(far, abs=0.002)


def test_lub_flags_far_part_of_a_long_strip(tmp_path):
    boxes = nplus(5, length=35) + tie(-1, 0) + pmos_well(-80, 40)
    code, result = run(tmp_path, boxes)
    assert result["lub_violations"] == 1
    assert result["lub_worst"] == pytest.approx(40.0, abs=0.002)


def test_lub_uncontacted_island_is_no_tie(tmp_path):
    boxes = nplus(0) + tie(5, 0, contact=False) + tie(30, 0) + pmos_well(-80, 40)
    code, result = run(tmp_path, boxes)
    assert result["lub_violations"] == 1
    assert result["lub_worst"] == pytest.approx(30.0, abs=0.002)


def test_lub_tie_in_nwell_is_no_tie(tmp_path):
    boxes = (nplus(0) + [(NWELL, (4, -2, 9, 4))] + tie(5, 0) + tie(30, 0)
             + pmos_well(-80, 40))
    code, result = run(tmp_path, boxes)
    assert result["lub_violations"] == 1
    assert result["lub_worst"] == pytest.approx(30.0, abs=0.002)


def test_lub_skips_ntap_and_blocked_activ(tmp_path):
    ntap = [(NWELL, (100, 0, 110, 10)), (ACTIV, (104, 4, 106, 6))]
    blocked = [(ACTIV, (0, 100, 2, 102)), (NSD_BLOCK, (-0.5, 99.5, 2.5, 102.5))]
    code, result = run(tmp_path, base() + ntap + blocked)
    assert code == 0
    assert result["lub_violations"] == 0


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------

# layer, width above, run above, space, width of the narrow neighbour (um)
WIDE_RULES = [(METAL1, 0.30, 1.0, 0.22, 0.16),
              (METAL1, 10.0, 10.0, 0.60, 0.16)]
WIDE_RULES += [(layer, width, length, space, 0.2)
               for layer in (METAL2, METAL3, METAL4, METAL5)
               for width, length, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))]
WIDE_RULES += [(TOPMETAL2, 5.0, 50.0, 5.0, 2.0)]

# wider, longer, closer, violations
VARIANTS = [(True, True, False, 0),
            (True, True, True, 1),
            (False, True, True, 0),
            (True, False, True, 0)]


def pair(layer, width, length, space, narrow, wide_left, x=200.0):
    wide = (x, 0, x + width, length + 4)
    if wide_left:
        start = x + width + space
    else:
        start = x - space - narrow
    return [(layer, wide), (layer, (start, 2, start + narrow, 2 + length))]


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("wider, longer, closer, expected", VARIANTS)
@pytest.mark.parametrize("rule", WIDE_RULES, ids=lambda rule: f"{rule[0]}_{rule[1]}")
def test_wide_space_limits(tmp_path, rule, wider, longer, closer, expected, wide_left):
    layer, width, length, space, narrow = rule
    width = width + 0.01 if wider else width
    length = length + 0.01 if longer else length
    gap = space - 0.01 if closer else space
    boxes = base() + pair(layer, width, length, gap, narrow, wide_left)
    code, result = run(tmp_path, boxes)
    assert result["wide_space_violations"] == expected
    assert code == expected
    if expected:
        assert result["wide_space_worst"] == pytest.approx(gap, abs=0.0005)


@pytest.mark.parametrize("closest_left", [True, False])
def test_wide_space_reports_closest(tmp_path, closest_left):
    left, right = (0.20, 0.21) if closest_left else (0.21, 0.20)
    boxes = base() + [(METAL1, (200, 0, 200.31, 6)),
                      (METAL1, (200 - left - 0.16, 1, 200 - left, 5)),
                      (METAL1, (200.31 + right, 1, 200.47 + right, 5))]
    code, result = run(tmp_path, boxes)
    assert code == 1
    assert result["wide_space_violations"] == 2
    assert result["wide_space_worst"] == pytest.approx(0.20, abs=0.0005)


@pytest.mark.parametrize("width, length, gap", [(0.31, 5, 0.21), (10.01, 20, 0.59)])
def test_two_wide_lines_count_once(tmp_path, width, length, gap):
    second = 200 + width + gap
    boxes = base() + [(METAL1, (200, 0, 200 + width, length)),
                      (METAL1, (second, 0, second + width, length))]
    code, result = run(tmp_path, boxes)
    assert code == 1
    assert result["wide_space_violations"] == 1
    assert result["wide_space_worst"] == pytest.approx(gap, abs=0.0005)


def test_wide_topmetal2_inside_inductor_is_skipped(tmp_path):
    boxes = base() + pair(TOPMETAL2, 5.01, 50.01, 4.99, 2.0, True)
    boxes += [(IND, (190, -10, 220, 70))]
    code, result = run(tmp_path, boxes)
    assert code == 0
    assert result["wide_space_violations"] == 0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def test_missing_file_fails(tmp_path):
    code, result = check(tmp_path / "absent.gds")
    assert code == 2
    assert result == {}


def test_text_file_fails(tmp_path):
    gds = tmp_path / "text.gds"
    gds.write_text("not a layout\n")
    assert check(gds)[0] == 2


def test_truncated_gds_fails(tmp_path):
    gds = write(tmp_path / "case.gds", base())
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    assert check(gds)[0] == 2


def test_missing_top_cell_fails(tmp_path):
    gds = write(tmp_path / "case.gds", base())
    assert check(gds, "nocell")[0] == 2


@pytest.mark.parametrize("dropped", [ACTIV, PSD, NWELL, CONT, METAL1])
def test_missing_layer_fails(tmp_path, dropped):
    boxes = [(layer, box) for layer, box in base() if layer != dropped]
    code, result = run(tmp_path, boxes)
    assert code == 2
    assert result == {}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("extra, expected", [([], 0),
                                             ([(METAL1, (200, 0, 200.31, 5)),
                                               (METAL1, (200.52, 0, 200.68, 5))], 1)])
def test_command_line_exit_code(tmp_path, extra, expected):
    gds = write(tmp_path / "case.gds", base() + extra)
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), "top"],
                          capture_output=True, text=True)
    assert done.returncode == expected
    assert parse(done.stdout.splitlines())["wide_space_violations"] == expected
    assert ("wide-metal spacing not met" in done.stderr) == bool(expected)


def test_command_line_names_lub_violation(tmp_path):
    gds = write(tmp_path / "case.gds", base() + nplus(40))
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), "top"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert parse(done.stdout.splitlines())["lub_violations"] == 1
    assert "kit_rules: LU.b not met at 1 places" in done.stderr


def test_command_line_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds"), "top"],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "no such file" in done.stderr
