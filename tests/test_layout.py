import klayout.db as db
import pytest

from sprit import build, pcells
from sprit.layout import lef, template
from sprit.layout.devices import draw_strip
from sprit.layout.template import Canvas, LayoutError
from sprit.library import CELLS
from sprit.pcells.inverter import stage_sizes
from sprit.pcells.tapered_driver import driver_stages


KEEP = []   # layouts must outlive the cells handed out


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    KEEP.append(layout)
    return Canvas(layout, layout.create_cell("t"))


# DEVICE LAYER

def test_smallest_finger_draws():
    strip = draw_strip(canvas(), "nmos", 0.5, 0.6, 2, 0.30)
    assert len(strip.gates) == 2 and len(strip.columns) == 3


@pytest.mark.parametrize("width", [0.295, 0.0, -0.3])
def test_finger_under_minimum_fails(width):
    with pytest.raises(LayoutError, match="finger width .* under the minimum 0.3"):
        draw_strip(canvas(), "nmos", 0.5, 0.6, 1, width)


def test_finger_off_grid_fails():
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        draw_strip(canvas(), "pmos", 0.5, 2.06, 1, 0.742)


def test_finger_over_row_band_fails():
    draw_strip(canvas(), "nmos", 0.5, 0.48, 1, template.MAX_NMOS_FINGER, template.MAX_NMOS_FINGER)
    with pytest.raises(LayoutError, match="over the 0.96 um"):
        draw_strip(canvas(), "nmos", 0.5, 0.48, 1, 0.965, template.MAX_NMOS_FINGER)


@pytest.mark.parametrize("fingers", [0, "2", 1.5, None])
def test_garbled_fingers_fail(fingers):
    with pytest.raises(LayoutError, match="fingers"):
        draw_strip(canvas(), "nmos", 0.5, 0.6, fingers, 0.74)


def test_unknown_device_kind_fails():
    with pytest.raises(LayoutError, match="device kind 'nokit_nmos'"):
        draw_strip(canvas(), "nokit_nmos", 0.5, 0.6, 1, 0.74)


def test_missing_width_fails():
    with pytest.raises(LayoutError, match="not a number"):
        draw_strip(canvas(), "pmos", 0.5, 2.06, 1, None)


# ROW TEMPLATE

def test_site_multiple_passes_and_off_site_fails():
    assert template.check_width(2.40) == 5
    for width in (2.405, 2.395, 0.0):
        with pytest.raises(LayoutError, match="multiple of the site width 0.48"):
            template.check_width(width)


def test_width_for_rounds_up_and_honours_width_sites():
    assert template.width_for(1.92) == 1.92
    assert template.width_for(1.925) == 2.40
    assert template.width_for(1.0, width_sites=6) == 2.88
    with pytest.raises(LayoutError, match="under the 5 sites"):
        template.width_for(2.0, width_sites=4)
    with pytest.raises(LayoutError, match="whole number of sites"):
        template.width_for(2.0, width_sites=5.5)


def test_bias_track_inside_the_cell():
    assert template.bias_track(1, 0.96) == (0.38, 0.30, 0.58, 3.48)
    assert template.bias_track(2, 1.06)[2] == 1.06
    with pytest.raises(LayoutError, match="bias track 2 is not inside"):
        template.bias_track(2, 1.05)
    with pytest.raises(LayoutError, match="bias track 0 is not inside"):
        template.bias_track(0, 0.96)
    with pytest.raises(LayoutError, match="bias track '1'"):
        template.bias_track("1", 0.96)


def test_stage_finger_over_band_asks_for_fingers():
    assert stage_sizes(3.0, 1.43, 3) == (3, 0.74, 1.06)
    with pytest.raises(LayoutError, match="add fingers"):
        stage_sizes(2.0, 1.6, 1)
    with pytest.raises(LayoutError, match="pn_ratio"):
        stage_sizes(2.0, 0.0, 2)


