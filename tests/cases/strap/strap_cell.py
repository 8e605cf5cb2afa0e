"""Test cells for the wiring reading: two fingers fed through a met3 strap of a chosen length."""
import sys
from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from amesize.layout import gds
from amesize.layout.tech import TEMPLATES, rules as r
from amesize.layout.tech.templates import draw_via, region_net

STRAP_WIDTH = 1000
CELLS = {"strap_short": 10_000, "strap_long": 60_000}


def rect(design, layer, x0, y0, x1, y1):
    design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))


def vias(design, layer, x0, y0, x1, y1, enclosure_y=None):
    design.append(draw_via(layer, x0, y0, x1, y1, enclosure_y).instance(None, layer))


def build(name, strap_length):
    fingers, w, l = 2, 5000, 1000
    design = Design(name=name, libname="amesize_tests")
    row = TEMPLATES["pmos_lvt"].generate(name="row", params={"fingers": fingers, "w": w, "l": l})
    design.append(row)
    width = int(row.bbox[1][0])
    pins = [row.pins[f"{region_net(k, fingers)}{k}"] for k in range(fingers + 3)]
    y0, y1 = int(pins[0].bbox[0][1]), int(pins[0].bbox[1][1])
    mid = w // 2
    lines = {"S": (-300, y0, width + 300, mid - r.M3_SPACE // 2), "D": (-300, mid + r.M3_SPACE // 2, width + 300, y1)}
    for k, pin in enumerate(pins):
        x0, x1 = int(pin.bbox[0][0]), int(pin.bbox[1][0])
        rect(design, "met2", x0, y0, x1, y1)
        vias(design, "via1", x0 - r.VIA1_ENC_END, y0, x1 + r.VIA1_ENC_END, y1)
        line = lines[region_net(k, fingers)]
        vias(design, "via2", x0 - r.VIA2_M3_ENC_END, line[1], x1 + r.VIA2_M3_ENC_END, line[3])
    for line in lines.values():
        rect(design, "met3", *line)

    # the strap under test, from the source line out to the VIN label
    s = lines["S"]
    strap = (s[2], s[1], s[2] + strap_length, s[1] + STRAP_WIDTH)
    rect(design, "met3", *strap)
    design.append(Pin(xy=[[strap[2] - 300, strap[1]], [strap[2], strap[3]]], layer=["met3", "pin"], netname="VIN"))
    d = lines["D"]
    design.append(Pin(xy=[[d[0], d[1]], [d[0] + 300, d[3]]], layer=["met3", "pin"], netname="VOUT"))
    gate = row.pins["G"].bbox
    design.append(Pin(xy=gate.tolist(), layer=["met1", "pin"], netname="GATE"))

    # body ring, tied to the first source on met1
    ring = (-700, -830, width + 700, w + 1370)
    ring_inst = TEMPLATES["ntap_ring"].generate(name="ring", params=dict(zip(("x0", "y0", "x1", "y1"), ring)))
    design.append(ring_inst)
    rect(design, "met1", ring[0] - 200, mid - 200, int(pins[0].bbox[0][0]) + 10, mid + 200)
    return design


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, length in CELLS.items():
        gds.write(build(name, length), out / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tests/strap")
