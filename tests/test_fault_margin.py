import math

import pytest

from amesize.verify.fault_margin import FaultMarginError, least, no_load_margins, table

LINES = """\
loop tt cload=0 iload=0 vdd=1.4: pm_deg=60.5, ugf_hz=1e6, gain_margin_db=12, dc_gain_db=60
loop tt cload=0 iload=0 vdd=1.8: pm_deg=58.25, ugf_hz=1e6, gain_margin_db=12, dc_gain_db=60
loop tt cload=0 iload=0.01 vdd=1.4: pm_deg=20, ugf_hz=1e6, gain_margin_db=12, dc_gain_db=60
loop ss_hot cload=5e-11 iload=0 vdd=1.4: pm_deg=44.9, ugf_hz=1e6, gain_margin_db=12, dc_gain_db=60
row phase_margin_0ma, met on the schematic: 44.9 deg
"""


def test_reads_the_no_load_runs_and_keeps_the_lower_vin():
    margins = no_load_margins(LINES)
    assert margins == {("tt", 0.0): 58.25, ("ss_hot", 5e-11): 44.9}


def test_the_lower_vin_is_kept_in_either_order():
    a = "loop tt cload=0 iload=0 vdd=1.4: pm_deg=50.0\n"
    b = "loop tt cload=0 iload=0 vdd=1.8: pm_deg=49.0\n"
    assert no_load_margins(a + b)[("tt", 0.0)] == 49.0
    assert no_load_margins(b + a)[("tt", 0.0)] == 49.0


def test_least_in_either_order():
    assert least({("a", 0.0): 50.0, ("b", 0.0): 46.0}) == (("b", 0.0), 46.0)
    assert least({("b", 0.0): 46.0, ("a", 0.0): 50.0}) == (("b", 0.0), 46.0)


def test_the_limit_is_crossed_just_under_45_degrees():
    rows = table({("tt", 0.0): 50.0, ("ss", 0.0): 50.0}, {("tt", 0.0): 45.0, ("ss", 0.0): 44.99})
    assert rows[2].startswith("| ss |") and rows[2].endswith("| yes |")
    assert rows[3].startswith("| tt |") and rows[3].endswith("| no |")


@pytest.mark.parametrize("text", [
    "loop tt cload=0 iload=0 vdd=1.4: the post of bench loop exited with 1\n",
    "loop tt cload=0 iload=0 vdd=1.4: pm_deg=nan\n",
    "loop tt cload=zero iload=0 vdd=1.4: pm_deg=50\n",
    "loop tt iload=0 vdd=1.4: pm_deg=50\n",
    "row phase_margin_0ma, met\n",
    "",
])
def test_a_missing_or_garbled_run_fails(text):
    with pytest.raises(FaultMarginError):
        no_load_margins(text)


def test_runs_missing_on_one_side_fail():
    with pytest.raises(FaultMarginError):
        table({("tt", 0.0): 50.0}, {("tt", 0.0): 40.0, ("ss", 0.0): 40.0})
