#------------------------------------------------------------------------------
# test_rules.py   Latch-up reach and wide-metal spacing checks
#------------------------------------------------------------------------------
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# kit numbers, written out to catch a swapped layer
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}


def build(shapes, sub=None, places=()):
    """Layout with cell regard; shapes maps a layer name to boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("regard")
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box) if isinstance(box, tuple) else box)
    if sub:
        cell = layout.create_cell("device")
        for name, boxes in sub.items():
            index = layout.layer(*LAYERS[name])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
        for x, y in places:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return layout, top


@pytest.fixture(scope="module")
def numbers():
    return rules.kit_layers()


def latchup(numbers, shapes, **hierarchy):
    return rules.latchup(*build(shapes, **hierarchy), numbers)


def spacing(numbers, shapes):
    layout, top = build(shapes)
    found = []
    for rule in rules.SPACING:
        found += rules.wide_spacing(layout, top, numbers, *rule)
    return found


def test_kit_layer_numbers(numbers):
    for name, number in numbers.items():
        assert number == LAYERS[name], name


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
NPLUS = (0, 0, 2, 1)


def tie_at(side, distance):
    """P+ tie whose near edge lies distance from the far edge of NPLUS."""
    return {"right": (distance, 0, distance + 1, 1),
            "left":  (2 - distance - 1, 0, 2 - distance, 1),
            "above": (0, distance, 2, distance + 1),
            "below": (0, 1 - distance - 1, 2, 1 - distance)}[side]


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
def test_tie_within_reach(numbers, side):
    tie = tie_at(side, 19.9)
    assert latchup(numbers, {"Activ": [NPLUS, tie], "pSD": [tie]}) == []


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
def test_tie_beyond_reach(numbers, side):
    tie = tie_at(side, 20.1)
    found = latchup(numbers, {"Activ": [NPLUS, tie], "pSD": [tie]})
    assert len(found) == 1
    assert found[0].rule == "LU.b" and found[0].layer == "Activ"
    wide = "0.100 x 1.000" if side in ("right", "left") else "2.000 x 0.100"
    assert found[0].value.startswith(wide)


def test_reach_is_a_circle(numbers):
    # tie corner on the diagonal: 14.0 um each way is 19.80 um, 14.2 is 20.08 um
    for step, count in [(14.0, 0), (14.2, 1)]:
        tie = (step, step, step + 1, step + 1)
        shapes = {"Activ": [(0, 0, 0.2, 0.2), tie], "pSD": [tie]}
        assert len(latchup(numbers, shapes)) == count


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_reach_between_circle_vertices(numbers, distance, count):
    # 22.5 degrees, where an octagon would fall 1.5 um short
    x, y = distance * math.cos(math.pi / 8), distance * math.sin(math.pi / 8)
    tie = (x, y, x + 1, y + 1)
    shapes = {"Activ": [(0, 0, 0.2, 0.2), tie], "pSD": [tie]}
    assert len(latchup(numbers, shapes)) == count


def test_far_part_of_a_long_area_is_placed(numbers):
    tie = (-1, 0, 0, 1)
    found = latchup(numbers, {"Activ": [(0, 0, 30, 1), tie], "pSD": [tie]})
    assert len(found) == 1
    assert found[0].x == pytest.approx(25.0, abs=0.01)
    assert found[0].y == pytest.approx(0.5, abs=0.01)
    assert found[0].value.startswith("10.000 x 1.000")


def test_nplus_in_nwell_is_ignored(numbers):
    tie = (-1, 0, 0, 1)
    shapes = {"Activ": [(0, 0, 30, 1), (50, 0, 52, 1), tie], "pSD": [tie],
              "NWell": [(10, -1, 60, 2)]}
    assert latchup(numbers, shapes) == []


def test_nplus_partly_in_nwell(numbers):
    tie = (-1, 0, 0, 1)
    shapes = {"Activ": [(0, 0, 30, 1), tie], "pSD": [tie],
              "NWell": [(25, -1, 40, 2)]}
    found = latchup(numbers, shapes)
    assert len(found) == 1 and found[0].value.startswith("5.000 x 1.000")


def test_pplus_in_nwell_is_no_tie(numbers):
    tie = (10, 0, 11, 1)
    shapes = {"Activ": [NPLUS, tie], "pSD": [tie], "NWell": [(9, -1, 12, 2)]}
    assert len(latchup(numbers, shapes)) == 1


def test_no_tie_flags_every_area(numbers):
    shapes = {"Activ": [NPLUS, (50, 0, 51, 1)], "nSD": [NPLUS]}
    assert len(latchup(numbers, shapes)) == 2


def test_pplus_is_not_nplus(numbers):
    # far Activ under pSD or nSD:block is no N+, under nSD it still is
    far = (100, 0, 101, 1)
    tie = (-1, 0, 0, 1)
    base = {"Activ": [NPLUS, tie, far], "pSD": [tie]}
    assert latchup(numbers, base | {"pSD": [tie, far]}) == []
    assert latchup(numbers, base | {"nSD.block": [far]}) == []
    assert len(latchup(numbers, base | {"nSD": [far]})) == 1


def test_gate_counts_as_nplus(numbers):
    tie = (-1, 0, 0, 1)
    shapes = {"Activ": [(0, 0, 30, 1), tie], "pSD": [tie],
              "GatPoly": [(20, -1, 30, 2)]}
    found = latchup(numbers, shapes)
    assert len(found) == 1 and found[0].value.startswith("10.000 x 1.000")


def test_pwell_block_is_not_substrate(numbers):
    tie = (-1, 0, 0, 1)
    shapes = {"Activ": [(0, 0, 30, 1), tie], "pSD": [tie],
              "PWell.block": [(20, -1, 40, 2)]}
    assert latchup(numbers, shapes) == []
    shapes["PWell.block"] = [(-2, -1, 0.5, 2)]
    assert len(latchup(numbers, shapes)) == 1


def test_hierarchy_is_flattened(numbers):
    # one device cell placed near the tie and once beyond reach
    tie = (-1, 0, 0, 1)
    device = {"Activ": [(0, 0, 2, 1)]}
    for x, count in [(17.9, 0), (18.1, 1)]:
        found = latchup(numbers, {"Activ": [tie], "pSD": [tie]},
                        sub=device, places=[(x, 0)])
        assert len(found) == count


#------------------------------------------------------------------------------
# wide-metal spacing
#------------------------------------------------------------------------------
SIDES = {"left": db.DTrans.R0, "right": db.DTrans.M90,
         "below": db.DTrans.M45, "above": db.DTrans.R270}


def pair(layer, wide, gap, run, side="left", narrow=0.2):
    """Wide line, gap and a narrow neighbour running beside it for run um."""
    turn = SIDES[side]
    boxes = [db.DBox(-wide, 0, 0, run + 4), db.DBox(gap, 2, gap + narrow, run + 2)]
    centre = turn * db.DPoint(gap / 2, 2 + run / 2)
    return {layer: [turn * box for box in boxes]}, centre


def measured(numbers, layer, wide, gap, run, side="left", narrow=0.2):
    shapes, centre = pair(layer, wide, gap, run, side, narrow)
    found = spacing(numbers, shapes)
    for violation in found:
        assert violation.layer == layer
        assert violation.x == pytest.approx(centre.x, abs=0.001)
        assert violation.y == pytest.approx(centre.y, abs=0.001)
        assert f"space {gap:.3f} um, run {run:.3f} um" in violation.value
    return sorted(violation.rule for violation in found)


METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

# layer, wide line width, gap, run, neighbour width, rules broken
CASES = (
    [("Metal1", 0.50, 0.215, 5.0, 0.2, ["M1.e"]),
     ("Metal1", 0.50, 0.225, 5.0, 0.2, []),
     ("Metal1", 0.30, 0.200, 5.0, 0.2, []),
     ("Metal1", 0.31, 0.200, 5.0, 0.2, ["M1.e"]),
     ("Metal1", 0.50, 0.200, 1.0, 0.2, []),
     ("Metal1", 0.50, 0.200, 1.05, 0.2, ["M1.e"]),
     ("Metal1", 0.35, 0.230, 5.0, 0.2, []),
     ("Metal1", 10.1, 0.550, 10.5, 0.2, ["M1.f"]),
     ("Metal1", 10.1, 0.650, 10.5, 0.2, []),
     ("Metal1", 10.0, 0.550, 10.5, 0.2, []),
     ("Metal1", 10.1, 0.550, 10.0, 0.2, []),
     ("Metal1", 10.1, 0.200, 10.5, 0.2, ["M1.e", "M1.f"])]
    + [case for metal in METALS for case in [
        (metal, 0.50, 0.235, 5.0, 0.2, ["Mn.e"]),
        (metal, 0.50, 0.245, 5.0, 0.2, []),
        (metal, 0.39, 0.230, 5.0, 0.2, []),
        (metal, 0.40, 0.230, 5.0, 0.2, ["Mn.e"]),
        (metal, 0.50, 0.230, 1.0, 0.2, []),
        (metal, 0.50, 0.230, 1.05, 0.2, ["Mn.e"]),
        (metal, 0.35, 0.210, 5.0, 0.2, []),
        (metal, 10.1, 0.550, 10.5, 0.2, ["Mn.f"]),
        (metal, 10.1, 0.650, 10.5, 0.2, []),
        (metal, 10.0, 0.550, 10.5, 0.2, []),
        (metal, 10.1, 0.550, 10.0, 0.2, [])]]
    + [("Metal1", 0.50, 0.230, 5.0, 0.2, []),
       ("Metal1", 0.35, 0.210, 5.0, 0.2, ["M1.e"]),
       ("TopMetal2", 5.1, 4.9, 55.0, 2.0, ["TM2.bR"]),
       ("TopMetal2", 5.1, 5.1, 55.0, 2.0, []),
       ("TopMetal2", 5.0, 4.9, 55.0, 2.0, []),
       ("TopMetal2", 5.1, 4.9, 50.0, 2.0, []),
       ("TopMetal2", 5.1, 4.9, 50.5, 2.0, ["TM2.bR"]),
       ("TopMetal1", 5.1, 4.9, 55.0, 2.0, []),
       ("Metal1.pin", 0.50, 0.200, 5.0, 0.2, [])])


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("layer, wide, gap, run, narrow, broken", CASES)
def test_wide_spacing(numbers, layer, wide, gap, run, narrow, broken, side):
    assert measured(numbers, layer, wide, gap, run, side, narrow) == broken


def test_two_wide_lines_give_one_violation(numbers):
    shapes = {"Metal1": [(0, 0, 0.5, 5), (0.7, 0, 1.2, 5)]}
    assert [v.rule for v in spacing(numbers, shapes)] == ["M1.e"]


def test_notch_between_wide_arms(numbers):
    shapes = {"Metal1": [(0, 0, 0.5, 5), (0.7, 0, 1.2, 5), (0, 0, 1.2, 0.5)]}
    assert [v.rule for v in spacing(numbers, shapes)] == ["M1.e"]


@pytest.mark.parametrize("gaps", [(0.20, 0.21), (0.21, 0.20)])
def test_both_sides_measured(numbers, gaps):
    left, right = gaps
    shapes = {"Metal1": [(-left - 0.2, 0, -left, 5), (0, 0, 0.5, 5),
                         (0.5 + right, 0, 0.7 + right, 5)]}
    found = sorted((v.x, v.value) for v in spacing(numbers, shapes))
    assert len(found) == 2
    assert found[0][1].startswith(f"space {left:.3f}")
    assert found[1][1].startswith(f"space {right:.3f}")


def test_metal_in_subcells_is_flattened(numbers):
    layout, top = build({}, sub={"Metal1": [(0, 0, 0.5, 5)]},
                        places=[(0, 0), (0.715, 0)])
    found = rules.wide_spacing(layout, top, numbers, *rules.SPACING[0])
    assert len(found) == 1 and found[0].value.startswith("space 0.215")


#------------------------------------------------------------------------------
# command and its failures
#------------------------------------------------------------------------------
def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def write(path, shapes):
    layout, _ = build(shapes)
    layout.write(str(path))
    return path


CLEAN = {"Activ": [NPLUS, (5, 0, 6, 1)], "pSD": [(5, 0, 6, 1)],
         "Metal1": [(0, 0, 0.5, 5), (0.75, 0, 0.95, 5)]}


def test_clean_layout_passes(tmp_path):
    result = run(write(tmp_path / "regard.gds", CLEAN))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "LU.b    0 violations" in result.stdout
    assert "TM2.bR  0 violations" in result.stdout
    assert result.stdout.splitlines()[-1] == "RULES PASS"


def test_violations_fail(tmp_path):
    shapes = CLEAN | {"Activ": [NPLUS, (25, 0, 26, 1)], "pSD": [(25, 0, 26, 1)],
                      "Metal2": [(0, 0, 0.5, 5), (0.73, 0, 0.93, 5)]}
    result = run(write(tmp_path / "regard.gds", shapes))
    assert result.returncode == 1
    assert "LU.b    1 violations" in result.stdout
    assert "Mn.e    1 violations" in result.stdout
    assert "M1.e    0 violations" in result.stdout
    assert "Metal2" in result.stdout and "space 0.230 um" in result.stdout
    assert result.stdout.splitlines()[-1] == "RULES FAIL"


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "regard.gds")
    assert result.returncode == 2 and "no such file" in result.stderr


@pytest.mark.parametrize("content", [b"", b"garbled text, no stream\n"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "regard.gds"
    path.write_bytes(content)
    assert run(path).returncode == 2


def test_other_stream_format_fails(tmp_path):
    layout, _ = build(CLEAN)
    path = tmp_path / "regard.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    result = run(path)
    assert result.returncode == 2 and "not a GDS stream" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path / "regard.gds", CLEAN)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    assert run(path).returncode == 2
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_missing_cell_fails(tmp_path):
    result = run(write(tmp_path / "regard.gds", CLEAN), "--cell", "other")
    assert result.returncode == 2 and "no cell other" in result.stderr


def test_layout_without_activ_fails(tmp_path):
    # Activ drawn on another number reads as a layer map problem
    shapes = {"Metal1": CLEAN["Metal1"], "GatPoly": [NPLUS]}
    result = run(write(tmp_path / "regard.gds", shapes))
    assert result.returncode == 2 and "no Activ" in result.stderr


def test_missing_kit_fails(tmp_path):
    gds = write(tmp_path / "regard.gds", CLEAN)
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")}
    result = run(gds, environment=environment)
    assert result.returncode == 2 and "layer map" in result.stderr
    del environment["PDK_ROOT"]
    assert run(gds, environment=environment).returncode == 2


def test_layer_map_problems_fail(tmp_path):
    gds = write(tmp_path / "regard.gds", CLEAN)
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties>")
    assert run(gds, "--layers", garbled).returncode == 2
    short = tmp_path / "short.lyp"
    short.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                     "<source>1/0@1</source></properties></layer-properties>")
    result = run(gds, "--layers", short)
    assert result.returncode == 2 and "no pSD.drawing" in result.stderr
