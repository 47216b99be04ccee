import json
import math
import os
import random
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
SCRIPT = ROOT / "layout/rules.py"

# substrate tie at the origin, 1 um square
TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1))]


def write_gds(path, shapes, cell="pirqtank_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        if name.endswith(".text"):
            text, x, y = box
            top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DText(text, x, y))
        else:
            top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def latchup(tmp_path, shapes):
    layout, cell = rules.load(write_gds(tmp_path / "case.gds", shapes))
    return rules.lu_b(layout, cell)


def spacing(tmp_path, shapes):
    layout, cell = rules.load(write_gds(tmp_path / "case.gds", shapes))
    return rules.wide_space(layout, cell)


def n_area(x_far, size=0.5):
    """A square N+ area beside the tie whose far side is x_far um off the tie's right edge."""
    return ("Activ", (1 + x_far - size, 0.25, 1 + x_far, 0.75))


def pair(layer, width, length, gap, shift=0.0, x=0.0):
    """Two parallel lines, the second moved up by shift to shorten the run."""
    return [(layer, (x, 0, x + width, length)),
            (layer, (x + width + gap, shift, x + 2 * width + gap, shift + length))]


def mirrored(shapes):
    return [(name, (-x2, y1, -x1, y2)) for name, (x1, y1, x2, y2) in shapes]


