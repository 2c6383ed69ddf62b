import klayout.db as db
import pytest

from sprit import build, pcells
from sprit.layout import lef, starved, template
from sprit.layout.template import LayoutError
from sprit.library import CELLS

KEEP = []   # layouts must outlive the cells handed out


VARIANTS = ["sprit_dco_stage", "sprit_dco_start"]


def stage_params(name="sprit_dco_stage", **changes):
    params = dict(CELLS[name]["params"])
    params.update(changes)
    return params


def drawn(name="sprit_dco_stage", **changes):
    layout = db.Layout()
    layout.dbu = 0.001
    KEEP.append(layout)
    cell = layout.create_cell("t")
    width = starved.draw_stage(layout, cell, stage_params(name, **changes))
    return layout, cell, width


def region(cell, name):
    layer, datatype = starved.tech.LAYERS[name]
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(layer, datatype)))


def labels(cell, name):
    layer, datatype = starved.tech.LAYERS[name]
    index = cell.layout().layer(layer, datatype)
    return {s.text_string: s.dtext.position() for s in cell.shapes(index).each() if s.is_text()}


# PINS

@pytest.mark.parametrize("variant", VARIANTS)
def test_signal_pins_cover_a_track_crossing(variant):
    _, cell, _ = drawn(variant)
    pins = region(cell, "Metal1.pin")
    found = labels(cell, "Metal1.text")
    assert sorted(found) == sorted(CELLS[variant]["inputs"] + ["Y", "VDD", "VSS"])
    for name, point in found.items():
        if name in ("VDD", "VSS"):
            continue
        assert abs(point.x / template.M2_TRACK_PITCH - round(point.x / template.M2_TRACK_PITCH)) < 1e-6, name
        assert abs(point.y / template.M1_TRACK_PITCH - round(point.y / template.M1_TRACK_PITCH)) < 1e-6, name
        spot = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(0.001))
        assert not (pins & spot).is_empty(), name


@pytest.mark.parametrize("variant", VARIANTS)
def test_bias_pins_on_reserved_tracks(variant):
    _, cell, width = drawn(variant)
    found = labels(cell, "Metal2.text")
    assert sorted(found) == ["VBN", "VBP"]
    tracks = db.Region()
    for name, point in found.items():
        track = point.x / template.M2_TRACK_PITCH
        assert abs(track - round(track)) < 1e-6, name
        tracks.insert(db.DBox(*template.bias_track(round(track), width)).to_itype(0.001))
    assert (region(cell, "Metal2.pin") ^ tracks).is_empty()
    assert found["VBN"].x != found["VBP"].x


@pytest.mark.parametrize("variant", VARIANTS)
def test_lef_lists_pins_in_subcircuit_order(variant):
    pcells.library()
    layout, top = build.draw(variant)
    text = lef.macro(top, CELLS[variant]["ports"], build.directions(CELLS[variant]))
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == CELLS[variant]["ports"]


@pytest.mark.parametrize("variant", VARIANTS)
def test_width_is_a_site_multiple_and_width_sites_widens(variant):
    _, _, width = drawn(variant)
    sites = template.check_width(width)
    _, _, wider = drawn(variant, width_sites=sites + 2)
    assert wider == pytest.approx(width + 2 * template.SITE_WIDTH)
    with pytest.raises(LayoutError, match="under the"):
        drawn(variant, width_sites=sites - 1)


def test_core_and_legs_sit_alike_in_both_variants():
    shapes = []
    for variant in VARIANTS:
        _, cell, _ = drawn(variant)
        x = starved.plan(CELLS[variant]["params"]["start"]).x
        core = db.DBox(x - 4.2, 0, x + 6.6, template.ROW_HEIGHT).to_itype(0.001)
        shift = db.ICplxTrans(db.Trans(db.Vector(-round(x * 1000), 0)))
        devices = region(cell, "Activ") + region(cell, "GatPoly") + region(cell, "Cont")
        shapes.append((devices & db.Region(core)).transformed(shift))
    assert (shapes[0] ^ shapes[1]).is_empty()


# ILLEGAL PARAMETERS

@pytest.mark.parametrize("changes, message", [
    ({"bits": 3}, "bits 3 is not the 4"),
    ({"core_fingers": 3}, "core_fingers 3"),
    ({"leg_fingers": 4}, "legs of 2 and 3 um in 4 fingers"),
    ({"leg_nmos": 2.4}, "fingers of 0.8 and 1 um"),
    ({"core_pmos": 2.3}, "over the 0.74 and 1.12 um"),
    ({"switch_nmos": 0.35}, "switch_nmos 0.35 um"),
    ({"hold_pmos": 0.0}, "hold_pmos 0.0 is not a positive width"),
    ({"leg_fingers": "3"}, "leg_fingers '3'"),
])
def test_illegal_parameter_fails(changes, message):
    with pytest.raises(LayoutError, match=message):
        drawn(**changes)


def test_missing_parameter_fails():
    params = stage_params()
    del params["leg_pmos"]
    layout = db.Layout()
    KEEP.append(layout)
    with pytest.raises(LayoutError, match="no leg_pmos"):
        starved.draw_stage(layout, layout.create_cell("t"), params)
