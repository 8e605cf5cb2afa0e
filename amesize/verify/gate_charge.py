"""Large-signal figures of the load step on the regulator schematic: the currents into the pass gate.

The tran bench's load schedule runs with the pass gate's voltage and the currents of the push
device M7, the pull device M8, the enhancement's pull switch M25 and push switch M26, the
overshoot sink MOC on VOUT and the Miller capacitor Cm saved.
From them come the peak gate current in each direction, the enhancement's own peaks, the charge
moved onto the gate, and the time from the start of each ramp to the output's peak. The
enhancement's rest current comes from an operating point at every corner.
"""

import math
import sys
from pathlib import Path

import numpy as np

from amesize.devices import ngspice
from amesize.measure import read_table
from amesize.measure import tran
from amesize.revision import RevisionError, commit
from amesize.sizing import estimate
from amesize.verify import operating_point

LIMITS = Path("signoff/ldo.limits.toml")
CELLS = Path("cells")
FILE_NAME = "gate.dat"

# two worst points at 0 pF, and the worst points of the two load-step rows on this record
POINTS = (("ff_hot", 1.4, 0.0), ("ss_cold", 1.8, 0.0), ("ff_hot", 1.4, 50e-12), ("ss_hot", 1.8, 0.0))
REST_VIN = (1.4, 1.8)

# Our targets for the enhancement (*amesize architecture*, "The error amplifier and the load step"): at
# least 50 uA into or out of the gate during a step, and a few tens of nanoamps at rest.
PEAK_TARGET_UA = 50.0
REST_TARGET_UA = 0.05

# each edge is read from its ramp's start to 1 ns before the next event
SETTLED_BEFORE_S = 1e-9

DEVICES = {
    "push": "@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[id]",
    "pull": "@m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[id]",
    "sre": "@m.xdut.xm25.msky130_fd_pr__nfet_01v8_lvt[id]",
    "sre_push": "@m.xdut.xm26.msky130_fd_pr__pfet_01v8_lvt[id]",
    "sink": "@m.xdut.xmoc.msky130_fd_pr__nfet_01v8_lvt[id]",
}
CM_CURRENT = "@c.xdut.xcm.c1[i]"
COLUMNS = ("vout", "vpg", "i_push", "i_pull", "i_sre", "i_sre_push", "i_sink", "i_cm")

# The enhancement's branches that draw from VIN at rest (record names): the pull side's bias
# diode MXD and sensor MX, the push side's bias diode MXND and sensor MXN, the push switch M26
# (into the pass gate, which the loop returns to VSS through M8) and the overshoot sink MOC (on
# VOUT, which the pass device feeds). Left out: M25, from the pass gate, whose current the loop
# takes off M8.
REST_BRANCHES = ("mxd", "mx", "mxnd", "mxn", "m26", "moc")


class GateError(ValueError):
    pass


def regulator_lines(title, models, corner, vdd, cells):
    """Title, models and the ldo cell with its sources, as the benches wire it."""
    cells = Path(cells).resolve()
    return [
        title, *models, f".temp {corner['temp']:g}", ".options gminsteps=0",
        f".include {cells / 'ldo_pass.spice'}", f".include {cells / 'ldo.spice'}",
        "Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo", f"Vin VIN 0 dc {vdd:g}", "Ibias VIN IBIAS dc 1u",
        "Vref VREF 0 dc 0.6", "Vsense VSENSE VOUT dc 0",
    ]


def tran_deck(models, corner, vdd, cload, cells=CELLS):
    title = f"* ldo load step at {corner['name']}, VIN {vdd:g} V, {cload * 1e12:g} pF, with the pass gate's currents"
    return "\n".join([
        *regulator_lines(title, models, corner, vdd, cells),
        tran.load_source(),
        "Vload LOAD 0 dc 0", f"Cload VOUT 0 {cload:g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(vout) v(xdut.pg) " + " ".join(DEVICES.values()) + f" {CM_CURRENT}",
        f"tran 1n {tran.RUN_END_S:g} 0 {tran.MAX_STEP_S:g}",
        "let vout = v(vout)", "let vpg = v(xdut.pg)",
        *(f"let i_{name} = abs({vector})" for name, vector in DEVICES.items()),
        f"let i_cm = {CM_CURRENT}",
        f"wrdata {FILE_NAME} " + " ".join(COLUMNS),
        ".endc", ".end",
    ]) + "\n"


