# ==============================================================================
# test_series_resistance.py : resistance of drawn shapes
# ==============================================================================

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import series_resistance as sr  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), sr.KIT_TECH)


@pytest.fixture(scope="module")
def kit():
    return sr.kit_resistances(KIT)


def write_gds(path, shapes, pins):
    """shapes: (layer name, x1, y1, x2, y2) in um; pins: (layer, name, box)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, *box in shapes:
        top.shapes(layout.layer(sr.GDS_LAYER[name], 0)).insert(db.DBox(*box))
    for name, text, box in pins:
        number = sr.GDS_LAYER[name]
        top.shapes(layout.layer(number, sr.PIN_DATATYPE)).insert(db.DBox(*box))
        centre = db.DBox(*box).center()
        top.shapes(layout.layer(number, sr.TEXT_DATATYPE)).insert(db.DText(text, centre.x, centre.y))
    layout.write(str(path))
    return str(path)


def between(gds, kit, first, second):
    layout = sr.Layout(gds, kit)
    _, raster, ground, _ = layout.net(first)
    metal, box = layout.pin(second)
    return raster.resistance(ground, raster.cells(metal, [box]))

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def test_kit_values(kit):
    sheet, cut = kit
    assert sheet["metal4"] == pytest.approx(0.088)
    assert sheet["metal7"] == pytest.approx(0.011)
    assert cut["via4"] == pytest.approx(9.0)
    assert cut["via6"] == pytest.approx(1.1)


def test_garbled_tech_fails(tmp_path):
    deck = tmp_path / "extract.tech"
    deck.write_text("variants (),(lvs)\n resist (allm1)/metal1 110\n contact via1 9000\n")
    with pytest.raises(ValueError):
        sr.kit_resistances(str(deck))


def test_missing_tech_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sr.kit_resistances(str(tmp_path / "none.tech"))

# ------------------------------------------------------------------------------
# Straps and cuts
# ------------------------------------------------------------------------------

def test_strap_squares_both_ends(tmp_path, kit):
    # 100 um by 4 um of TopMetal2, 4 um pins at each end: 92 / 4 = 23 squares
    gds = write_gds(tmp_path / "strap.gds", [("metal7", 0, 0, 100, 4)],
                    [("metal7", "a", (0, 0, 4, 4)), ("metal7", "b", (96, 0, 100, 4))])
    expected = 23 * kit[0]["metal7"]
    assert between(gds, kit, "a", "b") == pytest.approx(expected, rel=1e-6)
    assert between(gds, kit, "b", "a") == pytest.approx(expected, rel=1e-6)


def test_narrow_strap_on_metal4(tmp_path, kit):
    # 0.6 um of Metal4, 60.6 um between the pins: 101 squares
    gds = write_gds(tmp_path / "spine.gds", [("metal4", 0, 0, 61.8, 0.6)],
                    [("metal4", "a", (0, 0, 0.6, 0.6)), ("metal4", "b", (61.2, 0, 61.8, 0.6))])
    assert between(gds, kit, "a", "b") == pytest.approx(101 * 0.088, rel=1e-6)


def test_via_stack(tmp_path, kit):
    # One cut of each level from Metal1 to TopMetal2, pads covered by the pins
    shapes = [(metal, 0, 0, 4, 4) for metal in sr.METALS]
    shapes += [(cut, 1.5, 1.5, 2.5, 2.5) for cut in sr.CUTS]
    gds = write_gds(tmp_path / "stack.gds", shapes,
                    [("metal1", "a", (0, 0, 4, 4)), ("metal7", "b", (0, 0, 4, 4))])
    expected = sum(kit[1][cut] for cut in sr.CUTS)
    assert expected == pytest.approx(4 * 9.0 + 2.2 + 1.1)
    assert between(gds, kit, "a", "b") == pytest.approx(expected, rel=1e-9)


def test_parallel_cuts(tmp_path, kit):
    shapes = [("metal4", 0, 0, 4, 4), ("metal5", 0, 0, 4, 4)]
    shapes += [("via4", 0.5 + i, 0.5, 0.69 + i, 0.69) for i in range(3)]
    gds = write_gds(tmp_path / "cuts.gds", shapes,
                    [("metal4", "a", (0, 0, 4, 4)), ("metal5", "b", (0, 0, 4, 4))])
    assert between(gds, kit, "a", "b") == pytest.approx(9.0 / 3, rel=1e-9)


def test_missing_pin_fails(tmp_path, kit):
    gds = write_gds(tmp_path / "strap.gds", [("metal7", 0, 0, 100, 4)],
                    [("metal7", "a", (0, 0, 4, 4))])
    layout = sr.Layout(gds, kit)
    with pytest.raises(ValueError):
        layout.pin("b")
    with pytest.raises(ValueError):
        layout.net("b")


def test_open_strap_fails(tmp_path, kit):
    gds = write_gds(tmp_path / "open.gds", [("metal7", 0, 0, 40, 4), ("metal7", 50, 0, 100, 4)],
                    [("metal7", "a", (0, 0, 4, 4)), ("metal7", "b", (96, 0, 100, 4))])
    layout = sr.Layout(gds, kit)
    _, raster, ground, _ = layout.net("a")
    with pytest.raises(ValueError):
        raster.resistance(ground, raster.cells("metal7", [(96, 0, 100, 4)]))


def test_missing_gds_fails(tmp_path, kit):
    with pytest.raises(FileNotFoundError):
        sr.Layout(str(tmp_path / "none.gds"), kit)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_spread_both_orders():
    assert sr.spread([3.0, 1.0, 2.0]) == 2.0
    assert sr.spread([1.0, 3.0, 2.0]) == 2.0
    with pytest.raises(ValueError):
        sr.spread([])


def test_loop_spread_takes_worst_loop():
    # Loop 1 differs by 5 ohm between the paths, loop 0 by 1 ohm; the
    # offset between loops of one path is not a spread
    loops = {0: [10.0, 50.0], 1: [11.0, 55.0]}
    assert sr.loop_spread(loops) == pytest.approx(5.0)
    loops = {0: [11.0, 55.0], 1: [10.0, 50.0]}
    assert sr.loop_spread(loops) == pytest.approx(5.0)


def test_weights_mean_one():
    loops = {0: [0.0, 0.0], 1: [100.0, 100.0]}
    weights = sr.weights(loops, 10000.0)
    assert sum(weights) / 2 == pytest.approx(1.0)
    assert weights[0] / weights[1] == pytest.approx(1.01, rel=1e-9)


def test_rppd_value(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* Rd is one rppd unit of w = 1 um with R = 70.0 + 256.92 ohm/um * l\n"
                    "xrd1p  dacp  x     vss rppd w=1u l=38.65u\n")
    assert sr.rppd_resistance(str(cell), "xrd1p") == pytest.approx(70.0 + 256.92 * 38.65)
    with pytest.raises(ValueError):
        sr.rppd_resistance(str(cell), "xrd2p")
    cell.write_text("xrd1p  dacp  x     vss rppd w=1u l=38.65u\n")
    with pytest.raises(ValueError):
        sr.rppd_resistance(str(cell), "xrd1p")


def test_project_dac_resistors():
    root = os.path.join(os.path.dirname(__file__), "..")
    rd1, rd2 = sr.cell_resistances(root)
    assert rd1 == pytest.approx(10000, rel=1e-3)
    assert rd2 == pytest.approx(70000, rel=1e-3)
