import json
import os
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from amesize.devices import ngspice
from amesize.sizing import estimate, record
from amesize.sizing.record import RecordError, display_path, number

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS_UM = (0.35, 0.5, 1, 2)
TABLES = Path("build") / "devices"
RUNS = Path("build") / "ngspice" / "devices"

# bias grid, all in the device's own sense (VSG, VSD, VBS for the pfet)
VGS_STEP_V = 0.025
VGS_MAX_V = 1.8
VDS_V = (0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8)
# The input pair's n-well sits at VIN with its source at VREF + VSG, which is 0.8 V under
# the body at ff_hot and VIN 1.8 V, so the grid reaches past the 0.6 V of *amesize architecture*.
VSB_V = (0, 0.2, 0.4, 0.6, 0.8, 1.0)

BODY_CURRENT_LIMIT = 0.01
MAX_POINTS = 400_000

# quantities saved at each point, with the sign that makes them positive in the device's own sense
QUANTITIES = ("id", "ib", "gm", "gds", "gmb", "cgg", "cgs", "cgd")
OPERATING = {"gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd"}
TRANSCAPACITANCES = ("cgs", "cgd")


class CharacteriseError(RuntimeError):
    pass


def polarity(model):
    if model not in MODELS:
        raise CharacteriseError(f"no characterisation for device '{model}' (known: {', '.join(MODELS)})")
    return 1 if model.startswith("nfet") else -1


def vgs_grid():
    count = round(VGS_MAX_V / VGS_STEP_V)
    return np.round(np.arange(count + 1) * VGS_STEP_V, 6)


# geometries the layout draws
def geometries(rec):
    """Finger widths the record draws for each LVT model, and the lengths to characterise."""
    widths = {model: set() for model in MODELS}
    widths[rec.passdev.device].add(rec.passdev.finger_w_um)
    for device in rec.regulator.devices if rec.regulator else ():
        if device.model in widths:
            widths[device.model].add(device.w_um)
    lengths = sorted(set(LENGTHS_UM) | {rec.passdev.l_um})
    return {model: [(l_um, w_um) for l_um in lengths for w_um in sorted(found)] for model, found in widths.items() if found}


# one deck a model and corner
def operating_name(model, index):
    return f"@m.xm{index}.msky130_fd_pr__{model}[{{}}]"


def saved_vectors(model, count):
    names = []
    for index in range(1, count + 1):
        device = operating_name(model, index)
        names += [f"i(vd{index})", f"i(vb{index})"] + [device.format(OPERATING[key]) for key in QUANTITIES[2:]]
    return names


def model_lines(kit, corner):
    """The transistor models of the corner's process, written out as includes, which ngspice reads
    faster than a .lib line of the same section (estimate.model_lines)."""
    return estimate.model_lines(kit, {"name": corner["name"], "process": corner["process"]}, written_out=True)


