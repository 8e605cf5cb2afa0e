import re
from pathlib import Path

import pytest

from amesize.devices import ngspice
from amesize.measure import dc, read_table
from amesize.sizing import record

REPO = Path(__file__).resolve().parents[1]
LIB = record.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
HEADER = f"""\
.lib {LIB} tt
.temp 27
.options gminsteps=0
.param vdd=1.6
.include {REPO / 'cells' / 'ldo_pass.spice'}
.include {REPO / 'cells' / 'ldo.spice'}
"""


def vin_devices():
    """Instances of cells/ldo.spice whose source sits on VIN, and the pass device."""
    names = []
    for line in (REPO / "cells" / "ldo.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "pfet" in line and words[3] == "VIN":
            names.append(words[0].lower())
    return names


@pytest.mark.slow
def test_quiescent_current_is_the_sum_of_the_vin_branches(tmp_path):
    # the dc bench's quiescent current at no load, against an operating point's own branch currents
    title, *body = (REPO / "benches" / "dc.sp").read_text().splitlines()
    folder_runs = tmp_path / "bench"
    ngspice.run("\n".join([title, HEADER, *body]) + "\n", [], runs=folder_runs)
    (folder,) = folder_runs.glob("run-*")
    columns = read_table(folder / dc.FILE_NAME, real=("iload", "vout", "ivin"))
    assert columns["iload"][0] == 0
    bench_ua = -columns["ivin"][0] * 1e6

    devices = vin_devices()
    assert len(devices) > 10
    prints = [f"let {name}_ua = @m.xdut.{name}.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6\nprint {name}_ua" for name in devices]
    prints.append("let xpass_ua = @m.xdut.xpass.xm1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6\nprint xpass_ua")
    deck = "\n".join([
        "* branch currents from VIN at no load", HEADER,
        "Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo", "Vin VIN 0 dc {vdd}", "Ibias VIN IBIAS dc 1u",
        "Vref VREF 0 dc 0.6", "Vsense VSENSE VOUT dc 0", ".control", "op", *prints, ".endc", ".end",
    ]) + "\n"
    names = [f"{name}_ua" for name in devices] + ["xpass_ua"]
    currents = ngspice.run(deck, names, runs=tmp_path / "op")
    branches_ua = sum(abs(value) for value in currents.values()) + 1.0
    # every VIN current is a PMOS source or the bias current; the n-well junctions carry picoamps
    assert bench_ua == pytest.approx(branches_ua, rel=0.01)
    assert 20 < bench_ua < 60
