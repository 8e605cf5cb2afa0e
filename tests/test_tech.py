import numpy as np
import pytest
from laygo2.object.database import Design

from amesize.layout import gds
from amesize.layout.tech import TEMPLATES, gds_layer, routing_grid
from amesize.layout.tech.templates import draw_via


@pytest.mark.parametrize("name, vertical, horizontal, cut", [
    ("routing_12", "met2", "met1", "via1"),
    ("routing_23", "met2", "met3", "via2"),
    ("routing_34", "met4", "met3", "via3"),
])
def test_routing_grid_layers(name, vertical, horizontal, cut):
    grid = routing_grid(name, x_tracks=[0, 3000], x_widths=[800, 800], x_extensions=[400, 400],
                        y_tracks=[-2000, 1000], y_widths=[600, 1000], y_extensions=[500, 500])
    design = Design(name="grid", libname="tests")
    across = design.route(grid=grid, mn=[[0, 1], [1, 1]])
    up = design.route(grid=grid, mn=[[1, 0], [1, 1]])
    via = design.via(grid=grid, mn=[1, 1])
    assert list(across.layer) == [horizontal, "drawing"]
    assert list(up.layer) == [vertical, "drawing"]

    # the horizontal wire is its track's width, and runs on by its extension
    assert across.vextension == 500 and across.hextension == 500
    assert np.array_equal(across.bbox, [[0, 1000], [3000, 1000]])

    # the via array lies inside the crossing of the two wires
    boxes = [child.bbox for child in via.native_elements.values()]
    assert boxes and all(child.layer[0] == cut for child in via.native_elements.values())
    xs = [x for box in boxes for x in (box[0][0], box[1][0])]
    ys = [y for box in boxes for y in (box[0][1], box[1][1])]
    assert -400 < min(xs) and max(xs) < 400 and -500 < min(ys) and max(ys) < 500


def test_unknown_grid_and_missing_width():
    with pytest.raises(KeyError):
        routing_grid("routing_45", [0], [800], [0], [800], [0], [0])
    with pytest.raises(ValueError):
        routing_grid("routing_34", [0, 100], [800], [0], [800], [0], [0])


def test_via_too_small_refused():
    with pytest.raises(ValueError, match="holds no cut"):
        draw_via("via2", 0, 0, 300, 300)


def test_template_layers_are_kit_layers(tmp_path):
    design = Design(name="templates", libname="tests")
    design.append(TEMPLATES["pmos_lvt"].generate(name="p", params={"fingers": 2, "w": 1000, "l": 500}))
    design.append(TEMPLATES["nmos_lvt"].generate(name="n", params={"fingers": 2, "w": 1000, "l": 500}))
    layout = gds.write(design, tmp_path / "templates.gds")
    drawn = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for name in ("diff", "poly", "licon", "li1", "mcon", "met1", "npc", "psdm", "nsdm", "lvtn", "nwell"):
        assert gds_layer(name) in drawn


def test_unknown_layer_refused():
    with pytest.raises(KeyError):
        gds_layer("met9")
