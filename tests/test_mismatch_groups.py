import math
import tomllib

import pytest

from amesize.verify import mismatch_groups as mg
from conftest import CASES


def test_every_instance_is_in_one_group(repo):
    mg.check_groups(mg.instances(repo / "cells"))


def test_an_instance_left_out_fails(repo):
    groups = {name: members for name, members in mg.GROUPS.items() if name != "divider"}
    with pytest.raises(mg.MismatchError, match="in no group: R1, R2"):
        mg.check_groups(mg.instances(repo / "cells"), groups)


def test_an_instance_in_two_groups_fails(repo):
    groups = dict(mg.GROUPS, extra=("M1",))
    with pytest.raises(mg.MismatchError, match="M1 is in both"):
        mg.check_groups(mg.instances(repo / "cells"), groups)


def test_a_group_naming_a_missing_instance_fails(repo):
    groups = dict(mg.GROUPS, extra=("M99",))
    with pytest.raises(mg.MismatchError, match="not in the netlists: M99"):
        mg.check_groups(mg.instances(repo / "cells"), groups)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mg.MismatchError, match="no such netlist"):
        mg.instances(tmp_path)


def test_quieted_replaces_mult(cases):
    text = (cases / "mismatch_groups" / "two_devices.spice").read_text()
    lines = mg.quieted(text, {"M1"}).splitlines()
    assert lines[0] == f"XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=8 mult={mg.QUIET_MULT}"
    assert lines[1] == text.splitlines()[1]
    assert mg.quieted(text, {"pass.M1"}, prefix="pass.").splitlines()[0].endswith(f"mult={mg.QUIET_MULT}")


def test_sigma():
    assert mg.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(mg.MismatchError):
        mg.sigma([1.0])


def synthetic():
    """Two groups' outputs, and every group's as their deviations added copy by copy."""
    data = tomllib.loads((CASES / "mismatch_groups" / "deviations.toml").read_text())
    nominal, a, b = data["nominal"], data["a"], data["b"]
    by_group = {"a": [nominal + x for x in a], "b": [nominal + x for x in b]}
    every = [nominal + x + y for x, y in zip(a, b)]
    return nominal, by_group, every


def test_groups_add_up():
    result = mg.analyse(*synthetic())
    assert result["gap_ok"] and result["worst_gap"] == pytest.approx(0, abs=1e-12)
    assert result["root_sum"] == pytest.approx(math.hypot(result["sigmas"]["a"], result["sigmas"]["b"]))


@pytest.mark.parametrize("scale, ok", [(1.001, True), (0.999, False)])
def test_gap_just_past_the_tolerance(scale, ok):
    nominal, by_group, every = synthetic()
    every[1] += 0.0002
    found = mg.analyse(nominal, by_group, every)
    share = found["worst_gap"] / found["rms"]
    assert mg.analyse(nominal, by_group, every, tolerance=share * scale)["gap_ok"] is ok


@pytest.mark.parametrize("dropped", ["a", "b"])
def test_a_group_left_out_shows(dropped):
    nominal, by_group, every = synthetic()
    del by_group[dropped]
    assert not mg.analyse(nominal, by_group, every)["gap_ok"]


@pytest.mark.parametrize("first_larger", [True, False])
def test_the_worst_gap_in_either_order(first_larger):
    # copies 0 and 2 of every group's outputs are off by 0.3 and 0.1 mV, in either order
    nominal, by_group, every = synthetic()
    every[0] += 0.3e-3 if first_larger else 0.1e-3
    every[2] += 0.1e-3 if first_larger else 0.3e-3
    assert mg.analyse(nominal, by_group, every)["worst_gap"] == pytest.approx(0.3e-3, rel=1e-9)


def test_garbled_outputs_fail():
    nominal, by_group, every = synthetic()
    with pytest.raises(mg.MismatchError, match="not finite"):
        mg.analyse(nominal, by_group, every[:-1] + [math.nan])
    with pytest.raises(mg.MismatchError, match="not finite"):
        mg.analyse(math.nan, by_group, every)
    with pytest.raises(mg.MismatchError, match="no group's outputs"):
        mg.analyse(nominal, {}, every)
    with pytest.raises(mg.MismatchError, match="no group's outputs spread"):
        mg.analyse(nominal, {"a": [nominal] * len(every)}, every)
    with pytest.raises(mg.MismatchError, match="numbers of samples"):
        mg.analyse(nominal, {"a": by_group["a"][:-1]}, every)
    with pytest.raises(mg.MismatchError, match="do not spread"):
        mg.analyse(nominal, by_group, [nominal] * len(every))


@pytest.mark.slow
def test_input_pair_against_the_kit_threshold_spread(repo, tmp_path):
    # The kit draws only delvto for the LVT pfet, with sigma 10.89 mV um over sqrt(W L mult). The pair's
    # offset is that of two devices, and the 1:1 divider doubles it at VOUT. 40 copies put the estimate
    # within about 11% (one sigma); 25% catches a factor of 2 or a missing mult.
    text = (repo / "cells" / "ldo.spice").read_text()
    sizes = dict(word.split("=") for word in next(line for line in text.splitlines() if line.startswith("XM1 ")).split()[6:])
    area = float(sizes["w"]) * float(sizes["l"]) * float(sizes["mult"])
    closed_form = 2 * math.sqrt(2) * 10.89e-3 / math.sqrt(area)
    values = mg.outputs(repo / "cells", "input pair", tmp_path, samples=40)
    assert mg.sigma(values) == pytest.approx(closed_form, rel=0.25)


@pytest.mark.slow
def test_groups_add_up_to_every_group_on(repo, tmp_path):
    nominal, by_group, every = mg.run_all(repo / "cells", tmp_path, workers=2, samples=3)
    assert mg.analyse(nominal, by_group, every)["gap_ok"]
    del by_group["first-stage loads"]
    assert not mg.analyse(nominal, by_group, every)["gap_ok"]
