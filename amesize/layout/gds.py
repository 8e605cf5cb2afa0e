import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from .tech.layers import gds_layer


def _boxes(element):
    """(layer, purpose, box, net) of a laygo2 element, flattened into design coordinates."""
    if isinstance(element, VirtualInstance):
        if element.transform not in ("R0", "MX", "MY"):
            raise ValueError(f"transform {element.transform} is not drawn")
        for child in element.native_elements.values():
            lower, upper = element.get_element_position(child)
            box = np.array([np.minimum(lower, upper), np.maximum(lower, upper)])
            yield child.layer[0], child.layer[1], box, child.netname
    elif isinstance(element, Pin):
        yield element.layer[0], "pin", np.asarray(element.bbox), element.netname
    elif isinstance(element, Rect):
        # a routed wire is its centre line grown by its extensions
        grow = np.array([[-element.hextension, -element.vextension], [element.hextension, element.vextension]])
        yield element.layer[0], element.layer[1], np.asarray(element.bbox) + grow, element.netname
    else:
        raise TypeError(f"cannot write {type(element).__name__} to GDS")


def write(design, path, dbu_nm=1):
    """Write a laygo2 design to GDS with klayout.db, one cell, merged per layer."""
    layout = kdb.Layout()
    layout.dbu = dbu_nm / 1000
    cell = layout.create_cell(design.name)
    regions = {}
    for element in design.elements.values():
        if isinstance(element, Text):
            continue
        for name, purpose, box, _net in _boxes(element):
            key = gds_layer(name, "drawing" if purpose == "drawing" else purpose)
            regions.setdefault(key, kdb.Region()).insert(kdb.Box(*[int(round(v)) for v in box.flatten()]))
    for (layer, datatype), region in sorted(regions.items()):
        cell.shapes(layout.layer(layer, datatype)).insert(region.merged())
    for element in design.elements.values():
        if isinstance(element, Pin):
            layer, datatype = gds_layer(element.layer[0], "label")
            (x0, y0), (x1, y1) = np.asarray(element.bbox)
            text = kdb.Text(element.netname, kdb.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2)))
            cell.shapes(layout.layer(layer, datatype)).insert(text)
    layout.write(str(path))
    return layout
