import math
import re

import pytest

from amesize.devices import ngspice
from amesize.measure import dc, loop, read_table
from amesize.sizing import record
from amesize.verify.operating_point import operating_point
from conftest import CASES, REPO


def header():
    """The schematic's cells at tt and VIN 1.6 V, for a bench deck."""
    lib = record.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    return (CASES / "benches" / "schematic_header.spice").read_text().format(lib=lib, cells=REPO / "cells")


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
    ngspice.run("\n".join([title, header(), *body]) + "\n", [], runs=runs)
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


def divider_conductance_us():
    """The feedback divider's conductance from VSENSE to VSS in uS, from the kit's sheet resistance of res_high_po."""
    text = (REPO / "cells" / "ldo.spice").read_text()
    strings = re.findall(r"^XR[12] .*res_high_po_0p(\d+) l=([\d.]+)", text, re.M)
    assert len(strings) == 2
    # the kit's res_high_po has about 320 ohm per square (its model's rsheet); the divider's
    # conductance is under 0.1% of the pass device's gds at 10 mA
    return 1e6 / sum(320 * float(length) / float("0." + width) for width, length in strings)


@pytest.mark.slow
def test_dc_loop_gain_is_the_product_of_the_stages(tmp_path):
    # tt, VIN 1.6 V, 10 mA: first stage gm2 into V1, second stage gm8 into the pass gate, the pass device
    # gmP into VOUT, and the divider's 0.5, against the loop bench's return ratio at its lowest frequency.
    # Each stage gives 17 dB or more, so the 2 dB tolerance catches a missing stage or a factor of 2 in
    # any gm or gds. The product is first order in the operating point and leaves out the push path through
    # D1, M5 and M7 (it adds the first stage's current once to the pull path's gm8 times V1's swing), the
    # tail's finite resistance and MGA's load on D1.
    point = operating_point(0.01, cells=REPO / "cells", small_signal=True)
    # MGV reaches V1 through the common-gate MGC, whose drain conductance is gds_mgc gds_mgv / gm_mgc
    cascode = point["gds_mgc"] * point["gds_mgv"] / point["gm_mgc"]
    first = point["gm_m2"] / (point["gds_m2"] + point["gds_m4"] + cascode)
    second = point["gm_m8"] / (point["gds_m7"] + point["gds_m8"] + point["gds_m25"])
    third = point["gm_pass_xm1"] / (point["gds_pass_xm1"] + point["gds_ms"] + divider_conductance_us())
    product_db = 20 * math.log10(first * second * third * 0.5)

    title, *body = (REPO / "benches" / "loop.sp").read_text().splitlines()
    text = header().replace(".param vdd=1.6", ".param vdd=1.6 iload=0.01 cload=0")
    runs = tmp_path / "bench"
    ngspice.run("\n".join([title, text, *body]) + "\n", [], runs=runs)
    (folder,) = runs.glob("run-*")
    figures, _ = loop.measure(folder / loop.FILE_NAME)
    assert figures["dc_gain_db"] == pytest.approx(product_db, abs=2.0)
    assert min(20 * math.log10(stage) for stage in (first, second, third)) > 17