def cuts(layer, count, box):
    """count cuts of 0.2 um at a 0.5 um pitch, row by row from the box's lower left."""
    x1, y1, x2, _ = box
    columns = int((x2 - x1) / 0.5)
    return [(layer, (x1 + 0.15 + (k % columns) * 0.5, y1 + 0.15 + (k // columns) * 0.5,
                     x1 + 0.35 + (k % columns) * 0.5, y1 + 0.35 + (k // columns) * 0.5))
            for k in range(count)]


def pin_stack(name, metal, box, short=None, current=None):
    """A labelled stack from metal down to contacts, with exactly the cuts that the pin's current
    needs on each level, or one fewer on the level named short."""
    current = rules.PIN_CURRENTS[name] if current is None else current
    shapes = [(f"{metal}.text", (name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2))]
    top = rules.METALS.index(metal)
    shapes += [(layer, box) for layer in rules.METALS[:top + 1]]
    for cut, upper, _, per_cut in rules.CUT_LEVELS:
        if rules.METALS.index(upper) <= top:
            shapes += cuts(cut, rules.required_cuts(current, per_cut) - (cut == short), box)
    return shapes


def full_core():
    """Every DC pin's stack, vss on the tie at the origin and the others in a column above."""
    shapes = pin_stack("vss", "Metal4", (-8, 0, 1, 1))
    metals = {"in_p": "TopMetal1", "in_n": "TopMetal1", "out_p": "TopMetal1", "out_n": "TopMetal1",
              "vdd": "Metal4", "iref": "Metal3"}
    for row, (name, metal) in enumerate(metals.items()):
        shapes += pin_stack(name, metal, (10, 10 + 4 * row, 20, 13 + 4 * row))
    return shapes


# layer numbers and limits against the kit

def test_layers_match_kit_layer_map():
    sources = {}
    for entry in ElementTree.parse(KIT / "sg13g2.lyp").getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source
    for name, (number, datatype) in rules.LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert sources[kit_name] == f"{number}/{datatype}", name


def test_limits_match_kit_rule_values():
    values = json.loads((KIT / "drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.TIE_REACH == values["LU_b"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, _, width, run, space in rules.WIDE_SPACE_RULES:
        key = keys.get(rule, "Mn_" + rule[-1])
        assert (width, run, space) == (values[f"{key}_w"], values[f"{key}_cr"], values[key]), rule


# LU.b

@pytest.mark.parametrize("distance, fails", [(19, False), (21, True)])
def test_n_area_beside_tie(tmp_path, distance, fails):
    found = latchup(tmp_path, TIE + [n_area(distance)])
    assert len(found) == fails
    if fails:
        assert found[0].value == pytest.approx(21, abs=0.005)
        assert found[0].rule == "LU.b"


@pytest.mark.parametrize("angle", [30, 45, 60])
@pytest.mark.parametrize("distance, fails", [(19, False), (21, True)])
def test_n_area_off_tie_corner(tmp_path, angle, distance, fails):
    # At 45 degrees a square-cornered sizing would reach 28 um.
    x = 1 + distance * math.cos(math.radians(angle))
    y = 1 + distance * math.sin(math.radians(angle))
    found = latchup(tmp_path, TIE + [("Activ", (x - 0.5, y - 0.5, x, y))])
    assert len(found) == fails
    if fails:
        assert found[0].value == pytest.approx(distance, abs=0.005)


def test_every_part_of_a_long_n_area(tmp_path):
    # The near end touches the 20 um zone, which the kit's own check accepts.
    found = latchup(tmp_path, TIE + [n_area(21, size=20)])
    assert len(found) == 1
    assert found[0].value == pytest.approx(21, abs=0.005)


@pytest.mark.parametrize("flip", [False, True])
def test_farthest_point_between_two_ties(tmp_path, flip):
    # Ties 1 um and 3 um off the strip's ends leave its worst point 22 um from both, mid-strip.
    shapes = TIE + [("Activ", (2, 0, 42, 1)), ("Activ", (45, 0, 46, 1)), ("pSD", (44.9, -0.1, 46.1, 1.1))]
    found = latchup(tmp_path, mirrored(shapes) if flip else shapes)
    assert len(found) == 1
    assert found[0].value == pytest.approx(22, abs=0.005)
    assert abs(found[0].x) == pytest.approx(23, abs=0.01)


@pytest.mark.parametrize("near, far, fails", [(19, 25, False), (21, 23, True)])
@pytest.mark.parametrize("flip", [False, True])
def test_nearest_of_two_ties(tmp_path, near, far, fails, flip):
    # The second tie is far um from the N+ area's near side.
    right = 1 + near - 0.5 + far
    shapes = TIE + [n_area(near), ("Activ", (right, 0, right + 1, 1)),
                    ("pSD", (right - 0.1, -0.1, right + 1.1, 1.1))]
    found = latchup(tmp_path, mirrored(shapes) if flip else shapes)
    assert len(found) == fails
    if fails:
        assert found[0].value == pytest.approx(near, abs=0.005)


def test_tie_order_in_file(tmp_path):
    # the far tie is written first
    shapes = [("Activ", (45, 0, 46, 1)), ("pSD", (44.9, -0.1, 46.1, 1.1))] + TIE + [n_area(21)]
    found = latchup(tmp_path, shapes)
    assert [round(violation.value, 2) for violation in found] == [21.0]


def test_n_area_in_nwell_is_ignored(tmp_path):
    far = ("Activ", (40, 0, 41, 1))
    assert len(latchup(tmp_path, TIE + [far])) == 1
    assert latchup(tmp_path, TIE + [far, ("NWell", (38, -2, 43, 3))]) == []


def test_blocked_active_is_not_n_plus(tmp_path):
    assert latchup(tmp_path, TIE + [("Activ", (40, 0, 41, 1)), ("nSD.block", (39.9, -0.1, 41.1, 1.1))]) == []


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1)), ("NWell", (-1, -1, 2, 2)),
              ("Activ", (5, 0, 6, 1))]
    found = latchup(tmp_path, shapes)
    assert len(found) == 1
    assert "no substrate tie" in str(found[0])


def test_no_activ_is_an_error(tmp_path):
    with pytest.raises(rules.LayoutError, match="no Activ"):
        latchup(tmp_path, [("Metal1", (0, 0, 1, 1))])


# wide-line spacing

@pytest.mark.parametrize("gap, fails", [(0.23, False), (0.21, True)])
def test_metal1_wide_pair(tmp_path, gap, fails):
    found = spacing(tmp_path, pair("Metal1", 0.31, 2, gap))
    assert len(found) == fails
    if fails:
        assert (found[0].rule, found[0].layer, found[0].limit) == ("M1.e", "Metal1", 0.22)
        assert found[0].value == pytest.approx(0.21, abs=1e-6)
        assert (found[0].x, found[0].y) == pytest.approx((0.415, 1.0))


def test_metal1_narrow_pair_is_left_to_the_plain_rule(tmp_path):
    assert spacing(tmp_path, pair("Metal1", 0.2, 2, 0.19)) == []


@pytest.mark.parametrize("width, fails", [(0.30, False), (0.31, True)])
def test_metal1_width_threshold(tmp_path, width, fails):
    assert len(spacing(tmp_path, pair("Metal1", width, 2, 0.21))) == fails


@pytest.mark.parametrize("flip", [False, True])
def test_one_wide_line_is_enough(tmp_path, flip):
    shapes = [("Metal1", (0, 0, 0.2, 2)), ("Metal1", (0.41, 0, 0.72, 2))]
    found = spacing(tmp_path, mirrored(shapes) if flip else shapes)
    assert [round(violation.value, 3) for violation in found] == [0.21]


@pytest.mark.parametrize("run, fails", [(0.99, False), (1.01, True)])
def test_metal1_run_length(tmp_path, run, fails):
    assert len(spacing(tmp_path, pair("Metal1", 0.31, 2, 0.21, shift=2 - run))) == fails


@pytest.mark.parametrize("flip", [False, True])
def test_each_gap_beside_a_wide_line(tmp_path, flip):
    shapes = [("Metal1", (0, 0, 0.31, 2)), ("Metal1", (0.51, 0, 0.82, 2)), ("Metal1", (1.03, 0, 1.34, 2))]
    found = spacing(tmp_path, mirrored(shapes) if flip else shapes)
    assert sorted(round(violation.value, 3) for violation in found) == [0.2, 0.21]


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, gap, fails", [(0.40, 0.25, False), (0.40, 0.23, True), (0.38, 0.23, False)])
def test_upper_metal_wide_pair(tmp_path, layer, width, gap, fails):
    found = spacing(tmp_path, [("Metal1", (-5, 0, -4, 1))] + pair(layer, width, 2, gap))
    assert len(found) == fails
    if fails:
        assert (found[0].rule, found[0].layer, found[0].limit) == (f"M{layer[-1]}.e", layer, 0.24)
        assert found[0].value == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("gap, run, fails", [(0.61, 12, False), (0.59, 12, True), (0.59, 9.9, False),
                                             (0.59, 10.1, True)])
def test_ten_micron_lines(tmp_path, layer, gap, run, fails):
    found = spacing(tmp_path, [("Metal1", (-5, 0, -4, 1))] + pair(layer, 10.1, 12, gap, shift=12 - run))
    assert len(found) == fails
    if fails:
        assert (found[0].rule, found[0].limit) == (f"M{layer[-1]}.f", 0.6)
        assert found[0].value == pytest.approx(0.59, abs=1e-6)


@pytest.mark.parametrize("gap, length, fails", [(5.1, 52, False), (4.9, 52, True), (4.9, 49, False)])
def test_topmetal2_wide_pair(tmp_path, gap, length, fails):
    found = spacing(tmp_path, [("Metal1", (-5, 0, -4, 1))] + pair("TopMetal2", 5.1, length, gap))
    assert len(found) == fails
    if fails:
        assert (found[0].rule, found[0].layer, found[0].limit) == ("TM2.bR", "TopMetal2", 5.0)
        assert found[0].value == pytest.approx(4.9, abs=1e-6)


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    shapes = [("Metal1", (-5, 0, -4, 1)), ("IND", (-1, -1, 17, 53))] + pair("TopMetal2", 5.1, 52, 4.9)
    assert spacing(tmp_path, shapes) == []


def test_inductor_counts_below_topmetal2(tmp_path):
    shapes = [("IND", (-1, -1, 2, 3))] + pair("Metal1", 0.31, 2, 0.21)
    assert len(spacing(tmp_path, shapes)) == 1


def test_no_metal1_is_an_error(tmp_path):
    with pytest.raises(rules.LayoutError, match="no Metal1"):
        spacing(tmp_path, pair("Metal2", 0.4, 2, 0.23))


# pin stack cuts

def stack_cuts(tmp_path, shapes, currents=None):
    layout, cell = rules.load(write_gds(tmp_path / "case.gds", shapes))
    return rules.pin_cuts(layout, cell, currents)


def test_required_cuts():
    # 2.0 mA with half again is 3.0 mA: 7.5 Via cuts, 2.1 TopVia1 cuts and 10 contacts
    assert rules.required_cuts(2.0, 0.4) == 8
    assert rules.required_cuts(2.0, 1.4) == 3
    assert rules.required_cuts(2.0, 0.3) == 10
    assert rules.required_cuts(4.5, 0.4) == 17
    # exactly 0.4 mA a cut needs no second one
    assert rules.required_cuts(0.8 / 3, 0.4) == 1


@pytest.mark.parametrize("short", [None, "TopVia1", "Via4", "Via3", "Via2", "Via1", "Cont"])
def test_topmetal1_stack(tmp_path, short):
    found = stack_cuts(tmp_path, pin_stack("in_p", "TopMetal1", (0, 0, 10, 3), short), {"in_p": 2.0})
    if short is None:
        assert found == []
        return
    need = {"TopVia1": 3, "Cont": 10}.get(short, 8)
    assert len(found) == 1
    assert (found[0].rule, found[0].layer, found[0].value, found[0].limit) == \
        ("pin_cuts", f"in_p {short}", need - 1, need)


@pytest.mark.parametrize("short, fails", [(None, False), ("Via3", True), ("Via2", True), ("TopVia1", False)])
def test_metal4_stack_counts_from_its_own_layer(tmp_path, short, fails):
    found = stack_cuts(tmp_path, pin_stack("vdd", "Metal4", (0, 0, 12, 3), short), {"vdd": 4.5})
    assert [violation.limit for violation in found] == ([17] if fails else [])


def test_cuts_beside_the_stack_do_not_count(tmp_path):
    # Via3 cuts on a Metal4 island of their own add nothing to the pin's stack.
    shapes = pin_stack("iref", "Metal4", (0, 0, 4, 1), current=0.5, short="Via3")
    shapes += [("Metal4", (6, 0, 8, 1)), ("Metal3", (6, 0, 8, 1))] + cuts("Via3", 4, (6, 0, 8, 1))
    found = stack_cuts(tmp_path, shapes, {"iref": 0.5})
    assert [(violation.value, violation.limit) for violation in found] == [(1, 2)]


def test_stack_followed_down_through_the_metal_it_reaches(tmp_path):
    # The pin's Metal3 reaches a second Metal2 only through its own cuts.
    shapes = pin_stack("iref", "Metal3", (0, 0, 4, 1), current=0.5)
    shapes += [("Metal2", (6, 0, 8, 1)), ("Metal1", (6, 0, 8, 1))] + cuts("Via1", 9, (6, 0, 8, 1))
    assert stack_cuts(tmp_path, shapes, {"iref": 0.5}) == []


def test_missing_cut_layer_fails(tmp_path):
    shapes = [shape for shape in pin_stack("in_p", "TopMetal1", (0, 0, 10, 3)) if shape[0] != "TopVia1"]
    found = stack_cuts(tmp_path, shapes, {"in_p": 2.0})
    assert [(violation.layer, violation.value) for violation in found] == [("in_p TopVia1", 0)]


def test_missing_pin_label_is_an_error(tmp_path):
    with pytest.raises(rules.LayoutError, match="no label in_n"):
        stack_cuts(tmp_path, pin_stack("in_p", "TopMetal1", (0, 0, 10, 3)), {"in_n": 2.0})


def test_label_off_the_metal_is_an_error(tmp_path):
    shapes = [("TopMetal1.text", ("in_p", 30, 30))] + pin_stack("in_p", "TopMetal1", (0, 0, 10, 3))[1:]
    with pytest.raises(rules.LayoutError, match="lies on no TopMetal1"):
        stack_cuts(tmp_path, shapes, {"in_p": 2.0})


# tie straps

def straps(tmp_path, shapes):
    layout, cell = rules.load(write_gds(tmp_path / "case.gds", shapes))
    return rules.tie_strap(layout, cell)


TIED = TIE + [("Cont", (0.4, 0.4, 0.6, 0.6)), ("Metal1", (0, 0, 1, 1))]


def test_tie_on_the_vss_metal(tmp_path):
    assert straps(tmp_path, TIED + [("Metal1", (1, 0, 5, 1)), ("Metal1.text", ("vss", 4, 0.5))]) == []


@pytest.mark.parametrize("joined", [True, False])
def test_tie_joined_through_metal2(tmp_path, joined):
    # The tie's Metal1 climbs to a Metal2 line that the vss label sits on, or stops 0.5 um short.
    shapes = TIED + [("Via1", (0.4, 0.4, 0.6, 0.6)), ("Metal2", (0, 0, 1, 1)),
                     ("Metal2", (1.5 - 0.5 * joined, 0, 5, 1)), ("Metal2.text", ("vss", 4, 0.5))]
    found = straps(tmp_path, shapes)
    assert len(found) == (0 if joined else 1)
    if found:
        assert (found[0].rule, found[0].x, found[0].y) == ("tie_strap", 0.5, 0.5)


def test_floating_tie_beside_a_tied_one(tmp_path):
    far = [("Activ", (10, 0, 11, 1)), ("pSD", (9.9, -0.1, 11.1, 1.1)), ("Cont", (10.4, 0.4, 10.6, 0.6)),
           ("Metal1", (10, 0, 11, 1))]
    shapes = TIED + far + [("Metal1", (1, 0, 5, 1)), ("Metal1.text", ("vss", 4, 0.5))]
    assert [violation.x for violation in straps(tmp_path, shapes)] == [10.5]


def test_tie_without_metal_fails(tmp_path):
    shapes = TIE + [("Metal1", (2, 0, 5, 1)), ("Metal1.text", ("vss", 4, 0.5))]
    assert len(straps(tmp_path, shapes)) == 1


def test_ties_need_a_vss_label(tmp_path):
    with pytest.raises(rules.LayoutError, match="no label vss"):
        straps(tmp_path, TIED + [("Metal1.text", ("gnd", 0.5, 0.5))])


def test_no_tie_is_an_error(tmp_path):
    with pytest.raises(rules.LayoutError, match="no substrate tie"):
        straps(tmp_path, [("Activ", (0, 0, 1, 1)), ("Metal1", (0, 0, 1, 1)), ("Metal1.text", ("vss", 0.5, 0.5))])


# command line

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_line_clean(tmp_path):
    gds = write_gds(tmp_path / "core.gds",
                    TIE + [n_area(19)] + pair("Metal1", 0.31, 2, 0.23, x=5) + full_core())
    result = run(gds, "--cell", "pirqtank_core")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ("lu_b violations = 0\nwide_space violations = 0\n"
                             "pin_cuts violations = 0\ntie_strap violations = 0\n")


def test_command_line_violations(tmp_path):
    shapes = TIE + [n_area(21)] + pair("Metal1", 0.31, 2, 0.21, x=5) + full_core()
    shapes = [shape for shape in shapes if shape != ("Metal1", (10, 10, 20, 13))]
    shapes += [("Activ", (-30, 0, -29, 1)), ("pSD", (-30.1, -0.1, -28.9, 1.1))]
    result = run(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("LU.b N+Activ at (21.750, 0.500) um: tie distance 21.00")
    assert lines[1] == "M1.e Metal1 at (5.415, 1.000) um: space 0.210 um, min 0.220 um"
    assert lines[2] == "pin_cuts in_p Cont at (15.000, 11.500) um: 0 cuts, min 10"
    assert lines[3] == "tie_strap ptap at (-29.500, 0.500) um: tie metal not joined to vss"
    assert lines[4:] == ["lu_b violations = 1", "wide_space violations = 1", "pin_cuts violations = 1",
                         "tie_strap violations = 1"]


def test_command_line_missing_gds(tmp_path):
    result = run(tmp_path / "core.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_command_line_garbled_gds(tmp_path):
    garbled = tmp_path / "core.gds"
    garbled.write_bytes(random.Random(5).randbytes(4096))
    result = run(garbled)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_command_line_missing_cell(tmp_path):
    result = run(write_gds(tmp_path / "core.gds", TIE + [("Metal1", (0, 0, 1, 1))]), "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr


def test_command_line_missing_layer(tmp_path):
    result = run(write_gds(tmp_path / "core.gds", [("Metal1", (0, 0, 1, 1))]))
    assert result.returncode == 2
    assert "no Activ (1/0)" in result.stderr


def test_truncated_gds(tmp_path):
    gds = write_gds(tmp_path / "core.gds", TIE + [("Metal1", (0, 0, 1, 1))])
    gds.write_bytes(gds.read_bytes()[:100])
    with pytest.raises(rules.LayoutError, match="cannot read"):
        rules.load(gds)


def test_two_top_cells_need_a_name(tmp_path):
    gds = write_gds(tmp_path / "core.gds", TIE + [("Metal1", (0, 0, 1, 1))])
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("spare")
    layout.write(str(gds))
    with pytest.raises(rules.LayoutError, match="--cell"):
        rules.load(gds)
    layout, cell = rules.load(gds, "pirqtank_core")
    assert cell.name == "pirqtank_core"
