import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from amesize.devices import ngspice
from amesize.sizing import record
from amesize.sizing.record import RecordError, display_path, number

LOAD_MA = 10
LIMITS = Path("signoff") / "ldo.limits.toml"
REGULATOR = Path("cells") / "ldo.spice"
PASS_NETLIST = Path("cells") / "ldo_pass.spice"
WORKERS = 2

# headroom at the low end of VIN
HEADROOM_VIN_V = 1.4
HEADROOM_VSD_V = 0.2
# The lowest pass gate at which the second stage's pull device M8 keeps its gain: M8 carries
# about 7 uA at 10 mA and ss_cold, near weak inversion, where it saturates above about 0.1 V,
# so 0.35 V is over three times that. The loop bench gives 60 dB of DC loop gain at ss_cold,
# VIN 1.4 V, 10 mA, where the gate is lowest.
HEADROOM_V = 0.35

# dropout, reported only
DROPOUT_CORNER = "sf_hot"
DROPOUT_VSD_V = 0.16
DROPOUT_VGATE_V = 0.15

# no-load rule: at the fast, high-resistor corner the pass device, at the smallest VSG the
# amplifier's push side reaches, must carry less than the no-load pass current (the
# minimum-load sink and the divider: 27 uA at tt, VIN 1.6 V, from amesize.verify.operating_point)
LEAK_CORNER = "ff_hot_rhigh"
LEAK_VSD_V = 0.6
NOLOAD_PASS_UA = 27
IBIAS_UA = 1

PASSIVE_CORNERS = ("high", "low")
QUOTES = "\"'"
TABLE_LINE = re.compile(r"\s*(\[\[?)\s*([^\[\]#]*?)\s*\]\]?\s*(#.*)?")
BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")
OWN_TABLES = ("pass", "pass.estimate")


# corners from the limits file
def read_corners(limits):
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: not a readable TOML file ({err})") from None

    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise RecordError(f"{path}: a corner has no name")
        if name in corners:
            raise RecordError(f"{path}: corner '{name}' is listed twice")
        if not isinstance(entry.get("process"), str):
            raise RecordError(f"{path}: corner '{name}' has no process")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RecordError(f"{path}: corner '{name}' has no number for {key}")
        corner = {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
        passives = {key: entry[key] for key in ("res", "cap") if key in entry}
        if passives:
            if set(passives) != {"res", "cap"} or not set(passives.values()) <= set(PASSIVE_CORNERS):
                raise RecordError(f"{path}: corner '{name}' must give res and cap both, each \"high\" or \"low\"")
            corner.update(passives)
        corners[name] = corner
    return corners


def corner_conditions(limits, name):
    corners = read_corners(limits)
    if name not in corners:
        raise RecordError(f"{Path(limits)}: no corner named '{name}'")
    return corners[name]


def headroom_corners(limits):
    corners = [corner for corner in read_corners(limits).values() if math.isclose(corner["vdd"], HEADROOM_VIN_V)]
    if not corners:
        raise RecordError(f"{Path(limits)}: no corner at VIN {number(HEADROOM_VIN_V)} V")
    return corners


# one finger of the pass device
def kit_lib(kit):
    return record.kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def finger_bench(lib, corner, passdev, vsd, vgate, title):
    return f"""\
* {title}
.lib {lib} {corner['process']}
.temp {number(corner['temp'])}
.options itl1=100
VIN vin 0 {number(corner['vdd'])}
VD drain 0 {number(corner['vdd'] - vsd)}
VG gate 0 {number(vgate)}
XM1 drain gate vin vin {passdev.model} w={number(passdev.finger_w_um)} l={number(passdev.l_um)} nf=1
"""


def finger_deck(lib, corner, passdev, vsd, vgate):
    bench = finger_bench(lib, corner, passdev, vsd, vgate, f"one finger of {passdev.model} at {corner['name']}")
    return bench + """\
.control
op
let finger_current_a = i(VD)
print finger_current_a
.endc
.end
"""


def finger_current_ua(kit, passdev, corner, runs, vsd, vgate):
    deck = finger_deck(kit_lib(kit), corner, passdev, vsd, vgate)
    current = ngspice.run(deck, ["finger_current_a"], runs)["finger_current_a"] * 1e6
    if current <= 0:
        raise ngspice.NgspiceError(f"finger current is {current} uA, so the device does not conduct from VIN")
    return current


def gate_deck(lib, corner, passdev, finger_ua, vsd):
    title = f"gate of one finger of {passdev.model} at {corner['name']} for {number(finger_ua)} uA"
    return finger_bench(lib, corner, passdev, vsd, 0, title) + f"""\
.control
dc VG 0 {number(corner['vdd'])} 0.001
meas dc gate_v when i(VD)={number(finger_ua * 1e-6)}
.endc
.end
"""


def gate_v(kit, passdev, corner, fingers, runs, vsd=HEADROOM_VSD_V, load_ma=LOAD_MA):
    """Gate at which `fingers` fingers carry the load, from a 1 mV sweep of one finger."""
    deck = gate_deck(kit_lib(kit), corner, passdev, load_ma * 1000 / fingers, vsd)
    return ngspice.run(deck, ["gate_v"], runs)["gate_v"]


# headroom sizing
def fingers_per_row(currents, rows, load_ma=LOAD_MA):
    """Fewest even fingers per row whose array carries the load at the headroom gate in every corner."""
    least = min(currents.values())
    per_row = math.ceil(load_ma * 1000 / least / rows)
    return per_row + per_row % 2


def headroom_currents(kit, passdev, corners, runs):
    def current(corner):
        return finger_current_ua(kit, passdev, corner, runs, HEADROOM_VSD_V, HEADROOM_V)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip((corner["name"] for corner in corners), pool.map(current, corners)))


