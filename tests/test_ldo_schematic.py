import re
from pathlib import Path

import pytest

from amesize.devices import ngspice
from amesize.measure import dc, read_table
from amesize.sizing import record
from amesize.verify.operating_point import operating_point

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


def vin_sources():
    """Current names of the operating point for the PMOS devices of ldo whose source is VIN, and the pass device."""
    names = []
    for line in (REPO / "cells" / "ldo.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "pfet" in line and words[3] == "VIN":
            names.append("i_" + re.sub(r"\W", "_", words[0][1:].lower()))
    return names + ["i_pass_xm1"]


@pytest.mark.slow
def test_quiescent_current_is_the_sum_of_the_vin_branches(tmp_path):
    # the dc bench's quiescent current at no load, against an operating point's own branch currents
    title, *body = (REPO / "benches" / "dc.sp").read_text().splitlines()
    runs = tmp_path / "bench"
    ngspice.run("\n".join([title, HEADER, *body]) + "\n", [], runs=runs)
    (folder,) = runs.glob("run-*")
    columns = read_table(folder / dc.FILE_NAME, real=("iload", "vout", "ivin"))
    assert columns["iload"][0] == 0
    bench_ua = -columns["ivin"][0] * 1e6

    point = operating_point(0.0, cells=REPO / "cells")
    names = vin_sources()
    assert len(names) > 10
    # every VIN current is a PMOS source or the 1 uA bias current; the n-well junctions carry picoamps
    branches_ua = sum(point[name] for name in names) + 1.0
    assert bench_ua == pytest.approx(branches_ua, rel=0.01)
    assert bench_ua == pytest.approx(point["iq_ua"], rel=0.01)
    assert 20 < bench_ua < 60
