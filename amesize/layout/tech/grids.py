import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import UserDefinedTemplate

from .templates import draw_via

# met1 and met3 run horizontally, met2 and met4 vertically
ROUTING = {
    "routing_12": ("met2", "met1", "via1"),
    "routing_23": ("met2", "met3", "via2"),
    "routing_34": ("met4", "met3", "via3"),
}


def placement_grid(pitch_x, pitch_y):
    """MOS columns at one poly pitch, rows of a fixed height."""
    vgrid = OneDimGrid(name="mos_x", scope=[0, pitch_x], elements=[0])
    hgrid = OneDimGrid(name="mos_y", scope=[0, pitch_y], elements=[0])
    return PlacementGrid(name="placement_mos", vgrid=vgrid, hgrid=hgrid)


def via_template(layer, width, height):
    """A via array that fills the crossing of two tracks, centred on the grid point."""
    box = (-(width // 2), -(height // 2), width // 2, height // 2)

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return draw_via(layer, *box).instance(name, layer)

    return UserDefinedTemplate(
        bbox_func=lambda params: np.array([box[:2], box[2:]]),
        pins_func=lambda params: {},
        generate_func=generate,
        name=f"{layer}_{width}x{height}",
    )


def routing_grid(name, x_tracks, x_widths, y_tracks, y_widths, x_extensions, y_extensions):
    """A routing grid whose tracks each have their own width and end extension.

    Tracks are absolute positions, so the grid is used with a scope wider than the cell.
    """
    vlayer, hlayer, via = ROUTING[name]
    nx, ny = len(x_tracks), len(y_tracks)
    if not (nx == len(x_widths) == len(x_extensions) and ny == len(y_widths) == len(y_extensions)):
        raise ValueError("every track needs a width and an extension")
    viamap = np.empty((nx, ny), dtype=object)
    for i in range(nx):
        for j in range(ny):
            viamap[i, j] = via_template(via, x_widths[i], y_widths[j])
    low = min(min(x_tracks), min(y_tracks)) - 1000
    high = max(max(x_tracks), max(y_tracks)) + 1000
    scope = [low, low + 2 * (high - low)]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=scope, elements=list(x_tracks)),
        hgrid=OneDimGrid(name=name + "_y", scope=scope, elements=list(y_tracks)),
        vwidth=CM(list(x_widths)),
        hwidth=CM(list(y_widths)),
        vextension=CM(list(x_extensions)),
        hextension=CM(list(y_extensions)),
        vlayer=CM([[vlayer, "drawing"]] * nx, dtype=object),
        hlayer=CM([[hlayer, "drawing"]] * ny, dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]] * nx, dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]] * ny, dtype=object),
        viamap=CMA(elements=viamap, dtype=object),
        primary_grid="horizontal",
    )