def corner_gates(kit, passdev, corners, fingers, runs):
    def gate(corner):
        return gate_v(kit, passdev, corner, fingers, runs)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip((corner["name"] for corner in corners), pool.map(gate, corners)))


def lowest_gate(gates):
    name = min(gates, key=gates.get)
    return name, gates[name]


# push side of the regulator
def model_lines(kit, corner, mismatch=False, written_out=False):
    """Model lines of a corner; with mismatch, the kit's section of the same process that draws it.

    ngspice takes several seconds longer over a .lib line than over the same section written
    out as includes, which counts where a deck runs for under a second.
    """
    lib = kit_lib(kit)
    section = corner["process"] + ("_mm" if mismatch else "")
    if "res" not in corner and not written_out:
        return [f".lib {lib} {section}"]

    # The kit pairs its resistor and capacitor corners with typical transistors only, so the
    # process section is written out here with its passive files swapped.
    found = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", lib.read_text(), re.S | re.M)
    if not found:
        raise RecordError(f"{lib}: no section '{section}'")
    text = found.group(1)
    swaps = {} if "res" not in corner else {
        "parameters_res_nom": f"parameters_res_{corner['res']}",
        "parameters_cap_nom": f"parameters_cap_{corner['cap']}",
        "res_typical__cap_typical": f"res_{corner['res']}__cap_{corner['cap']}",
    }
    for old, new in swaps.items():
        if old not in text:
            raise RecordError(f"{lib}: section '{section}' names no {old} to swap for corner '{corner['name']}'")
        text = text.replace(old, new)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {lib.parent / words[1].strip(QUOTES)}")
        elif words[0].lower() == ".lib":
            raise RecordError(f"{lib}: section '{section}' calls another section, which is not written out")
        else:
            lines.append(line.strip())
    return lines


def push_deck(models, corner, regulator, pass_netlist):
    lines = "\n".join(models)
    return f"""\
* push side of ldo at {corner['name']}, VREF at 0 V and no load
{lines}
.include {Path(pass_netlist).resolve()}
.include {Path(regulator).resolve()}
.temp {number(corner['temp'])}
* gmin stepping lands on a non-physical operating point of the regulator, so it is skipped
.option gminsteps=0
VIN vin 0 {number(corner['vdd'])}
IBIAS vin ibias {number(IBIAS_UA)}u
VREF vref 0 0
XDUT vin 0 vout vout vref ibias ldo
.control
op
let push_vsg_v = v(vin) - v(xdut.pg)
print push_vsg_v
.endc
.end
"""


