import klayout.db as db
import pytest

from sprit import build, pcells
from sprit.layout import tech, template
from sprit.layout.bias import draw_replica_bias
from sprit.layout.template import LayoutError
from sprit.library import CELLS

PARAMS = CELLS["sprit_dco_bias"]["params"]


@pytest.fixture(scope="module")
def cell():
    pcells.library()
    layout, top = build.draw("sprit_dco_bias")
    return layout, top


def shapes(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def labels(layout, top, name):
    found = {}
    for shape in top.shapes(layout.layer(*tech.LAYERS[name])).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def test_tune_pins_cover_track_crossings(cell):
    layout, top = cell
    pins = shapes(layout, top, "Metal1.pin")
    metal2 = shapes(layout, top, "Metal2")
    for name, (x, y) in labels(layout, top, "Metal1.text").items():
        if name in ("VDD", "VSS"):
            continue
        assert round(x / template.M2_TRACK_PITCH, 6).is_integer()
        assert round(y / template.M1_TRACK_PITCH, 6).is_integer()
        point = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layout.dbu))
        assert not pins.interacting(point).is_empty()
        assert metal2.interacting(point.sized(int(0.3 / layout.dbu))).is_empty()


def test_bias_pins_on_reserved_tracks(cell):
    layout, top = cell
    width = top.dbbox().right
    pins = shapes(layout, top, "Metal2.pin")
    found = labels(layout, top, "Metal2.text")
    assert sorted(found) == ["VBN", "VBP"]
    for x, _ in found.values():
        box = template.bias_track(int(round(x / template.M2_TRACK_PITCH)), width)
        assert pins.interacting(db.Region(db.DBox(*box).to_itype(layout.dbu))).bbox().to_dtype(layout.dbu) == db.DBox(*box)


def test_reference_lies_under_the_nwell_clear_of_activ(cell):
    layout, top = cell
    bodies = shapes(layout, top, "PolyRes")
    pieces = [p.bbox().to_dtype(layout.dbu) for p in bodies.each()]
    assert len(pieces) == 2 * (PARAMS["bits"] + 1)
    for box in pieces:
        assert box.width() == pytest.approx(PARAMS["res_length"] / 2)
        assert box.height() == pytest.approx(PARAMS["res_width"])
        assert box.top <= template.NWELL_BOTTOM
    assert (bodies & shapes(layout, top, "Activ")).is_empty()


@pytest.mark.parametrize("name, value", [("res_width", 0.6), ("leg_fingers", 0), ("decap_length", 0.2),
                                         ("switch_nmos", 0.9)])
def test_bad_parameter_fails(name, value):
    layout = db.Layout()
    layout.dbu = 0.001
    params = {**PARAMS, name: value, "decap_nmos": 10.0}
    with pytest.raises(LayoutError):
        draw_replica_bias(layout, layout.create_cell("t"), params)
