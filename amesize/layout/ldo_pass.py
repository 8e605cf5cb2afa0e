import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from .tech import rules as r
from .tech import TEMPLATES, mos_geometry, placement_grid, routing_grid
from .tech.templates import GATE_OVERHANG, draw_via, region_net

TAP_GAP = 300          # from a row's gate bus up to the n-tap strip above it
TAP_HEIGHT = 410
ROW_GAP = 400          # from an n-tap strip up to the next row's diffusion, clear of its lvtn
RING_CLEARANCE = 700   # from the array to the inner edge of the n-tap ring
STRAP_WIDTH = 1600     # met4 straps
STRAP_SPACE = 500
BAR_HEIGHT = 5000      # met4 bars, 10 um across both ways from the pin for electromigration at 10 mA
SPINE_WIDTH = 400      # met2 gate spines
MIN_FINGER_W = 2000    # two met3 lines and their vias across a row


def _rect(design, layer, x0, y0, x1, y1, net=None):
    design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net))


def _vias(design, layer, x0, y0, x1, y1, enclosure_y=None):
    inst = draw_via(layer, x0, y0, x1, y1, enclosure_y).instance(None, layer)
    design.append(inst)


def build(passdev):
    """The pass device: rows of equal fingers between VIN and VOUT straps on met3 and met4."""
    w = r.snap(round(passdev.finger_w_um * 1000))
    l = r.snap(round(passdev.l_um * 1000))
    nf = passdev.fingers_per_row
    if w < MIN_FINGER_W:
        raise ValueError(f"fingers of {w} nm leave no room for a VIN and a VOUT line on met3 across each row; draw {MIN_FINGER_W} nm or more")
    geometry = mos_geometry(nf, w, l)
    width = geometry["width"]
    row_top = w + r.POLY_LICON_DIFF_SPACE + r.LICON + r.LICON_POLY_ENC
    # an n-tap strip above every row keeps each p-diffusion within the latch-up distance of a tap
    row_pitch = r.snap(row_top + TAP_GAP + TAP_HEIGHT + ROW_GAP)

    design = Design(name="ldo_pass", libname="amesize")
    grid = placement_grid(geometry["pitch"], row_pitch)
    rows = []
    for i in range(passdev.rows):
        inst = TEMPLATES["pmos_lvt"].generate(name=f"row{i}", params={"fingers": nf, "w": w, "l": l})
        design.place(inst=inst, grid=grid, mn=[0, i])
        rows.append(inst)

    # met2 over every source and drain, met3 lines across each row: VIN low, VOUT high
    lines = {"VIN": [], "VOUT": []}
    for inst in rows:
        y = int(inst.xy[1])
        m1 = [inst.pins[f"{region_net(k, nf)}{k}"] for k in range(nf + 3)]
        m1_y0, m1_y1 = int(m1[0].bbox[0][1]), int(m1[0].bbox[1][1])
        mid = y + w // 2
        # heights in steps of 10 nm keep the line centres on the 5 nm grid
        vin_line = (-300, m1_y0, width + 300, mid - r.M3_SPACE // 2)
        vin_line = vin_line[:3] + (vin_line[3] - (vin_line[3] - vin_line[1]) % 10,)
        vout_line = (-300, mid + r.M3_SPACE // 2, width + 300, m1_y1)
        vout_line = vout_line[:3] + (vout_line[3] - (vout_line[3] - vout_line[1]) % 10,)
        lines["VIN"].append(vin_line)
        lines["VOUT"].append(vout_line)
        for k, pin in enumerate(m1):
            (x0, _), (x1, _) = pin.bbox
            x0, x1 = int(x0), int(x1)
            _rect(design, "met2", x0, m1_y0, x1, m1_y1)
            _vias(design, "via1", x0 - r.VIA1_ENC_END, m1_y0, x1 + r.VIA1_ENC_END, m1_y1)
            line = vin_line if region_net(k, nf) == "S" else vout_line
            _vias(design, "via2", x0 - r.VIA2_M3_ENC_END, line[1], x1 + r.VIA2_M3_ENC_END, line[3])

    # gate spines on met2, beyond both ends of the diffusion where the gate bus runs on
    spines = []
    gate_pins = [inst.pins["G"] for inst in rows]
    bar_y0 = int(gate_pins[0].bbox[0][1])
    array_top = int(rows[-1].xy[1]) + row_top
    ring = (-RING_CLEARANCE, -r.POLY_ENDCAP - RING_CLEARANCE, width + RING_CLEARANCE, array_top + RING_CLEARANCE)
    ring_width = 410
    cell_top = ring[3] + ring_width + r.NWELL_ENC
    reach = GATE_OVERHANG - SPINE_WIDTH // 2
    for xc in (-reach, width + reach):
        spine = (xc - SPINE_WIDTH // 2, bar_y0 - 200, xc + SPINE_WIDTH // 2, cell_top)
        spines.append(spine)
        _rect(design, "met2", *spine, "GATE")
        for pin in gate_pins:
            (_, gy0), (_, gy1) = pin.bbox
            yc = int(gy0 + gy1) // 2
            for x in r.cut_row(spine[0], spine[2], r.VIA1, r.VIA1_SPACE, r.VIA1_ENC_END):
                _rect(design, "via1", x, yc - r.VIA1 // 2, x + r.VIA1, yc + r.VIA1 // 2)

    # n-tap strips between the rows, merged into the ring at both ends
    for inst in rows[:-1]:
        strip = TEMPLATES["ntap_row"].generate(name=f"tap_{inst.name}", params={"x0": ring[0], "x1": ring[2], "reach": 200})
        strip.xy = np.array([0, int(inst.xy[1]) + row_top + TAP_GAP])
        design.append(strip)

    # n-tap ring on VIN, joined up to the met4 VIN bar along its top side
    ring_inst = TEMPLATES["ntap_ring"].generate(name="ring", params=dict(zip(("x0", "y0", "x1", "y1"), ring)))
    design.append(ring_inst)
    top_m1 = ring_inst.pins["B"].bbox
    y0, y1 = int(top_m1[0][1]), int(top_m1[1][1])
    x0, x1 = spines[0][2] + 600, spines[1][0] - 600
    pad = (x0, y0 - 250, x1, y1 + 250)
    _rect(design, "met2", *pad, "VIN")
    _rect(design, "met3", *pad, "VIN")
    _vias(design, "via1", x0, y0, x1, y1, enclosure_y=r.VIA1_ENC)
    _vias(design, "via2", *pad)
    _vias(design, "via3", *pad)

    # met3 lines and met4 straps on one routing grid, alternating straps joined to their own bars
    span = width + 600
    count = max(2, (span + STRAP_SPACE) // (STRAP_WIDTH + STRAP_SPACE))
    strap_width = min(STRAP_WIDTH, (span - (count - 1) * STRAP_SPACE) // count // 10 * 10)
    pitch = strap_width + STRAP_SPACE
    x_start = r.snap(-300 + (span - (count * pitch - STRAP_SPACE)) // 2)
    strap_x = [x_start + s * pitch + strap_width // 2 for s in range(count)]
    vin_bar = (ring[0] - ring_width, array_top + 300, ring[2] + ring_width, array_top + 300 + BAR_HEIGHT)
    vout_top = lines["VIN"][0][1] - r.M4_SPACE
    vout_bar = (ring[0] - ring_width, vout_top - BAR_HEIGHT, ring[2] + ring_width, vout_top)
    tracks = [("VOUT", vout_bar)] + [(net, line) for pair in zip(lines["VIN"], lines["VOUT"]) for net, line in zip(("VIN", "VOUT"), pair)]
    tracks.append(("VIN", vin_bar))
    y_tracks = [(box[1] + box[3]) // 2 for _, box in tracks]
    heights = [box[3] - box[1] for _, box in tracks]
    line_half = heights[1] // 2
    grid34 = routing_grid(
        "routing_34",
        x_tracks=strap_x, x_widths=[strap_width] * count, x_extensions=[line_half] * count,
        y_tracks=y_tracks, y_widths=heights, y_extensions=[strap_x[0] + 300] * len(tracks),
    )
    top = len(tracks) - 1
    for n in range(1, top):
        design.route(grid=grid34, mn=[[0, n], [count - 1, n]])
    _rect(design, "met4", *vin_bar, "VIN")
    _rect(design, "met4", *vout_bar, "VOUT")
    for m in range(count):
        net = "VIN" if m % 2 == 0 else "VOUT"
        rows_of_net = [n for n, (track_net, _) in enumerate(tracks[1:top], 1) if track_net == net]
        ends = [rows_of_net[0], top] if net == "VIN" else [0, rows_of_net[-1]]
        design.route(grid=grid34, mn=[[m, ends[0]], [m, ends[1]]])
        for n in rows_of_net:
            design.via(grid=grid34, mn=[m, n])

    # ports
    design.append(Pin(xy=[[vin_bar[0], vin_bar[1]], [vin_bar[2], vin_bar[3]]], layer=["met4", "pin"], netname="VIN"))
    design.append(Pin(xy=[[vout_bar[0], vout_bar[1]], [vout_bar[2], vout_bar[3]]], layer=["met4", "pin"], netname="VOUT"))
    gate_pin = spines[0]
    design.append(Pin(xy=[[gate_pin[0], gate_pin[3] - 1000], [gate_pin[2], gate_pin[3]]], layer=["met2", "pin"], netname="GATE"))
    return design