def check_netlists(regulator, pass_netlist):
    for path, what in ((regulator, "regulator netlist"), (pass_netlist, "pass device netlist")):
        if not Path(path).is_file():
            raise RecordError(f"{path}: no such {what}, which the no-load rule needs for the push side's reach")


def push_vsg_v(kit, corner, runs, regulator=REGULATOR, pass_netlist=PASS_NETLIST):
    """VSG of the pass device with the amplifier pulling its gate as far toward VIN as it can."""
    check_netlists(regulator, pass_netlist)
    deck = push_deck(model_lines(kit, corner), corner, regulator, pass_netlist)
    return ngspice.run(deck, ["push_vsg_v"], runs)["push_vsg_v"]


# no-load leakage
def leakage_ua(kit, passdev, corner, fingers, vsg, runs):
    return fingers * finger_current_ua(kit, passdev, corner, runs, LEAK_VSD_V, corner["vdd"] - vsg)


def check_leakage(leakage, vsg, budget=NOLOAD_PASS_UA):
    if not leakage < budget:
        raise RecordError(
            f"the pass device carries {leakage:.3g} uA at {LEAK_CORNER}, VSG {vsg * 1000:.3g} mV, "
            f"which is not less than the {budget:g} uA no-load pass current; "
            "lengthen its channel or let the push side pull the gate closer to VIN"
        )


# the record
def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        items = (f"{key if BARE_KEY.fullmatch(key) else json.dumps(key)} = {toml_value(item)}" for key, item in value.items())
        return "{" + ", ".join(items) + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return number(value)


def _tables(lines):
    """(first line, last line, name) of every table, without the blank and comment lines that lead into the next."""
    starts = []
    for index, line in enumerate(lines):
        found = TABLE_LINE.fullmatch(line)
        if found:
            name = found.group(2).replace(" ", "")
            starts.append((index, name if found.group(1) == "[" else "[[" + name + "]]"))
    tables = []
    for position, (start, name) in enumerate(starts):
        end = starts[position + 1][0] if position + 1 < len(starts) else len(lines)
        last = end - 1
        while last > start and (not lines[last].strip() or lines[last].lstrip().startswith("#")):
            last -= 1
        tables.append((start, last, name))
    return tables


def record_text(text, passdev, per_row, figures, where="the record"):
    """The record with [pass] and [pass.estimate] rewritten in place and every other line kept."""
    lines = text.splitlines()
    own = [(start, last) for start, last, name in _tables(lines) if name in OWN_TABLES]
    if not own:
        raise RecordError(f"{where}: [pass] is not written as a table of its own, so it cannot be rewritten in place")

    block = [
        "[pass]",
        f"device = {json.dumps(passdev.device)}",
        f"l_um = {number(passdev.l_um)}",
        f"finger_w_um = {number(passdev.finger_w_um)}",
        f"rows = {passdev.rows}",
        f"fingers_per_row = {per_row}",
        "",
        "[pass.estimate]",
        *(f"{key} = {toml_value(value)}" for key, value in figures.items()),
    ]
    kept = lines[:own[0][0]] + block
    for (_, last), (start, _) in zip(own, own[1:] + [(len(lines), None)]):
        gap = lines[last + 1:start]
        # a blank gap between our two tables goes with them
        if start < len(lines) and not any(line.strip() for line in gap):
            continue
        kept += gap
    new = "\n".join(kept) + "\n"

    # every other table must read exactly as before
    before = tomllib.loads(text)
    before.pop("pass", None)
    try:
        after = tomllib.loads(new)
    except tomllib.TOMLDecodeError:
        after = {}
    if after.pop("pass", None) != tomllib.loads("\n".join(block))["pass"] or after != before:
        raise RecordError(f"{where}: [pass] could not be rewritten in place without touching the other tables")
    return new


