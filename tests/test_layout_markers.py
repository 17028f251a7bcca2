import subprocess
import sys
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layers(tmp_path_factory):
    # both DRC decks and LVS pass with flush implants or lvtn over the gate
    # alone, so the margins are checked on the drawn shapes
    path = tmp_path_factory.mktemp("gds") / "chop_stage.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "chop_stage.py"), str(path)], check=True)
    cell = gdstk.read_gds(path).top_level()[0]

    def merged(layer, datatype):
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        return gdstk.boolean(shapes, [], "or")

    return {name: merged(*key) for name, key in {
        "diff": (65, 20), "poly": (66, 20), "nwell": (64, 20),
        "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}.items()}


def uncovered(shapes, margin, cover):
    return gdstk.boolean(gdstk.offset(shapes, margin, join="miter"), cover, "not")


def test_implants_reach_past_every_diffusion(layers):
    for diff in layers["diff"]:
        in_well = gdstk.boolean(diff, layers["nwell"], "and")
        implant = layers["psdm"] if in_well else layers["nsdm"]
        assert not uncovered([diff], 0.125 - 1e-4, implant)


def test_lvtn_around_every_gate_but_the_tail(layers):
    gates = gdstk.boolean(layers["poly"], layers["diff"], "and")
    regular = [gate for gate in gates if not gdstk.boolean(gate, layers["lvtn"], "and")]
    low = [gate for gate in gates if gate not in regular]
    assert len(regular) == 9
    assert not gdstk.boolean(gdstk.offset(regular, 0.36 - 1e-4), layers["lvtn"], "and")
    assert not uncovered(low, 0.18 - 1e-4, layers["lvtn"])


# every drawing script in layout/, as the Makefile's BLOCKS
LAYOUTS = sorted(p.stem for p in (ROOT / "layout").glob("*.py") if p.stem != "plot")
assert LAYOUTS, "no drawing script in layout/"


@pytest.mark.parametrize("name", LAYOUTS)
def test_npc_encloses_every_poly_contact(name, tmp_path):
    # licon.15: npc encloses each contact on poly by 0.1 um; the kit's KLayout
    # deck checks npc enclosure only inside areaid:core (licon.6) and Magic's
    # deck did not flag it either, so the margin is checked on the drawn shapes
    path = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{name}.py"), str(path)], check=True)
    cell = gdstk.read_gds(path).top_level()[0]

    def shapes(layer, datatype):
        return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]

    npc = gdstk.boolean(shapes(95, 20), [], "or")
    on_poly = gdstk.boolean(shapes(66, 44), shapes(66, 20), "and")
    on_poly = gdstk.boolean(on_poly, shapes(65, 20) + shapes(65, 44), "not")
    assert on_poly
    short = [c for c in on_poly if uncovered([c], 0.1 - 1e-4, npc)]
    assert not short, [c.bounding_box() for c in short]
