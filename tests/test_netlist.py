import argparse
import re

import pytest

from amesize import cli
from amesize.netlist import write
from amesize.sizing.record import load, number


def run_stage(argv):
    parser = argparse.ArgumentParser()
    write.add_arguments(parser)
    return write.run(parser.parse_args(argv))


SMALL_LDO = "tests/cases/records/small_ldo.toml"


@pytest.fixture
def small_ldo(repo, tmp_path, monkeypatch):
    monkeypatch.chdir(repo)
    assert run_stage([SMALL_LDO, "--out", str(tmp_path)]) == 0
    return tmp_path


def multiplied(text):
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        params = [word for word in words if "=" in word]
        if any(word.lower().startswith("m=") for word in params):
            count += 1
            assert words[0][0].upper() == "X" and words[-len(params) - 1].startswith("sky130_fd_pr__"), line
    return count


def subckt_lines(text):
    return [line.split() for line in re.findall(r"^\.subckt\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)]


def test_matches_committed_cell(repo, tmp_path, monkeypatch):
    monkeypatch.chdir(repo)
    assert run_stage(["designs/ldo_10ma.toml", "--out", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.iterdir())
    assert "ldo_pass.spice" in written
    for name in written:
        assert (tmp_path / name).read_text() == (repo / "cells" / name).read_text(), name


def test_ports_in_order(repo):
    text = (repo / "cells" / "ldo_pass.spice").read_text()
    assert subckt_lines(text) == [["ldo_pass", "VIN", "VOUT", "GATE"]]


def test_multiplier_only_on_kit_devices(repo):
    assert multiplied((repo / "cells" / "ldo_pass.spice").read_text()) == 1


def test_small_ldo_netlist(repo, small_ldo):
    expected = (repo / "tests" / "cases" / "netlists" / "expected_small_ldo.spice").read_text()
    # the first line of the expected file says how it was made
    assert (small_ldo / "ldo.spice").read_text() == expected.split("\n", 1)[1]


def test_small_ldo_ports_in_order(small_ldo):
    assert subckt_lines((small_ldo / "ldo.spice").read_text()) == [["ldo", "VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"]]


def test_small_ldo_multiplier_only_on_kit_devices(small_ldo):
    text = (small_ldo / "ldo.spice").read_text()
    assert multiplied(text) == 6
    assert "Xpass VIN VOUT GATE ldo_pass" in text.splitlines()
    assert "include" not in text.lower()


def test_record_without_devices(cases, tmp_path, capsys):
    assert run_stage([str(cases / "records" / "good.toml"), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ldo_pass.spice"]
    assert "ldo.spice was not written" in capsys.readouterr().out


def test_device_table(repo, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(repo)
    assert run_stage([SMALL_LDO, "--table", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Device | Role | Model | W (um) | L (um) | Fingers | Set by |"
    assert lines[4] == "| M1 | input pair, feedback side | nfet_01v8_lvt | 2.5 | 0.5 | 4 | tool |"
    assert lines[8] == "| CM | Miller capacitor | cap_mim_m3_1 | 10 | 12.5 |  | tool |"
    assert lines[9] == "| R1 | feedback divider, top | res_xhigh_po_0p35 | 0.35 | 20 |  | hand |"
    assert lines[11] == "| pass | pass device | ldo_pass | 3 | 0.5 | 8 | tool |"
    assert len(lines) == 12
    assert not any(tmp_path.iterdir())


def test_device_table_without_devices(cases, tmp_path, capsys):
    assert run_stage([str(cases / "records" / "good.toml"), "--table", "--out", str(tmp_path)]) == 1
    assert "no [regulator]" in capsys.readouterr().err


def test_instance_from_record(repo):
    rec = load(repo / "designs" / "ldo_10ma.toml")
    passdev = rec.passdev
    line = (f"XM1 VOUT GATE VIN VIN {passdev.model} w={number(passdev.finger_w_um)} "
            f"l={number(passdev.l_um)} mult={passdev.fingers} m={passdev.fingers}")
    assert line in write.pass_cell(rec).splitlines()


def test_mult_matches_m_on_every_kit_device(repo):
    # the kit's mismatch divides by sqrt(mult); m= alone would draw a device's fingers as one
    lines = 0
    for cell in ("ldo.spice", "ldo_pass.spice"):
        for line in (repo / "cells" / cell).read_text().splitlines():
            params = dict(word.split("=", 1) for word in line.split() if "=" in word)
            if "m" in params:
                assert params.get("mult") == params["m"], line
                lines += 1
    assert lines > 30


@pytest.mark.parametrize("value, text", [(5.0, "5"), (5, "5"), (0.42, "0.42"), (0.1 + 0.2, "0.3"), (336, "336"), (30.30702, "30.30702")])
def test_number_format(value, text):
    assert number(value) == text


def test_refused_record_fails(cases, tmp_path, capsys):
    assert run_stage([str(cases / "records" / "kit_nokit.toml"), "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "ldo_pass.spice").exists()


def test_floating_node_writes_nothing(cases, tmp_path, capsys):
    record = tmp_path / "record.toml"
    text = (cases / "records" / "small_ldo.toml").read_text()
    record.write_text(text.replace('pins = ["GATE", "VREF", "TAIL", "VSS"]', 'pins = ["GATX", "VREF", "TAIL", "VSS"]'))
    out = tmp_path / "cells"
    assert run_stage([str(record), "--out", str(out)]) == 1
    assert "net GATX is floating" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_without_pdk_root_writes_nothing(repo, tmp_path, monkeypatch, capsys, value):
    # The netlist reads no model from the kit, but loading the record checks that its kit is installed.
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    monkeypatch.chdir(repo)
    out = tmp_path / "cells"
    assert cli.main(["netlist", SMALL_LDO, "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("amesize netlist: ") and "PDK_ROOT is not set or is empty" in error
    assert not out.exists()