def estimate(path, limits=LIMITS, runs=ngspice.RUNS, regulator=REGULATOR, pass_netlist=PASS_NETLIST):
    path = Path(path)
    rec = record.load(path)
    passdev = rec.passdev

    # everything the runs need, before the first run
    corners = headroom_corners(limits)
    dropout_corner = corner_conditions(limits, DROPOUT_CORNER)
    leak_corner = corner_conditions(limits, LEAK_CORNER)
    check_netlists(regulator, pass_netlist)

    # headroom
    currents = headroom_currents(rec.kit, passdev, corners, runs)
    per_row = fingers_per_row(currents, passdev.rows)
    fingers = per_row * passdev.rows
    gates = corner_gates(rec.kit, passdev, corners, fingers, runs)
    worst, lowest = lowest_gate(gates)

    # dropout
    dropout_ua = finger_current_ua(rec.kit, passdev, dropout_corner, runs, DROPOUT_VSD_V, DROPOUT_VGATE_V)

    # no-load leakage
    vsg = push_vsg_v(rec.kit, leak_corner, runs, regulator, pass_netlist)
    leak_off = leakage_ua(rec.kit, passdev, leak_corner, fingers, 0.0, runs)
    leak_push = leakage_ua(rec.kit, passdev, leak_corner, fingers, vsg, runs)
    check_leakage(leak_push, vsg)

    figures = {
        "load_ma": LOAD_MA,
        "headroom_vin_v": HEADROOM_VIN_V,
        "headroom_vsd_v": HEADROOM_VSD_V,
        "headroom_v": HEADROOM_V,
        "finger_current_at_headroom_ua": currents,
        "gate_v": gates,
        "worst_corner": worst,
        "lowest_gate_v": lowest,
        "dropout_corner": DROPOUT_CORNER,
        "dropout_vsd_v": DROPOUT_VSD_V,
        "dropout_vgate_v": DROPOUT_VGATE_V,
        "dropout_finger_current_ua": dropout_ua,
        "dropout_width_um": math.ceil(LOAD_MA * 1000 / dropout_ua) * passdev.finger_w_um,
        "leakage_corner": LEAK_CORNER,
        "leakage_vsd_v": LEAK_VSD_V,
        "push_vsg_v": vsg,
        "leakage_vsg0_ua": leak_off,
        "leakage_push_ua": leak_push,
        "noload_pass_ua": NOLOAD_PASS_UA,
        "regulator": display_path(regulator),
        "run": f"amesize size --estimate {display_path(path)} with {ngspice.version()}",
    }
    text = record_text(path.read_text(), passdev, per_row, figures, path)

    # check the new record loads before it replaces the old one
    draft = path.with_name(path.name + ".new")
    draft.write_text(text)
    try:
        record.load(draft)
    except RecordError:
        draft.unlink()
        raise
    os.replace(draft, path)
    return record.load(path)


def add_arguments(parser):
    parser.add_argument("--estimate", metavar="RECORD", required=True,
                        help="sizing record whose pass device is sized and rewritten")
    parser.add_argument("--limits", default=str(LIMITS), help="sign-off limits that list the corners (default %(default)s)")
    parser.add_argument("--regulator", default=str(REGULATOR),
                        help="netlist of the ldo cell, for the push side's reach (default %(default)s)")
    parser.add_argument("--pass-netlist", default=str(PASS_NETLIST),
                        help="netlist of the ldo_pass cell that the regulator instantiates (default %(default)s)")
    parser.add_argument("--runs", default=str(ngspice.RUNS), help="folder for the ngspice run folders (default %(default)s)")


def run(args):
    try:
        rec = estimate(args.estimate, args.limits, args.runs, args.regulator, args.pass_netlist)
    except (RecordError, ngspice.NgspiceError) as err:
        print(f"amesize size: {err}", file=sys.stderr)
        return 1
    passdev, figures = rec.passdev, rec.estimate
    print(f"{display_path(rec.path)}: {passdev.rows} rows of {passdev.fingers_per_row} fingers, "
          f"{number(passdev.total_w_um)} um in all, lowest gate {figures['lowest_gate_v']:.3f} V at {figures['worst_corner']}, "
          f"{figures['leakage_push_ua']:.3g} uA at VSG {figures['push_vsg_v'] * 1000:.3g} mV at {figures['leakage_corner']}")
    return 0
