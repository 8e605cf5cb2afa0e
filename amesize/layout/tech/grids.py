import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from . import rules
from .templates import TEMPLATES

# vertical layer first, as laygo2 orders a routing grid
ROUTING = {
    "routing_12": {"vlayer": "met2", "hlayer": "met1", "via": "via1"},
    "routing_23": {"vlayer": "met2", "hlayer": "met3", "via": "via2"},
    "routing_34": {"vlayer": "met4", "hlayer": "met3", "via": "via3"},
}


def placement_grid(pitch_x, pitch_y):
    """MOS columns at one poly pitch, rows of a fixed height."""
    vgrid = OneDimGrid(name="mos_x", scope=[0, pitch_x], elements=[0])
    hgrid = OneDimGrid(name="mos_y", scope=[0, pitch_y], elements=[0])
    return PlacementGrid(name="placement_mos", vgrid=vgrid, hgrid=hgrid)


def routing_grid(name, x_tracks, x_scope, x_widths, y_tracks, y_scope, y_widths):
    """A routing grid with tracks of their own widths, vertical layer on x."""
    spec = ROUTING[name]
    vlayer = [spec["vlayer"], "drawing"]
    hlayer = [spec["hlayer"], "drawing"]
    vpin = [spec["vlayer"], "pin"]
    hpin = [spec["hlayer"], "pin"]
    via = TEMPLATES[spec["via"]]
    nx, ny = len(x_tracks), len(y_tracks)
    # each via fills the crossing of its two tracks
    viamap = CMA(
        elements=np.array(
            [[via.sized(x_widths[i], y_widths[j]) for j in range(ny)] for i in range(nx)],
            dtype=object,
        ),
        dtype=object,
    )
    grid = RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=x_scope, elements=list(x_tracks)),
        hgrid=OneDimGrid(name=name + "_y", scope=y_scope, elements=list(y_tracks)),
        vwidth=CM(list(x_widths)),
        hwidth=CM(list(y_widths)),
        vextension=CM([0] * nx),
        hextension=CM([0] * ny),
        vlayer=CMA(elements=np.array([vlayer] * nx, dtype=object), dtype=object),
        hlayer=CMA(elements=np.array([hlayer] * ny, dtype=object), dtype=object),
        pin_vlayer=CMA(elements=np.array([vpin] * nx, dtype=object), dtype=object),
        pin_hlayer=CMA(elements=np.array([hpin] * ny, dtype=object), dtype=object),
        viamap=viamap,
        primary_grid="horizontal",
    )
    return grid


def snap_tracks(values):
    return [rules.snap(v) for v in values]
