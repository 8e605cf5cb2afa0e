import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

MIN_FINGER_W_UM = 0.42
MIN_L_UM = 0.35
MIN_MIM_UM = 2
GRID_UM = 0.005
KNOWN_DEVICES = ("pfet_01v8_lvt",)

# regulator devices
PASS_CELL = "ldo_pass"
FAMILIES = {
    "nfet_01v8_lvt": "mos",
    "pfet_01v8_lvt": "mos",
    "cap_mim_m3_1": "mim",
    "cap_mim_m3_2": "mim",
    "res_high_po_0p35": "res",
    "res_high_po_0p69": "res",
    "res_xhigh_po_0p35": "res",
    PASS_CELL: "cell",
}
RES_WIDTH_UM = {"res_high_po_0p35": 0.35, "res_high_po_0p69": 0.69, "res_xhigh_po_0p35": 0.35}
PIN_NAMES = {
    "mos": ("d", "g", "s", "b"),
    "mim": ("c0", "c1"),
    "res": ("r0", "r1", "sub"),
    "cell": ("VIN", "VOUT", "GATE"),
}
SIZE_FIELDS = {
    "mos": ("w_um", "l_um", "fingers"),
    "mim": ("w_um", "l_um"),
    "res": ("l_um",),
    "cell": (),
}
NO_SIZE_REASON = {
    "mim": "a MIM capacitor has no fingers",
    "res": "its width is in the model name",
    "cell": "its sizes are in the [pass] table",
}
DEVICE_FIELDS = ("name", "role", "model", "pins", "set_by")
SET_BY = ("hand", "tool")
REGULATOR_PORTS = ("VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS")
NAME = re.compile(r"[A-Za-z0-9_]+")
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class PassDevice:
    device: str
    l_um: float
    finger_w_um: float
    fingers_per_row: int
    rows: int

    @property
    def fingers(self):
        return self.fingers_per_row * self.rows

    @property
    def total_w_um(self):
        return self.fingers * self.finger_w_um

    @property
    def model(self):
        return "sky130_fd_pr__" + self.device


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    model: str
    pins: tuple
    set_by: str
    w_um: float | None = None
    l_um: float | None = None
    fingers: int | None = None

    @property
    def family(self):
        return FAMILIES[self.model]

    @property
    def instance(self):
        return "X" + self.name

    @property
    def subckt(self):
        if self.family == "cell":
            return self.model
        return "sky130_fd_pr__" + self.model


@dataclass(frozen=True)
class Regulator:
    ports: tuple
    devices: tuple


@dataclass(frozen=True)
class Record:
    path: Path
    kit: str
    passdev: PassDevice
    estimate: dict
    regulator: Regulator | None = None


def number(value):
    if float(value).is_integer():
        return str(int(value))
    return f"{value:.10g}"


