"""Output offset of the regulator schematic from each matched group's mismatch, one group at a time.

Each deck holds SAMPLES copies of the regulator at tt, VIN 1.6 V and no load, with the kit's
mismatch section (tt_mm) and one fixed seed. A device outside the group under test gets the
kit's multiplicity parameter mult = 1e12, which divides its mismatch by 1e6. Every deck has the
same instances in the same order, so each copy draws the same numbers in every deck, and the
deviations of the groups add up, copy by copy, to the deviation with every group on.
"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from amesize.devices import ngspice
from amesize.revision import RevisionError, commit
from amesize.sizing import record

CELLS = Path("cells")
SAMPLES = 20
SEED = 1
VIN_V = 1.6
QUIET_MULT = "1e12"

# every instance of ldo and ldo_pass, in exactly one group; the capacitors carry no DC current
GROUPS = {
    "input pair": ("M1", "M2"),
    "first-stage loads": ("M3", "M4"),
    "tail and its reference": ("MT", "MTD", "MTR"),
    "bias mirrors": ("MB1", "MB2", "MB3", "MB4"),
    "second stage": ("M5", "M6", "M7", "M8"),
    "Gma and its bias": ("MGS", "MGA", "MGV", "MGC", "MPB", "MPC"),
    "minimum-load sink": ("MBS", "MSD", "MS", "MA3", "MR", "MA1"),
    "dynamic biasing": ("MF", "MFP", "RCC"),
    "slew-rate enhancement, pull side": ("MXB", "MXD", "MX", "M24", "MD25", "M25", "M25L", "RX"),
    "slew-rate enhancement, push side": ("MXNB", "MXND", "MXN", "MSP", "MD26", "M26", "M26L", "RXN", "MOC"),
    "divider": ("R1", "R2"),
    "pass device": ("pass.M1",),
}
NO_DC = ("C1", "CM", "CA", "CC", "CX", "CXN", "CSN")

# the groups' deviations, added copy by copy, against the deviation with all of them on, as a
# share of the rms deviation
SUM_TOLERANCE = 0.1


class MismatchError(ValueError):
    pass


def instances(cells=CELLS):
    """Instance names of ldo, and of ldo_pass as pass.NAME, in netlist order."""
    names = []
    for cell, prefix in (("ldo.spice", ""), ("ldo_pass.spice", "pass.")):
        path = Path(cells) / cell
        if not path.exists():
            raise MismatchError(f"no such netlist: {path}")
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].upper().startswith("X") and not words[-1] == "ldo_pass":
                names.append(prefix + words[0][1:])
    if not names:
        raise MismatchError(f"no instances in {cells}")
    return names


def check_groups(names, groups=GROUPS, no_dc=NO_DC):
    """Every instance in exactly one group or in no_dc; a group naming a missing instance fails."""
    seen = {}
    for group, members in groups.items():
        for member in members:
            if member in seen:
                raise MismatchError(f"{member} is in both {seen[member]!r} and {group!r}")
            seen[member] = group
    for member in no_dc:
        if member in seen:
            raise MismatchError(f"{member} is in {seen[member]!r} and among the capacitors")
        seen[member] = None
    left_out = [name for name in names if name not in seen]
    if left_out:
        raise MismatchError(f"in no group: {', '.join(left_out)}")
    missing = [member for member in seen if member not in names]
    if missing:
        raise MismatchError(f"not in the netlists: {', '.join(missing)}")


def quieted(text, quiet, prefix=""):
    """The netlist text with mult = QUIET_MULT on each instance named in quiet."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and prefix + words[0][1:] in quiet:
            kept = [word for word in words if not word.lower().startswith("mult=")]
            line = " ".join([*kept, f"mult={QUIET_MULT}"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(cells, group, folder, samples=SAMPLES, seed=SEED, groups=GROUPS, kit="sky130A"):
    """A deck with `samples` copies; group None turns every group on."""
    names = instances(cells)
    quiet = set() if group is None else {name for name in names if name not in groups[group]}
    folder.mkdir(parents=True, exist_ok=True)
    for cell, prefix in (("ldo_pass.spice", "pass."), ("ldo.spice", "")):
        (folder / cell).write_text(quieted((Path(cells) / cell).read_text(), quiet, prefix))
    lib = record.kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [
        f"* ldo mismatch of {group or 'every group'}, {samples} copies",
        f".lib {lib} tt_mm", ".temp 27", f".option seed={seed} gminsteps=0",
        f".include {(folder / 'ldo_pass.spice').resolve()}", f".include {(folder / 'ldo.spice').resolve()}",
        f"Vin VIN 0 dc {VIN_V:g}", "Vref VREF 0 dc 0.6",
    ]
    for copy in range(samples):
        lines += [f"X{copy} VIN 0 VOUT{copy} VOUT{copy} VREF IBIAS{copy} ldo", f"Ibias{copy} VIN IBIAS{copy} dc 1u"]
    lines += [".control", "op"]
    lines += [f"let vout_{copy} = v(vout{copy})" for copy in range(samples)]
    lines += ["print " + " ".join(f"vout_{copy}" for copy in range(samples)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def outputs(cells, group, runs, samples=SAMPLES, seed=SEED, groups=GROUPS):
    folder = Path(runs) / ("all" if group is None else re.sub(r"\W+", "_", group))
    names = [f"vout_{copy}" for copy in range(samples)]
    found = ngspice.run(deck(cells, group, folder, samples, seed, groups), names, runs)
    return [found[name] for name in names]


def sigma(values):
    if len(values) < 2:
        raise MismatchError("fewer than two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def analyse(nominal, by_group, every, tolerance=SUM_TOLERANCE):
    """Sigma per group, the root sum of their variances, and the copy-by-copy sum check."""
    if not by_group:
        raise MismatchError("no group's outputs")
    if any(len(values) != len(every) for values in by_group.values()):
        raise MismatchError("the groups have different numbers of samples")
    for values in [[nominal], every, *by_group.values()]:
        if not all(math.isfinite(value) for value in values):
            raise MismatchError("an output is not finite")
    sigmas = {group: sigma(values) for group, values in by_group.items()}
    every_sigma = sigma(every)
    if every_sigma == 0:
        raise MismatchError("the outputs with every group on do not spread")
    if not any(sigmas.values()):
        raise MismatchError("no group's outputs spread")
    summed = [sum(by_group[group][copy] - nominal for group in by_group) for copy in range(len(every))]
    worst_gap = max(abs(summed[copy] - (every[copy] - nominal)) for copy in range(len(every)))
    # held against the copies' rms deviation from the nominal output, which a few copies estimate
    # better than a sigma about their own mean
    rms = math.sqrt(sum((value - nominal) ** 2 for value in every) / len(every))
    return {
        "sigmas": sigmas,
        "every_sigma": every_sigma,
        "root_sum": math.sqrt(sum(value ** 2 for value in sigmas.values())),
        "worst_gap": worst_gap,
        "rms": rms,
        "gap_ok": worst_gap <= tolerance * rms,
    }


def nominal_output(cells, runs):
    folder = Path(runs) / "nominal"
    text = deck(cells, None, folder, samples=1).replace(" tt_mm", " tt")
    return ngspice.run(text, ["vout_0"], runs)["vout_0"]


def run_all(cells, runs, workers, samples=SAMPLES, groups=GROUPS):
    check_groups(instances(cells), groups)
    keys = [None, *groups]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        nominal = pool.submit(nominal_output, cells, runs)
        found = list(pool.map(lambda group: outputs(cells, group, runs, samples, groups=groups), keys))
    return nominal.result(), dict(zip(groups, found[1:])), found[0]


def report(nominal, result, samples, run, made_at):
    every, root_sum = result["every_sigma"], result["root_sum"]
    lines = [
        "# Output offset by matched group",
        "",
        f"Generated by `{run}` (amesize.verify.mismatch_groups) at {made_at}; edit the generator, not this file.",
        f"ngspice operating points of {samples} copies of `cells/ldo.spice` at tt (the kit's tt_mm section, seed {SEED}), "
        f"VIN {VIN_V:g} V, no load, one deck with each group's mismatch on and the rest quiet, and one with all on. "
        f"VOUT without mismatch is {nominal:.5f} V.",
        "",
        "| Group | Sigma of VOUT (mV) | Share of the summed variance |",
        "| --- | --- | --- |",
    ]
    for group, value in sorted(result["sigmas"].items(), key=lambda item: -item[1]):
        lines.append(f"| {group} | {value * 1e3:.3f} | {value ** 2 / root_sum ** 2:.1%} |")
    lines += [
        f"| root sum of the groups | {root_sum * 1e3:.3f} | |",
        f"| every group on | {every * 1e3:.3f} | |",
        "",
        f"The groups' variances sum to {root_sum ** 2 / every ** 2:.1%} of the variance with every group on. "
        f"Added copy by copy, the groups' deviations come within {result['worst_gap'] * 1e6:.1f} uV of the deviation "
        f"with every group on ({'within' if result['gap_ok'] else 'outside'} {SUM_TOLERANCE:.0%} of its rms deviation, "
        f"{result['rms'] * 1e3:.3f} mV).",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import tempfile

    parser = argparse.ArgumentParser(prog="python -m amesize.verify.mismatch_groups", description=__doc__)
    parser.add_argument("--report", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once (default %(default)s)")
    args = parser.parse_args(argv)
    # before anything is written, so that a clean tree reads as clean
    made_at = commit(args.report)
    with tempfile.TemporaryDirectory() as runs:
        nominal, by_group, every = run_all(CELLS, runs, args.j, args.samples)
    result = analyse(nominal, by_group, every)
    run = f"python -m amesize.verify.mismatch_groups --report {args.report}"
    Path(args.report).write_text(report(nominal, result, args.samples, run, made_at))
    print(f"{args.report}: {result['every_sigma'] * 1e3:.3f} mV with every group on, "
          f"root sum {result['root_sum'] * 1e3:.3f} mV")
    if not result["gap_ok"]:
        print("mismatch_groups: the groups do not add up to the run with every group on", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, ngspice.NgspiceError, RevisionError) as err:
        print(f"mismatch_groups: {err}", file=sys.stderr)
        sys.exit(1)
