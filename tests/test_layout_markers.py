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