def display_path(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.as_posix()


def kit_root(kit):
    folder = os.environ.get("PDK_ROOT", "")
    if not folder:
        raise RecordError(f"PDK_ROOT is not set or is empty, so kit '{kit}' cannot be found. Set it to the folder that holds the kits.")
    root = Path(folder) / kit
    if not (root / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise RecordError(f"kit '{kit}' is not installed under {root.parent}")
    return root


def _number(table, key, where, kind=float):
    if key not in table:
        raise RecordError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where}: field '{key}' must be a number, not {value!r}")
    if not math.isfinite(value):
        raise RecordError(f"{where}: field '{key}' is not finite")
    if kind is int and value != int(value):
        raise RecordError(f"{where}: field '{key}' must be a whole number, not {value!r}")
    return kind(value)


def _off_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6


def _text(table, key, where):
    if key not in table:
        raise RecordError(f"{where}: missing field '{key}'")
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise RecordError(f"{where}: field '{key}' must be a non-empty string, not {value!r}")
    return value


def _device(table, index, path):
    where = f"{path} [[device]] number {index + 1}"
    if not isinstance(table, dict):
        raise RecordError(f"{where}: not a table")
    name = _text(table, "name", where)
    if not NAME.fullmatch(name):
        raise RecordError(f"{where}: name {name!r} must be letters, digits and underscore only")
    where = f"{path} device '{name}'"

    # fields
    unknown = [key for key in table if key not in DEVICE_FIELDS + SIZE_FIELDS["mos"]]
    if unknown:
        raise RecordError(f"{where}: unknown field '{unknown[0]}'")
    for key in DEVICE_FIELDS:
        if key not in table:
            raise RecordError(f"{where}: missing field '{key}'")
    role = _text(table, "role", where)
    model = table["model"]
    if not isinstance(model, str) or model not in FAMILIES:
        raise RecordError(f"{where}: model must be one of {', '.join(FAMILIES)}, not {model!r}")
    family = FAMILIES[model]
    set_by = table["set_by"]
    if set_by not in SET_BY:
        raise RecordError(f"{where}: set_by must be \"hand\" or \"tool\", not {set_by!r}")
    for key in SIZE_FIELDS["mos"]:
        if key in table and key not in SIZE_FIELDS[family]:
            raise RecordError(f"{where}: field '{key}' is not allowed on {model}, because {NO_SIZE_REASON[family]}")

    # pins
    pins = table["pins"]
    names = PIN_NAMES[family]
    if not isinstance(pins, list) or len(pins) != len(names):
        count = f"{len(pins)} pins" if isinstance(pins, list) else repr(pins)
        raise RecordError(f"{where}: {model} takes {len(names)} pins ({' '.join(names)}), not {count}")
    for pin, net in zip(names, pins):
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise RecordError(f"{where}: pin {pin} is on {net!r}, which is not a net name "
                              "(letters, digits and underscore, not starting with a digit)")
    body = {"mos": 3, "res": 2, "cell": 0}.get(family)
    if model == "pfet_01v8_lvt" or family == "cell":
        tie = "VIN"
        reason = "every n-well is tied to VIN"
    else:
        tie = "VSS"
        reason = "VSS is the only substrate tie"
    if body is not None and pins[body] != tie:
        raise RecordError(f"{where}: pin {names[body]} is on {pins[body]}, but {reason}")

    # sizes
    sizes = {key: _number(table, key, where, int if key == "fingers" else float) for key in SIZE_FIELDS[family]}
    if family == "mos":
        if sizes["w_um"] < MIN_FINGER_W_UM:
            raise RecordError(f"{where}: finger width w_um = {number(sizes['w_um'])} um is under {MIN_FINGER_W_UM} um, where the LVT models end")
        if sizes["l_um"] < MIN_L_UM:
            raise RecordError(f"{where}: channel length l_um = {number(sizes['l_um'])} um is under {MIN_L_UM} um")
        if sizes["fingers"] < 1:
            raise RecordError(f"{where}: fingers must be at least 1, not {sizes['fingers']}")
    if family == "mim":
        for key in ("w_um", "l_um"):
            if sizes[key] < MIN_MIM_UM:
                raise RecordError(f"{where}: {key} = {number(sizes[key])} um is under the {MIN_MIM_UM} um of the smallest MIM capacitor")
    if family == "res" and sizes["l_um"] <= 0:
        raise RecordError(f"{where}: l_um must be positive, not {number(sizes['l_um'])}")
    for key in ("w_um", "l_um"):
        if key in sizes and _off_grid(sizes[key]):
            raise RecordError(f"{where}: {key} = {number(sizes[key])} is not on the {GRID_UM} um grid")

    return Device(name=name, role=role, model=model, pins=tuple(pins), set_by=set_by, **sizes)


def _regulator(data, path):
    table = data.get("regulator")
    entries = data.get("device")
    if table is None and entries is None:
        return None
    if table is None:
        raise RecordError(f"{path}: [[device]] entries need a [regulator] table")
    if entries is None:
        raise RecordError(f"{path}: [regulator] has no [[device]] entries")
    if not isinstance(table, dict):
        raise RecordError(f"{path}: 'regulator' must be a table")
    if not isinstance(entries, list):
        raise RecordError(f"{path}: devices must be written as [[device]] entries")

    where = f"{path} [regulator]"
    unknown = [key for key in table if key != "ports"]
    if unknown:
        raise RecordError(f"{where}: unknown field '{unknown[0]}'")
    if "ports" not in table:
        raise RecordError(f"{where}: missing field 'ports'")
    ports = table["ports"]
    # the testbenches instantiate ldo with these pins in this order
    if not isinstance(ports, list) or tuple(ports) != REGULATOR_PORTS:
        raise RecordError(f"{where}: ports must be {' '.join(REGULATOR_PORTS)} in that order, not {ports!r}")

    devices = [_device(entry, index, path) for index, entry in enumerate(entries)]
    cells = [device for device in devices if device.model == PASS_CELL]
    if len(cells) != 1:
        raise RecordError(f"{path}: the regulator must hold exactly one {PASS_CELL} device, not {len(cells)}")
    if cells[0].name != "pass":
        raise RecordError(f"{path} device '{cells[0].name}': the {PASS_CELL} device must be named 'pass', so its instance is Xpass")
    seen = {}
    for device in devices:
        # SPICE names are not case-sensitive
        key = device.name.upper()
        if key in seen:
            raise RecordError(f"{path} device '{device.name}': the name is already used by device '{seen[key]}'")
        seen[key] = device.name

    # connectivity
    touches = {}
    for device in devices:
        for pin, net in zip(PIN_NAMES[device.family], device.pins):
            touches.setdefault(net, []).append((device.name, pin))
    spellings = {}
    for net in list(ports) + list(touches):
        other = spellings.setdefault(net.upper(), net)
        if other != net:
            raise RecordError(f"{path}: nets '{other}' and '{net}' differ only in case, and SPICE reads them as one net")
    for port in ports:
        if port not in touches:
            raise RecordError(f"{where}: port {port} is used by no device")
    for net, pins in touches.items():
        if net not in ports and len(pins) == 1:
            name, pin = pins[0]
            raise RecordError(f"{path} device '{name}': net {net} is floating, only pin {pin} of {name} is on it")
    return Regulator(ports=tuple(ports), devices=tuple(devices))


def device_rows(rec):
    """Rows of name, role, model, W, L, fingers and set_by, as text, for the device table."""
    rows = []
    for device in rec.regulator.devices:
        if device.family == "cell":
            sizes = (rec.passdev.finger_w_um, rec.passdev.l_um, rec.passdev.fingers)
        else:
            sizes = (RES_WIDTH_UM.get(device.model, device.w_um), device.l_um, device.fingers)
        cells = tuple("" if value is None else number(value) for value in sizes)
        rows.append((device.name, device.role, device.model, *cells, device.set_by))
    return rows


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (FileNotFoundError, IsADirectoryError):
        raise RecordError(f"{path}: no such sizing record") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: not a readable TOML file ({err})") from None

    kit = data.get("kit")
    if not isinstance(kit, str):
        raise RecordError(f"{path}: missing field 'kit'")
    kit_root(kit)

    table = data.get("pass")
    if not isinstance(table, dict):
        raise RecordError(f"{path}: missing table [pass]")
    where = f"{path} [pass]"
    device = table.get("device")
    if device not in KNOWN_DEVICES:
        raise RecordError(f"{where}: device must be one of {', '.join(KNOWN_DEVICES)}, not {device!r}")
    passdev = PassDevice(
        device=device,
        l_um=_number(table, "l_um", where),
        finger_w_um=_number(table, "finger_w_um", where),
        fingers_per_row=_number(table, "fingers_per_row", where, int),
        rows=_number(table, "rows", where, int),
    )
    if passdev.finger_w_um < MIN_FINGER_W_UM:
        raise RecordError(f"{where}: finger width {passdev.finger_w_um} um is under {MIN_FINGER_W_UM} um, where the LVT models end")
    if passdev.l_um < MIN_L_UM:
        raise RecordError(f"{where}: channel length {passdev.l_um} um is under {MIN_L_UM} um")
    if passdev.fingers_per_row < 2 or passdev.fingers_per_row % 2:
        raise RecordError(f"{where}: fingers_per_row must be even and at least 2, so every row ends on a source, not {passdev.fingers_per_row}")
    if passdev.rows < 1:
        raise RecordError(f"{where}: rows must be at least 1, not {passdev.rows}")
    # the manufacturing grid
    for key in ("l_um", "finger_w_um"):
        value = getattr(passdev, key)
        if _off_grid(value):
            raise RecordError(f"{where}: {key} = {value} is not on the {GRID_UM} um grid")

    estimate = table.get("estimate", {})
    if not isinstance(estimate, dict):
        raise RecordError(f"{where}: 'estimate' must be a table")
    regulator = _regulator(data, path)
    return Record(path=path, kit=kit, passdev=passdev, estimate=estimate, regulator=regulator)
