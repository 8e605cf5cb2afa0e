import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

MIN_FINGER_W_UM = 0.42
MIN_L_UM = 0.35
KNOWN_DEVICES = ("pfet_01v8_lvt",)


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
class Record:
    path: Path
    kit: str
    passdev: PassDevice
    estimate: dict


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
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise RecordError(f"kit '{kit}' is not installed under {root.parent}")
    return root


def _number(table, key, where, kind=float):
    if key not in table:
        raise RecordError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where}: field '{key}' must be a number, not {value!r}")
    if kind is int and value != int(value):
        raise RecordError(f"{where}: field '{key}' must be a whole number, not {value!r}")
    if not math.isfinite(value):
        raise RecordError(f"{where}: field '{key}' is not finite")
    return kind(value)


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
    for key, grid in (("l_um", 0.005), ("finger_w_um", 0.005)):
        value = getattr(passdev, key)
        if abs(value / grid - round(value / grid)) > 1e-6:
            raise RecordError(f"{where}: {key} = {value} is not on the {grid} um grid")

    estimate = table.get("estimate", {})
    if not isinstance(estimate, dict):
        raise RecordError(f"{where}: 'estimate' must be a table")
    return Record(path=path, kit=kit, passdev=passdev, estimate=estimate)
