# GDS numbers of the SKY130 drawing layers we draw, with label and pin purposes
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "prboundary": (235, 4),
}

PURPOSES = {
    "li1": {"label": (67, 5), "pin": (67, 16)},
    "met1": {"label": (68, 5), "pin": (68, 16)},
    "met2": {"label": (69, 5), "pin": (69, 16)},
    "met3": {"label": (70, 5), "pin": (70, 16)},
    "met4": {"label": (71, 5), "pin": (71, 16)},
}


def gds_layer(name, purpose="drawing"):
    if purpose == "drawing":
        if name not in LAYERS:
            raise KeyError(f"no GDS layer for '{name}'")
        return LAYERS[name]
    if name not in PURPOSES or purpose not in PURPOSES[name]:
        raise KeyError(f"no GDS layer for '{name}' {purpose}")
    return PURPOSES[name][purpose]