def test_driver_stages_taper_and_garbled_ratio():
    sizes = driver_stages(2, 8.0, 2.74, 8, [1.444, 1.608])
    assert [s[0] for s in sizes] == [3, 8]
    with pytest.raises(LayoutError, match="2 values for 3 stages"):
        driver_stages(3, 8.0, 2.0, 8, [1.5, 1.5])
    with pytest.raises(LayoutError, match="taper"):
        driver_stages(2, 8.0, 0.5, 8, 1.5)


# RELEASED CELLS AND LEF

@pytest.mark.parametrize("name", sorted(CELLS))
def test_released_cell_lef_follows_subcircuit(name):
    pcells.library()
    layout, top = build.draw(name)
    text = lef.macro(top, CELLS[name]["ports"], build.directions(CELLS[name]))
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == CELLS[name]["ports"]
    assert "SITE CoreSite" in text and " BY 3.78 ;" in text
    subckt = next(ln for ln in open(f"cells/{name}.cdl").read().split("\n") if ln.startswith(".SUBCKT")).split()
    assert subckt[1] == name and subckt[2:] == CELLS[name]["ports"]


def small_cell(width=0.96, label_layer="Metal1.text", pin_layer="Metal1.pin", label="A"):
    c = canvas()
    if width == 0.96:
        template.draw_frame(c, width)
    else:
        c.box("prBoundary", 0, 0, width, template.ROW_HEIGHT)
        for name in ("Metal1", "Metal1.pin"):
            c.box(name, 0, -0.22, width, 0.22)
            c.box(name, 0, 3.56, width, 4.0)
        c.label("Metal1.text", "VSS", 0.3, 0)
        c.label("Metal1.text", "VDD", 0.3, 3.78)
    drawn = pin_layer.split(".")[0]
    c.box(drawn, 0.3, 1.52, 0.62, 1.84)
    c.box(pin_layer, 0.3, 1.52, 0.62, 1.84)
    c.label(label_layer, label, 0.46, 1.68)
    return c.cell


def test_lef_writer_small_cell():
    text = lef.macro(small_cell(), ["A", "VDD", "VSS"], {"A": "INPUT"})
    assert "RECT 0.3 1.52 0.62 1.84" in text


def test_lef_pin_on_wrong_layer_fails():
    with pytest.raises(LayoutError, match="pin A is on Metal2, not Metal1"):
        lef.macro(small_cell(label_layer="Metal2.text", pin_layer="Metal2.pin"), ["A", "VDD", "VSS"], {})


def test_lef_bias_pin_on_metal1_fails():
    with pytest.raises(LayoutError, match="pin VBN is on Metal1, not Metal2"):
        lef.macro(small_cell(label="VBN"), ["VBN", "VDD", "VSS"], {})


def test_lef_label_on_other_layer_fails():
    cell = small_cell()
    cell.shapes(cell.layout().layer(5, 0)).insert(db.DText("B", db.DTrans(db.DVector(0.4, 1.6))))
    with pytest.raises(LayoutError, match="label B is on layer 5/0"):
        lef.macro(cell, ["A", "B", "VDD", "VSS"], {})


def test_lef_cell_off_site_grid_fails():
    with pytest.raises(LayoutError, match="off the 0.48 um site grid"):
        lef.macro(small_cell(width=1.0), ["A", "VDD", "VSS"], {})


def test_lef_missing_label_and_stray_label_fail():
    with pytest.raises(LayoutError, match="port Y has no label"):
        lef.macro(small_cell(), ["A", "Y", "VDD", "VSS"], {})
    with pytest.raises(LayoutError, match="labels A are not ports"):
        lef.macro(small_cell(), ["VDD", "VSS"], {})


def test_lef_label_off_pin_shape_fails():
    cell = small_cell()
    cell.shapes(cell.layout().layer(8, 25)).insert(db.DText("Y", db.DTrans(db.DVector(0.8, 2.5))))
    with pytest.raises(LayoutError, match="label Y is not on a Metal1.pin shape"):
        lef.macro(cell, ["A", "Y", "VDD", "VSS"], {})


def test_library_registers_every_pcell():
    library = pcells.library()
    assert library.name() == "Sprit"
    assert sorted(library.layout().pcell_names()) == ["DelayElement", "DelayStage", "ReplicaBias", "TaperedDriver"]