def deck(models, corner, model, shapes, vds=VDS_V, vsb=VSB_V, table="table.txt"):
    sign = polarity(model)
    points = len(vgs_grid()) * len(vds) * len(vsb) * len(shapes)
    if points > MAX_POINTS:
        raise CharacteriseError(f"{model} at {corner['name']}: {points} device points, over the limit of {MAX_POINTS}")

    lines = [
        f"* {model} at {corner['name']}, {len(shapes)} geometries",
        *models,
        f".temp {number(corner['temp'])}",
        "VS s 0 0",
        "VG g 0 0",
        "VD d 0 0",
        "VB b 0 0",
    ]
    for index, (l_um, w_um) in enumerate(shapes, 1):
        lines += [
            f"VD{index} d d{index} 0",
            f"VB{index} b b{index} 0",
            f"XM{index} d{index} g s b{index} sky130_fd_pr__{model} w={number(w_um)} l={number(l_um)} nf=1",
        ]

    saved = " ".join(saved_vectors(model, len(shapes)))
    sweep = f"dc VG 0 {number(sign * VGS_MAX_V)} {number(sign * VGS_STEP_V)}"
    lines += [
        ".control",
        f"save {saved}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"foreach body {' '.join(number(-sign * value) for value in vsb)}",
        "alter VB dc = $body",
        f"foreach drain {' '.join(number(sign * value) for value in vds)}",
        "alter VD dc = $drain",
        sweep,
        f"wrdata {table} {saved}",
        "destroy all",
        "end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path, model, shapes, vds=VDS_V, vsb=VSB_V):
    """Columns of the wrdata file as arrays (geometry, point), checked against the grid."""
    vgs = vgs_grid()
    names = ["v-sweep"] + saved_vectors(model, len(shapes))
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: ngspice wrote no table") from None

    blocks, rows = [], None
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "v-sweep":
            if [word.lower() for word in words] != [name.lower() for name in names]:
                raise CharacteriseError(f"{path}:{number_}: the header does not name the saved vectors")
            rows = []
            blocks.append(rows)
            continue
        if rows is None or len(words) != len(names):
            raise CharacteriseError(f"{path}:{number_}: expected {len(names)} columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CharacteriseError(f"{path}:{number_}: not a number: {line.strip()[:60]!r}") from None

    if len(blocks) != len(vds) * len(vsb):
        raise CharacteriseError(f"{path}: {len(blocks)} sweeps, expected {len(vds) * len(vsb)}")
    if any(len(rows) != len(vgs) for rows in blocks):
        raise CharacteriseError(f"{path}: a sweep does not have {len(vgs)} points")
    data = np.array(blocks, dtype=float).reshape(len(vds) * len(vsb) * len(vgs), len(names))
    if not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: the table holds a value that is not finite")

    sign = polarity(model)
    sweep = np.tile(vgs, len(vds) * len(vsb))
    if not np.allclose(sign * data[:, 0], sweep, atol=1e-9):
        raise CharacteriseError(f"{path}: the gate sweep is not the grid's")

    columns = data[:, 1:].reshape(-1, len(shapes), len(QUANTITIES)).transpose(1, 2, 0)
    quantities = {}
    for position, key in enumerate(QUANTITIES):
        values = columns[:, position, :]
        if key in ("id", "ib"):
            values = sign * values
        elif key in TRANSCAPACITANCES:
            values = -values
        quantities[key] = values

    bias = {
        "vgs": sweep,
        "vds": np.tile(np.repeat(np.asarray(vds, float), len(vgs)), len(vsb)),
        "vsb": np.repeat(np.asarray(vsb, float), len(vds) * len(vgs)),
    }
    return bias, quantities


def forward_biased(quantities):
    """Points whose body current passes 1% of the drain current."""
    return np.abs(quantities["ib"]) > BODY_CURRENT_LIMIT * np.abs(quantities["id"])


def characterise(kit, corner, model, shapes, runs=RUNS, vds=VDS_V, vsb=VSB_V):
    deck_text = deck(model_lines(kit, corner), corner, model, shapes, vds, vsb)
    folder, _ = ngspice.execute(deck_text, runs, name=table_stem(model, corner["name"]))
    bias, quantities = read_table(folder / "table.txt", model, shapes, vds, vsb)
    # the text table runs to 10 MB a deck, and the npz keeps the same numbers
    (folder / "table.txt").unlink()
    return {
        "model": model,
        "corner": corner,
        "lengths_um": np.array([shape[0] for shape in shapes], float),
        "widths_um": np.array([shape[1] for shape in shapes], float),
        "bias": bias,
        "quantities": quantities,
        "rejected": forward_biased(quantities),
        "run": display_path(folder),
    }


# tables in build/devices
def table_stem(model, corner_name):
    return f"{model}_{corner_name}"


def save(table, folder=TABLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = table_stem(table["model"], table["corner"]["name"])
    arrays = {"lengths_um": table["lengths_um"], "widths_um": table["widths_um"], "rejected": table["rejected"]}
    arrays.update({f"bias_{key}": value for key, value in table["bias"].items()})
    arrays.update({key: value for key, value in table["quantities"].items()})
    write_arrays(folder / f"{stem}.npz", arrays)
    about = {key: table[key] for key in ("model", "corner", "run")}
    about["rejected_points"] = int(table["rejected"].sum())
    (folder / f"{stem}.json").write_text(json.dumps(about, indent=1) + "\n")
    return folder / f"{stem}.npz"


def write_arrays(path, arrays):
    """np.savez with a fixed date on every member, so that the same table gives the same bytes."""
    with zipfile.ZipFile(path, "w", zipfile.ZIP_STORED) as archive:
        for key, value in arrays.items():
            member = zipfile.ZipInfo(f"{key}.npy", date_time=(1980, 1, 1, 0, 0, 0))
            with archive.open(member, "w", force_zip64=True) as handle:
                np.lib.format.write_array(handle, np.asanyarray(value), allow_pickle=False)


def load(folder, model, corner_name):
    stem = Path(folder) / table_stem(model, corner_name)
    try:
        about = json.loads(stem.with_suffix(".json").read_text())
        arrays = np.load(stem.with_suffix(".npz"))
    except FileNotFoundError as err:
        raise CharacteriseError(f"no table for {model} at {corner_name} in {folder} ({err.filename})") from None
    except (json.JSONDecodeError, ValueError, OSError) as err:
        raise CharacteriseError(f"{stem}: unreadable table ({err})") from None

    needed = ["lengths_um", "widths_um", "rejected"] + [f"bias_{key}" for key in ("vgs", "vds", "vsb")] + list(QUANTITIES)
    missing = [key for key in needed if key not in arrays.files]
    if missing:
        raise CharacteriseError(f"{stem}.npz: missing column {', '.join(missing)}")
    table = {
        "model": about.get("model"),
        "corner": about.get("corner"),
        "run": about.get("run"),
        "lengths_um": arrays["lengths_um"],
        "widths_um": arrays["widths_um"],
        "rejected": arrays["rejected"].astype(bool),
        "bias": {key: arrays[f"bias_{key}"] for key in ("vgs", "vds", "vsb")},
        "quantities": {key: arrays[key] for key in QUANTITIES},
    }
    if table["model"] != model or not isinstance(table["corner"], dict) or table["corner"].get("name") != corner_name:
        raise CharacteriseError(f"{stem}.json: the table is not of {model} at {corner_name}")
    shape = (len(table["lengths_um"]), len(table["bias"]["vgs"]))
    for key, values in table["quantities"].items():
        if values.shape != shape:
            raise CharacteriseError(f"{stem}.npz: column {key} has shape {values.shape}, expected {shape}")
        if not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{stem}.npz: column {key} holds a value that is not finite")
    if table["rejected"].shape != shape:
        raise CharacteriseError(f"{stem}.npz: the rejected points do not match the table")
    return table


# command
def workers(requested=None):
    if requested is not None:
        if requested < 1:
            raise CharacteriseError("at least one worker is needed")
        return requested
    return max(1, len(os.sched_getaffinity(0)))


def run_all(rec, limits, out=TABLES, runs=RUNS, jobs=None):
    corners = estimate.read_corners(limits)
    if not corners:
        raise RecordError(f"{display_path(limits)}: no corners")
    shapes = geometries(rec)
    work = [(model, corner) for model in shapes for corner in corners.values()]
    record.kit_root(rec.kit)

    def one(item):
        model, corner = item
        started = time.monotonic()
        table = characterise(rec.kit, corner, model, shapes[model], runs)
        path = save(table, out)
        rejected = int(table["rejected"].sum())
        return f"{display_path(path)}: {len(shapes[model])} geometries, {table['rejected'].size} points, {rejected} with body current over 1%, {time.monotonic() - started:.1f} s"

    with ThreadPoolExecutor(max_workers=workers(jobs)) as pool:
        for line in pool.map(one, work):
            print(line)
    return work


def add_arguments(parser):
    parser.add_argument("record", help="sizing record whose finger widths are characterised")
    parser.add_argument("--limits", default=str(estimate.LIMITS), help="specification whose corners are used (default %(default)s)")
    parser.add_argument("--out", default=str(TABLES), help="folder for the tables (default %(default)s)")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice run folders (default %(default)s)")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")


def run(args):
    started = time.monotonic()
    try:
        rec = record.load(args.record)
        work = run_all(rec, args.limits, args.out, args.runs, args.jobs)
    except (RecordError, CharacteriseError, ngspice.NgspiceError) as err:
        print(f"amesize characterise: {err}", file=sys.stderr)
        return 1
    print(f"{len(work)} tables in {time.monotonic() - started:.1f} s")
    return 0