def window(time, start, end):
    inside = (time >= start) & (time < end)
    if inside.sum() < 2:
        raise GateError(f"fewer than two points from {start * 1e6:g} to {end * 1e6:g} us")
    return inside


def peak(time, values, start, end):
    """(largest value, its time) from start to end; ties go to the first."""
    inside = window(time, start, end)
    index = int(np.argmax(np.where(inside, values, -np.inf)))
    return float(values[index]), float(time[index])


def charge(time, current, start, end):
    """Trapezoidal integral of current from start to end, in C."""
    inside = window(time, start, end)
    return float(np.trapezoid(current[inside], time[inside]))


def figures(columns):
    missing = [name for name in ("time", *COLUMNS) if name not in columns]
    if missing:
        raise GateError(f"no column {', '.join(missing)}")
    time = np.asarray(columns["time"], dtype=float)
    if time.ndim != 1 or not np.all(np.isfinite(time)):
        raise GateError("the time column is not finite")
    for name in COLUMNS:
        values = np.asarray(columns[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise GateError(f"column {name} is missing points or not finite")
    if np.any(np.diff(time) <= 0):
        raise GateError("the time column does not rise")
    push, pull, sre, sre_push = (np.asarray(columns[f"i_{name}"]) for name in ("push", "pull", "sre", "sre_push"))
    vout = np.asarray(columns["vout"])
    into_gate = push + sre_push - pull - sre
    rise, fall = tran.RISE_START_S, tran.FALL_START_S
    rise_end, fall_end = fall - SETTLED_BEFORE_S, tran.RUN_END_S - SETTLED_BEFORE_S
    pulled, pulled_at = peak(time, -into_gate, rise, rise_end)
    pushed, pushed_at = peak(time, into_gate, fall, fall_end)
    sre_pulled, _ = peak(time, sre, rise, rise_end)
    sre_pushed, _ = peak(time, sre_push, fall, fall_end)
    sunk, _ = peak(time, np.asarray(columns["i_sink"]), fall, fall_end)
    _, lowest_at = peak(time, -vout, rise, rise_end)
    _, highest_at = peak(time, vout, fall, fall_end)
    # a run that starts at the ramp has no point before it, and index -1 would read the run's last point
    before_rise, before_fall = (int(np.searchsorted(time, moment)) - 1 for moment in (rise, fall))
    if before_rise < 0:
        raise GateError(f"no point before the rising ramp at {rise * 1e6:g} us")
    return {
        "peak_pull_ua": pulled * 1e6,
        "peak_pull_at_ns": (pulled_at - rise) * 1e9,
        "peak_push_ua": pushed * 1e6,
        "peak_push_at_ns": (pushed_at - fall) * 1e9,
        "peak_sre_pull_ua": sre_pulled * 1e6,
        "peak_sre_push_ua": sre_pushed * 1e6,
        "peak_sink_ua": sunk * 1e6,
        "charge_rise_pc": charge(time, into_gate, rise, rise_end) * 1e12,
        "charge_fall_pc": charge(time, into_gate, fall, fall_end) * 1e12,
        "lowest_at_ns": (lowest_at - rise) * 1e9,
        "highest_at_ns": (highest_at - fall) * 1e9,
        "start": {"vpg": float(columns["vpg"][before_rise]), "vout": float(vout[before_rise])},
        "loaded": {"vpg": float(columns["vpg"][before_fall]), "vout": float(vout[before_fall])},
    }


def measure(corner, vdd, cload, runs, cells=CELLS, kit="sky130A"):
    deck = tran_deck(estimate.model_lines(kit, corner), corner, vdd, cload, cells)
    folder, _ = ngspice.execute(deck, runs)
    columns = read_table(folder / FILE_NAME, real=("time", *COLUMNS))
    return figures(columns)


def pass_charge_pc(corner, vdd, vpg, vout, runs, cells=CELLS, kit="sky130A"):
    """Charge on the pass array's gate terminal at one bias, in pC, from an ngspice operating point.

    ngspice gives the pfet's qg with the sign of an nfet's, so the terminal's charge is -qg.
    """
    deck = "\n".join([
        "* pass array gate charge", *estimate.model_lines(kit, corner), f".temp {corner['temp']:g}",
        f".include {(Path(cells) / 'ldo_pass.spice').resolve()}", "Xp VIN VOUT G ldo_pass",
        f"Vin VIN 0 {vdd:g}", f"Vg G 0 {vpg:.9g}", f"Vo VOUT 0 {vout:.9g}",
        ".control", "op", "let q_pc = -@m.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[qg] * 1e12", "print q_pc", ".endc", ".end",
    ]) + "\n"
    return ngspice.run(deck, ["q_pc"], runs)["q_pc"]


def rest_current_ua(point):
    """The enhancement's share of the quiescent current, in uA, from an operating point that holds
    i_NAME (uA) for each of REST_BRANCHES, as amesize.verify.operating_point gives it."""
    total = 0.0
    for name in REST_BRANCHES:
        value = point.get(f"i_{name}")
        if value is None or not math.isfinite(value) or value < 0:
            raise GateError(f"the operating point has no usable i_{name}")
        total += value
    return total


def rest_deck(models, corner, vdd, cells=CELLS):
    """An operating point at no load with the enhancement's branch currents, in uA."""
    kinds = dict(operating_point.devices(cells))
    title = f"* ldo enhancement at rest, {corner['name']}, VIN {vdd:g} V, no load"
    lines = [*regulator_lines(title, models, corner, vdd, cells), ".control", "op", "let iq_ua = -i(vin) * 1e6", "print iq_ua"]
    for name in REST_BRANCHES:
        device = name.upper()
        if device not in kinds:
            raise GateError(f"cells/ldo.spice has no X{device}")
        lines += [f"let i_{name} = abs(@m.xdut.x{name}.msky130_fd_pr__{kinds[device]}_01v8_lvt[id]) * 1e6", f"print i_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rest_at(corner, vdd, runs, cells=CELLS, kit="sky130A"):
    names = ["iq_ua"] + [f"i_{name}" for name in REST_BRANCHES]
    point = ngspice.run(rest_deck(estimate.model_lines(kit, corner), corner, vdd, cells), names, runs)
    return {"rest_ua": rest_current_ua(point), "iq_ua": point["iq_ua"]}


def greatest_rest(rows):
    """The row of greatest rest current; ties go to the first."""
    if not rows:
        raise GateError("no rest currents to judge")
    for where, value in rows:
        if not math.isfinite(value):
            raise GateError(f"rest current at {where} is not finite")
    return max(rows, key=lambda row: row[1])


def rest_over_target(rest_ua, target=REST_TARGET_UA):
    return rest_ua > target


def below_target(found):
    """The figures that miss our targets for the enhancement."""
    misses = []
    for name in ("peak_pull_ua", "peak_push_ua"):
        if found[name] < PEAK_TARGET_UA:
            misses.append(name)
    return misses


def report(rows, rests, run, made_at):
    lines = [
        "# Currents into the pass gate during the load step",
        "",
        f"Generated by `{run}` (amesize.verify.gate_charge) at {made_at}; edit the generator, not this file.",
        "ngspice runs of the tran bench's load schedule on `cells/ldo.spice` at the worst points of the load-step rows "
        "(two points at 0 pF, ff_hot at VIN 1.4 V and ss_cold at VIN 1.8 V, and the worst points of the schematic's run). "
        "Times are from the start of each ramp; charge is the integral of the push currents (M7, M26) less the pull "
        "currents (M8, M25), from the ramp's start to the next event. Our targets: at least "
        f"{PEAK_TARGET_UA:g} uA into or out of the gate in each direction, and at most {REST_TARGET_UA * 1e3:g} nA "
        "of enhancement current at rest.",
        "",
        "| Point | Peak pull (uA) | at (ns) | Peak push (uA) | at (ns) | Charge, rise (pC) | Charge, fall (pC) | Lowest VOUT at (ns) | Highest VOUT at (ns) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for (name, vdd, cload), found in rows:
        lines.append(f"| {name}, VIN {vdd:g} V, {cload * 1e12:g} pF | {found['peak_pull_ua']:.1f} | {found['peak_pull_at_ns']:.0f} | "
                     f"{found['peak_push_ua']:.1f} | {found['peak_push_at_ns']:.0f} | {found['charge_rise_pc']:.2f} | "
                     f"{found['charge_fall_pc']:.2f} | {found['lowest_at_ns']:.0f} | {found['highest_at_ns']:.0f} |")
    lines += [
        "",
        "The enhancement's own peaks over the same runs: the pull switch M25 during the rising step, the push switch "
        "M26 and the overshoot sink MOC (from VOUT) during the falling one.",
        "",
        "| Point | M25 (uA) | M26 (uA) | MOC (uA) |",
        "| --- | --- | --- | --- |",
    ]
    for (name, vdd, cload), found in rows:
        lines.append(f"| {name}, VIN {vdd:g} V, {cload * 1e12:g} pF | {found['peak_sre_pull_ua']:.1f} | "
                     f"{found['peak_sre_push_ua']:.1f} | {found['peak_sink_ua']:.1f} |")
    worst = greatest_rest([(f"{name}, VIN {vdd:g} V", rest["rest_ua"]) for (name, vdd), rest in rests])
    lines += [
        "",
        "The enhancement's current at rest, no load, from an operating point at each corner: the branches that draw "
        f"from VIN ({', '.join(name.upper() for name in REST_BRANCHES)}), and the regulator's whole supply current "
        "with the 1 uA of IBIAS.",
        "",
        "| Corner | VIN (V) | Enhancement at rest (nA) | Supply current (uA) |",
        "| --- | --- | --- | --- |",
    ]
    for (name, vdd), rest in rests:
        lines.append(f"| {name} | {vdd:g} | {rest['rest_ua'] * 1e3:.0f} | {rest['iq_ua']:.2f} |")
    lines += ["", f"The greatest is {worst[1] * 1e3:.0f} nA at {worst[0]} "
              f"({'over' if rest_over_target(worst[1]) else 'within'} our target of {REST_TARGET_UA * 1e3:g} nA)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m amesize.verify.gate_charge", description=__doc__)
    parser.add_argument("--report", required=True)
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    # before anything is written, so that a clean tree reads as clean
    made_at = commit(args.report)
    corners = estimate.read_corners(args.limits)
    rows = [((name, vdd, cload), measure(corners[name], vdd, cload, ngspice.RUNS)) for name, vdd, cload in POINTS]
    rests = [((name, vdd), rest_at(corners[name], vdd, ngspice.RUNS)) for name in corners for vdd in REST_VIN]
    run = f"python -m amesize.verify.gate_charge --report {args.report}"
    Path(args.report).write_text(report(rows, rests, run, made_at))
    misses = [f"{name} {', '.join(below_target(found))}" for (name, _, _), found in rows if below_target(found)]
    print(f"{args.report}: " + ("; ".join(misses) + " under the peak target" if misses else "every peak meets the target"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GateError, operating_point.OperatingPointError, ngspice.NgspiceError, estimate.RecordError, RevisionError) as err:
        print(f"gate_charge: {err}", file=sys.stderr)
        sys.exit(1)
