import argparse
import re

import pytest

from amesize.netlist import write
from amesize.sizing.record import load, number


def run_stage(argv):
    parser = argparse.ArgumentParser()
    write.add_arguments(parser)
    return write.run(parser.parse_args(argv))


def test_matches_committed_cell(repo, tmp_path, monkeypatch):
    monkeypatch.chdir(repo)
    assert run_stage(["designs/ldo_10ma.toml", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "ldo_pass.spice").read_text() == (repo / "cells" / "ldo_pass.spice").read_text()


def test_ports_in_order(repo):
    text = (repo / "cells" / "ldo_pass.spice").read_text()
    subckts = re.findall(r"^\.subckt\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert [line.split() for line in subckts] == [["ldo_pass", "VIN", "VOUT", "GATE"]]


def test_multiplier_only_on_kit_devices(repo):
    text = (repo / "cells" / "ldo_pass.spice").read_text()
    multiplied = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        params = [word for word in words if "=" in word]
        if any(word.lower().startswith("m=") for word in params):
            multiplied += 1
            assert words[0][0].upper() == "X" and words[-len(params) - 1].startswith("sky130_fd_pr__"), line
    assert multiplied == 1


def test_instance_from_record(repo):
    rec = load(repo / "designs" / "ldo_10ma.toml")
    passdev = rec.passdev
    line = (f"XM1 VOUT GATE VIN VIN {passdev.model} w={number(passdev.finger_w_um)} "
            f"l={number(passdev.l_um)} m={passdev.fingers}")
    assert line in write.pass_cell(rec).splitlines()


@pytest.mark.parametrize("value, text", [(5.0, "5"), (5, "5"), (0.42, "0.42"), (0.1 + 0.2, "0.3"), (336, "336"), (30.30702, "30.30702")])
def test_number_format(value, text):
    assert number(value) == text


def test_refused_record_fails(cases, tmp_path, capsys):
    assert run_stage([str(cases / "records" / "kit_nokit.toml"), "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "ldo_pass.spice").exists()
