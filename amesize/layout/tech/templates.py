import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as r

LIBNAME = "amesize_sky130"
GATE_OVERHANG = 550


class Shapes:
    """Boxes and pins collected for one template instance."""

    def __init__(self):
        self.boxes = []
        self.pins = {}

    def add(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box {x0},{y0} {x1},{y1}")
        self.boxes.append((layer, (x0, y0, x1, y1), net))

    def pin(self, name, layer, x0, y0, x1, y1, net=None):
        self.pins[name] = (layer, (x0, y0, x1, y1), net or name)

    def bbox(self):
        xs = [b[1][0] for b in self.boxes] + [b[1][2] for b in self.boxes]
        ys = [b[1][1] for b in self.boxes] + [b[1][3] for b in self.boxes]
        return np.array([[min(xs), min(ys)], [max(xs), max(ys)]])

    def instance(self, name, cellname, transform="R0"):
        elements = {}
        for index, (layer, (x0, y0, x1, y1), net) in enumerate(self.boxes):
            elements[f"{layer}_{index}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net)
        pins = {}
        for pin_name, (layer, (x0, y0, x1, y1), net) in self.pins.items():
            pins[pin_name] = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net)
        box = self.bbox()
        return VirtualInstance(
            name=name,
            libname=LIBNAME,
            cellname=cellname,
            xy=np.array([0, 0]),
            native_elements=elements,
            unit_size=box[1] - np.minimum(box[0], 0),
            pins=pins,
            transform=transform,
        )


def contact_column(shapes, x_center, y0, y1, net=None, diff=True):
    """licon, li1, mcon and met1 along one source or drain, from y0 to y1 of diffusion."""
    half = r.LICON // 2
    enclosure = r.LICON_DIFF_ENC if diff else r.LICON_TAP_ENC
    licons = r.cut_row(y0, y1, r.LICON, r.LICON_SPACE, enclosure)
    if not licons:
        raise ValueError("diffusion too short for a contact")
    for y in licons:
        shapes.add("licon", x_center - half, y, x_center + half, y + r.LICON)
    li_y0, li_y1 = licons[0] - r.LI_ENC, licons[-1] + r.LICON + r.LI_ENC
    shapes.add("li1", x_center - r.LI_WIDTH // 2, li_y0, x_center + r.LI_WIDTH // 2, li_y1, net)
    mcons = r.cut_row(li_y0, li_y1, r.MCON, r.MCON_SPACE, r.M1_MCON_ENC_END)
    for y in mcons:
        shapes.add("mcon", x_center - half, y, x_center + half, y + r.MCON)
    m1_half = half + r.M1_MCON_ENC + r.LICON_GATE_SPACE // 2
    m1 = (x_center - m1_half, mcons[0] - r.M1_MCON_ENC_END, x_center + m1_half, mcons[-1] + r.MCON + r.M1_MCON_ENC_END)
    shapes.add("met1", *m1, net)
    return m1


def mos_geometry(fingers, w, l):
    """x extents of the diffusion regions and gates of a row with one dummy at each end."""
    sd = r.LICON + 2 * r.LICON_GATE_SPACE
    sd = max(sd, r.DIFF_POLY_EXT)
    pitch = l + sd
    regions = [(k * pitch, k * pitch + sd) for k in range(fingers + 3)]
    gates = [(j * pitch + sd, j * pitch + sd + l) for j in range(fingers + 2)]
    return {"sd": sd, "pitch": pitch, "regions": regions, "gates": gates, "width": regions[-1][1], "w": w, "l": l}


def region_net(k, fingers):
    """Outer dummy regions and odd regions are sources, even ones drains."""
    if k == 0 or k == fingers + 2 or k % 2 == 1:
        return "S"
    return "D"


def draw_mos(fingers, w, l, kind):
    """One row of equal fingers, sources and drains contacted up to met1, gates on a poly and met1 bus above.

    The end gates are dummies tied to the source, so each is a transistor with every terminal on one net.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError("a row needs an even number of fingers, so that both ends are sources")
    g = mos_geometry(fingers, w, l)
    shapes = Shapes()
    width = g["width"]
    shapes.add("diff", 0, 0, width, w)

    # gate poly and its contacts above the diffusion
    bus_y0 = w + r.POLY_LICON_DIFF_SPACE - r.LICON_POLY_ENC
    licon_y0 = w + r.POLY_LICON_DIFF_SPACE
    licon_y1 = licon_y0 + r.LICON
    bus_y1 = licon_y1 + r.LICON_POLY_ENC
    half = r.LICON // 2
    last = fingers + 1
    for j, (x0, x1) in enumerate(g["gates"]):
        shapes.add("poly", x0, -r.POLY_ENDCAP, x1, bus_y1)
        xc = (x0 + x1) // 2
        shapes.add("licon", xc - half, licon_y0, xc + half, licon_y1)
        if j in (0, last):
            net = "S"
            shapes.add("li1", xc - half - r.LI_ENC, licon_y0 - r.LI_ENC, xc + half + r.LI_ENC, licon_y1 + r.LI_ENC, net)
    first_gate, last_gate = g["gates"][1], g["gates"][fingers]
    shapes.add("poly", first_gate[0], bus_y0, last_gate[1], bus_y1)
    first_c = (first_gate[0] + first_gate[1]) // 2
    last_c = (last_gate[0] + last_gate[1]) // 2
    shapes.add("npc", g["gates"][0][0] + l // 2 - half - r.NPC_ENC, licon_y0 - r.NPC_ENC,
               g["gates"][last][0] + l // 2 + half + r.NPC_ENC, licon_y1 + r.NPC_ENC)
    gate_li = (first_c - half - r.LI_ENC, licon_y0 - r.LI_ENC, last_c + half + r.LI_ENC, licon_y1 + r.LI_ENC)
    shapes.add("li1", *gate_li, "G")
    for j in range(1, fingers + 1):
        xc = (g["gates"][j][0] + g["gates"][j][1]) // 2
        shapes.add("mcon", xc - half, licon_y0, xc + half, licon_y1)
    # the met1 bus runs on past both ends of the diffusion, where a cell can take the gate up clear of the stripes
    gate_m1 = (-GATE_OVERHANG, licon_y0 - r.M1_MCON_ENC_END, width + GATE_OVERHANG, licon_y1 + r.M1_MCON_ENC_END)
    shapes.add("met1", *gate_m1, "G")
    shapes.pin("G", "met1", *gate_m1)

    # sources and drains
    for k, (x0, x1) in enumerate(g["regions"]):
        net = region_net(k, fingers)
        xc = (x0 + x1) // 2
        m1 = contact_column(shapes, xc, 0, w, net)
        shapes.pin(f"{net}{k}", "met1", *m1, net)

    # dummy gates to the outer regions on li1
    for j, k in ((0, 0), (last, fingers + 2)):
        xc_gate = (g["gates"][j][0] + g["gates"][j][1]) // 2
        xc_region = (g["regions"][k][0] + g["regions"][k][1]) // 2
        lo, hi = sorted((xc_gate, xc_region))
        shapes.add("li1", lo - r.LI_WIDTH // 2, licon_y0 - r.LI_ENC, hi + r.LI_WIDTH // 2, licon_y1 + r.LI_ENC, "S")
        shapes.add("li1", xc_region - r.LI_WIDTH // 2, w // 2, xc_region + r.LI_WIDTH // 2, licon_y1 + r.LI_ENC, "S")

    # implant and threshold layers
    implant = "psdm" if kind == "pmos" else "nsdm"
    shapes.add(implant, -r.IMPLANT_ENC, -r.IMPLANT_ENC, width + r.IMPLANT_ENC, w + r.IMPLANT_ENC)
    shapes.add("lvtn", -r.LVTN_ENC, -r.LVTN_ENC, width + r.LVTN_ENC, w + r.LVTN_ENC)
    if kind == "pmos":
        shapes.add("nwell", -r.NWELL_ENC, -r.NWELL_ENC, width + r.NWELL_ENC, w + r.NWELL_ENC)
    return shapes, g


def draw_tap_ring(x0, y0, x1, y1, kind, width=410):
    """A ring of tap with its implant, contacted up to met1, inner edge at x0, y0, x1, y1."""
    shapes = Shapes()
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        shapes.add("tap", *side)
    implant = "nsdm" if kind == "ntap" else "psdm"
    e = r.IMPLANT_ENC
    shapes.add(implant, outer[0] - e, outer[1] - e, outer[2] + e, y0 + e)
    shapes.add(implant, outer[0] - e, y1 - e, outer[2] + e, outer[3] + e)
    shapes.add(implant, outer[0] - e, y0 + e, x0 + e, y1 - e)
    shapes.add(implant, x1 - e, y0 + e, outer[2] + e, y1 - e)

    half = r.LICON // 2
    mid = width // 2
    net = "B"
    # horizontal sides carry the corners, vertical sides run between them
    for (sx0, sy0, sx1, sy1), horizontal in zip(sides, (True, True, False, False)):
        if horizontal:
            yc = sy0 + mid
            cuts = r.cut_row(sx0, sx1, r.LICON, r.LICON_SPACE, r.LICON_TAP_ENC)
            for x in cuts:
                shapes.add("licon", x, yc - half, x + r.LICON, yc + half)
            mcons = r.cut_row(sx0, sx1, r.MCON, r.MCON_SPACE, r.LICON_TAP_ENC)
            for x in mcons:
                shapes.add("mcon", x, yc - half, x + r.MCON, yc + half)
            shapes.add("li1", sx0 + 40, yc - half - r.LI_ENC, sx1 - 40, yc + half + r.LI_ENC, net)
            shapes.add("met1", sx0 + 40, yc - half - r.M1_MCON_ENC_END, sx1 - 40, yc + half + r.M1_MCON_ENC_END, net)
        else:
            xc = sx0 + mid
            cuts = r.cut_row(sy0 + width, sy1 - width, r.LICON, r.LICON_SPACE, r.LICON_TAP_ENC)
            for y in cuts:
                shapes.add("licon", xc - half, y, xc + half, y + r.LICON)
            mcons = r.cut_row(sy0 + width, sy1 - width, r.MCON, r.MCON_SPACE, r.LICON_TAP_ENC)
            for y in mcons:
                shapes.add("mcon", xc - half, y, xc + half, y + r.MCON)
            shapes.add("li1", xc - half - r.LI_ENC, sy0 - 100, xc + half + r.LI_ENC, sy1 + 100, net)
            shapes.add("met1", xc - half - r.M1_MCON_ENC_END, sy0 - 100, xc + half + r.M1_MCON_ENC_END, sy1 + 100, net)
    if kind == "ntap":
        n = r.NWELL_ENC
        shapes.add("nwell", outer[0] - n, outer[1] - n, outer[2] + n, outer[3] + n)
    top = sides[1]
    shapes.pin("B", "met1", top[0] + 40, top[1] + mid - half - r.M1_MCON_ENC_END, top[2] - 40,
               top[1] + mid + half + r.M1_MCON_ENC_END)
    return shapes


def draw_tap_row(x0, x1, kind, height=410, reach=0):
    """A horizontal strip of tap with its implant, contacted up to met1, from x0 to x1 and y 0 to height.

    Its li1 and met1 run on by reach at both ends, to merge into a ring that the strip abuts.
    """
    shapes = Shapes()
    shapes.add("tap", x0, 0, x1, height)
    implant = "nsdm" if kind == "ntap" else "psdm"
    shapes.add(implant, x0 - r.IMPLANT_ENC, -r.IMPLANT_ENC, x1 + r.IMPLANT_ENC, height + r.IMPLANT_ENC)
    half = r.LICON // 2
    yc = height // 2
    for x in r.cut_row(x0, x1, r.LICON, r.LICON_SPACE, r.LICON_TAP_ENC):
        shapes.add("licon", x, yc - half, x + r.LICON, yc + half)
    for x in r.cut_row(x0, x1, r.MCON, r.MCON_SPACE, r.LICON_TAP_ENC):
        shapes.add("mcon", x, yc - half, x + r.MCON, yc + half)
    shapes.add("li1", x0 + 40 - reach, yc - half - r.LI_ENC, x1 - 40 + reach, yc + half + r.LI_ENC, "B")
    m1 = (x0 + 40 - reach, yc - half - r.M1_MCON_ENC_END, x1 - 40 + reach, yc + half + r.M1_MCON_ENC_END)
    shapes.add("met1", *m1, "B")
    shapes.pin("B", "met1", *m1)
    if kind == "ntap":
        shapes.add("nwell", x0 - r.NWELL_ENC, -r.NWELL_ENC, x1 + r.NWELL_ENC, height + r.NWELL_ENC)
    return shapes


def draw_via(layer, x0, y0, x1, y1, enclosure_y=None):
    """An array of cuts of one via layer filling a box, with the enclosures of both metals.

    A narrower enclosure_y suits a cut row along a thin wire, whose long sides keep the end enclosure.
    """
    size, space, enclosure = {
        "via1": (r.VIA1, r.VIA1_SPACE, r.VIA1_ENC_END),
        "via2": (r.VIA2, r.VIA2_SPACE, r.VIA2_M3_ENC_END),
        "via3": (r.VIA3, r.VIA3_SPACE, r.VIA3_M3_ENC_END),
        "mcon": (r.MCON, r.MCON_SPACE, r.M1_MCON_ENC_END),
    }[layer]
    shapes = Shapes()
    xs = r.cut_row(x0, x1, size, space, enclosure)
    ys = r.cut_row(y0, y1, size, space, enclosure if enclosure_y is None else enclosure_y)
    if not xs or not ys:
        raise ValueError(f"{layer} box {x0},{y0} {x1},{y1} holds no cut")
    for x in xs:
        for y in ys:
            shapes.add(layer, x, y, x + size, y + size)
    return shapes


def _template(name, draw):
    """A laygo2 template around a drawing function that returns Shapes, or Shapes and geometry."""

    def shapes(params):
        drawn = draw(**params)
        return drawn[0] if isinstance(drawn, tuple) else drawn

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return shapes(params).instance(name, template_name, transform)

    template_name = name
    return UserDefinedTemplate(
        bbox_func=lambda params: shapes(params).bbox(),
        pins_func=lambda params: shapes(params).instance(None, template_name).pins,
        generate_func=generate,
        name=name,
    )


TEMPLATES = {
    "pmos_lvt": _template("pmos_lvt", lambda fingers, w, l: draw_mos(fingers, w, l, "pmos")),
    "nmos_lvt": _template("nmos_lvt", lambda fingers, w, l: draw_mos(fingers, w, l, "nmos")),
    "ntap_ring": _template("ntap_ring", lambda x0, y0, x1, y1: draw_tap_ring(x0, y0, x1, y1, "ntap")),
    "ptap_ring": _template("ptap_ring", lambda x0, y0, x1, y1: draw_tap_ring(x0, y0, x1, y1, "ptap")),
    "ntap_row": _template("ntap_row", lambda x0, x1, reach=0: draw_tap_row(x0, x1, "ntap", reach=reach)),
    "ptap_row": _template("ptap_row", lambda x0, x1, reach=0: draw_tap_row(x0, x1, "ptap", reach=reach)),
    "via1": _template("via1", lambda x0, y0, x1, y1: draw_via("via1", x0, y0, x1, y1)),
    "via2": _template("via2", lambda x0, y0, x1, y1: draw_via("via2", x0, y0, x1, y1)),
    "via3": _template("via3", lambda x0, y0, x1, y1: draw_via("via3", x0, y0, x1, y1)),
}
