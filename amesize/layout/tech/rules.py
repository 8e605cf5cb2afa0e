# SKY130 periphery rules we draw to, in nm, with a little margin where it costs nothing
GRID = 5

# front end
DIFF_POLY_EXT = 250        # poly.7, source/drain past the gate
POLY_ENDCAP = 130          # poly.8
POLY_SPACE = 210           # poly.2
POLY_DIFF_SPACE = 75       # poly.4
DIFF_TAP_SPACE = 270       # difftap.3
IMPLANT_ENC = 125          # psd.5a, nsd.5b
NWELL_ENC = 180            # difftap.8, difftap.10
LVTN_ENC = 180             # lvtn.4b

# contacts
LICON = 170
LICON_SPACE = 170
LICON_DIFF_ENC = 60        # licon.5c, both ends of a column
LICON_TAP_ENC = 120        # licon.7
LICON_GATE_SPACE = 60      # licon.11
LICON_POLY_ENC = 100       # licon.8, with npc room
POLY_LICON_DIFF_SPACE = 400  # licon.14 asks 190
NPC_ENC = 100              # licon.15
LI_ENC = 80                # li.5
LI_WIDTH = 170
LI_SPACE = 170
MCON = 170
MCON_SPACE = 190
M1_MCON_ENC = 30           # m1.4
M1_MCON_ENC_END = 60       # m1.5

# metals and vias
M1_WIDTH = 140
M1_SPACE = 140
VIA1 = 150
VIA1_SPACE = 170
VIA1_ENC = 55              # via.4a, m2.4
VIA1_ENC_END = 85          # via.5a, m2.5
M2_SPACE = 140
VIA2 = 200
VIA2_SPACE = 200
VIA2_M2_ENC = 40           # via2.4
VIA2_M2_ENC_END = 85
VIA2_M3_ENC = 65           # m3.4
VIA2_M3_ENC_END = 85       # via2.5
M3_WIDTH = 300
M3_SPACE = 400             # m3.3cd, wide metal
VIA3 = 200
VIA3_SPACE = 200
VIA3_M3_ENC = 60           # via3.4
VIA3_M3_ENC_END = 90       # via3.5
VIA3_M4_ENC = 65           # m4.3
M4_SPACE = 400             # m4.5ab, wide metal

# sheet resistance in ohm per square, from the kit's extraction tables
SHEET_OHM = {"li1": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}


def snap(value):
    """Round down to the manufacturing grid."""
    return int(value) // GRID * GRID


def cut_row(start, stop, size, space, enclosure):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    room = stop - start - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + enclosure + (room - used) // 2)
    return [first + i * (size + space) for i in range(count)]
