"""Operating point of the regulator schematic at tt, VIN 1.6 V."""

import re
from pathlib import Path

from amesize.devices import ngspice
from amesize.sizing import record

CELLS = Path("cells")
NODES = ("VOUT", "FB", "TAIL", "TR", "D1", "V1", "PD", "PG", "REP", "NS", "X", "XV", "PC", "F", "SN")

# the decks below name each device's model as sky130_fd_pr__{kind}_01v8_lvt
MODEL = re.compile(r"sky130_fd_pr__(?P<kind>[pn]fet)_01v8_lvt")


class OperatingPointError(ValueError):
    pass


def devices(cells=CELLS):
    """(name, "pfet" or "nfet") of each XM line of ldo.spice; a line of another model fails."""
    found = []
    for line in (Path(cells) / "ldo.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            models = [MODEL.fullmatch(word) for word in words[1:]]
            kinds = [model["kind"] for model in models if model]
            if len(kinds) != 1:
                raise OperatingPointError(f"{words[0]} is not a device of sky130_fd_pr__pfet_01v8_lvt or nfet_01v8_lvt")
            found.append((words[0][1:], kinds[0]))
    return found


def operating_point(load_a, cells=CELLS, small_signal=False):
    """Node voltages, quiescent current and MOS drain currents of the ldo cell at tt, VIN 1.6 V.

    With small_signal, also each MOS device's gm and gds in uS, as gm_NAME and gds_NAME.
    """
    lib = record.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = Path(cells).resolve()
    mos = devices(cells)
    lines = [
        f"* ldo operating point at {load_a * 1e3:g} mA",
        f".lib {lib} tt", ".temp 27", ".options gminsteps=0",
        f".include {cells / 'ldo_pass.spice'}", f".include {cells / 'ldo.spice'}",
        "Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo", "Vin VIN 0 dc 1.6", "Ibias VIN IBIAS dc 1u",
        "Vref VREF 0 dc 0.6", "Vsense VSENSE VOUT dc 0", f"Iload VOUT 0 dc {load_a}", ".control", "op",
        "let iq_ua = -i(vin) * 1e6 - " + f"{load_a * 1e6:g}", "print iq_ua",
    ]
    names = ["iq_ua"]
    for node in NODES:
        name = f"v_{node.lower()}"
        path = "vout" if node == "VOUT" else f"xdut.{node.lower()}"
        lines += [f"let {name} = v({path})", f"print {name}"]
        names.append(name)
    for device, kind in mos + [("pass.xm1", "pfet")]:
        name = "i_" + re.sub(r"\W", "_", device.lower())
        model = f"@m.xdut.x{device.lower()}.msky130_fd_pr__{kind}_01v8_lvt"
        lines += [f"let {name} = abs({model}[id]) * 1e6", f"print {name}"]
        names.append(name)
        if small_signal:
            for figure in ("gm", "gds"):
                other = figure + name[1:]
                lines += [f"let {other} = {model}[{figure}] * 1e6", f"print {other}"]
                names.append(other)
    lines += [".endc", ".end"]
    return ngspice.run("\n".join(lines) + "\n", names)
