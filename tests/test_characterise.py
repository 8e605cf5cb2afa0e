import argparse
import dataclasses
import json
import re

import numpy as np
import pytest

from amesize import cli
from amesize.devices import characterise, ngspice
from amesize.devices.characterise import CharacteriseError
from amesize.sizing import estimate, record
from amesize.sizing.record import RecordError

NFET, PFET = characterise.MODELS
VGS = characterise.vgs_grid()
SCALE = {"id": 1e-6, "ib": 1e-9, "gm": 1e-5, "gds": 1e-7, "gmb": 1e-6, "cgg": 1e-15, "cgs": 5e-16, "cgd": 2e-16}


# wrdata tables
def device_values(shapes, points):
    """A distinct positive value for every quantity, geometry and point, in the device's own sense."""
    return {
        key: np.array([SCALE[key] * (1 + np.arange(points) + 1000 * geometry) for geometry in range(len(shapes))])
        for key in characterise.QUANTITIES
    }


def write_wrdata(path, model, shapes, vds=(0.1,), vsb=(0.0,), sweep_sign=None):
    """The table as ngspice writes it: the pfet's drain current flows out and transcapacitances are negative."""
    sign = characterise.polarity(model)
    sweep_sign = sign if sweep_sign is None else sweep_sign
    expected = device_values(shapes, len(vds) * len(vsb) * len(VGS))
    raw = {}
    for key, values in expected.items():
        if key in ("id", "ib"):
            values = sign * values
        elif key in ("cgs", "cgd"):
            values = -values
        raw[key] = values

    header = " ".join(["v-sweep", *characterise.saved_vectors(model, len(shapes))])
    lines = []
    for block in range(len(vds) * len(vsb)):
        lines.append(header)
        for step, vgs in enumerate(VGS):
            point = block * len(VGS) + step
            row = [sweep_sign * vgs]
            for geometry in range(len(shapes)):
                row += [raw[key][geometry, point] for key in characterise.QUANTITIES]
            lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return expected


@pytest.mark.parametrize("model", [NFET, PFET])
def test_table_in_the_device_sense(tmp_path, model):
    shapes = [(0.5, 1.0)]
    expected = write_wrdata(tmp_path / "table.txt", model, shapes)
    bias, quantities = characterise.read_table(tmp_path / "table.txt", model, shapes, vds=(0.1,), vsb=(0.0,))

    assert np.array_equal(bias["vgs"], VGS)
    assert np.all(bias["vds"] == 0.1) and np.all(bias["vsb"] == 0)
    for key in characterise.QUANTITIES:
        assert quantities[key].shape == (1, len(VGS))
        assert np.all(quantities[key] > 0), key
        assert quantities[key] == pytest.approx(expected[key], rel=1e-7), key


def test_table_order_over_geometries_and_blocks(tmp_path):
    shapes, vds, vsb = [(0.35, 0.84), (2, 3)], (0.1, 0.6), (0.0, 0.4)
    expected = write_wrdata(tmp_path / "table.txt", PFET, shapes, vds, vsb)
    bias, quantities = characterise.read_table(tmp_path / "table.txt", PFET, shapes, vds, vsb)

    # body bias outermost, then drain, then gate
    blocks = [(0.1, 0.0), (0.6, 0.0), (0.1, 0.4), (0.6, 0.4)]
    assert np.array_equal(bias["vds"], np.repeat([drain for drain, _ in blocks], len(VGS)))
    assert np.array_equal(bias["vsb"], np.repeat([body for _, body in blocks], len(VGS)))
    assert np.array_equal(bias["vgs"], np.tile(VGS, 4))
    for key in characterise.QUANTITIES:
        assert quantities[key] == pytest.approx(expected[key], rel=1e-7), key


def edit_cell(path, row, text):
    lines = path.read_text().splitlines()
    words = lines[row].split()
    lines[row] = " ".join(words[:-1] + [text] if text else words[:-1])
    path.write_text("\n".join(lines) + "\n")


def other_header(path):
    text = path.read_text()
    path.write_text(text.replace(" ".join(characterise.saved_vectors(NFET, 1)), " ".join(characterise.saved_vectors(PFET, 1))))


def drop_last_row(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


GARBLED = {
    "not a number": (lambda path: edit_cell(path, 3, "2.5e-1x"), {}, "table.txt:4: not a number"),
    "missing column": (lambda path: edit_cell(path, 3, ""), {}, "table.txt:4: expected 9 columns, found 8"),
    "other vectors": (other_header, {}, "table.txt:1: the header does not name the saved vectors"),
    "nan": (lambda path: edit_cell(path, 3, "nan"), {}, "the table holds a value that is not finite"),
    "block too few": (lambda path: None, {"vds": (0.1, 0.2)}, "1 sweeps, expected 2"),
    "row too few": (drop_last_row, {}, f"a sweep does not have {len(VGS)} points"),
    "missing file": (lambda path: path.unlink(), {}, "ngspice wrote no table"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(tmp_path, case):
    edit, grid, message = GARBLED[case]
    path = tmp_path / "table.txt"
    write_wrdata(path, NFET, [(0.5, 1.0)])
    edit(path)
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        characterise.read_table(path, NFET, [(0.5, 1.0)], **{"vds": (0.1,), "vsb": (0.0,), **grid})


def test_pfet_sweep_of_the_wrong_sign_fails(tmp_path):
    write_wrdata(tmp_path / "table.txt", PFET, [(0.5, 1.0)], sweep_sign=1)
    with pytest.raises(CharacteriseError, match="the gate sweep is not the grid's"):
        characterise.read_table(tmp_path / "table.txt", PFET, [(0.5, 1.0)], vds=(0.1,), vsb=(0.0,))


# body current
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("ratio, rejected", [(1.0, False), (1.0001, True)])
def test_body_current_limit(sign, ratio, rejected):
    drain = np.array([2e-6, 3.7e-5, 1.3e-9])
    body = sign * ratio * characterise.BODY_CURRENT_LIMIT * drain
    assert characterise.forward_biased({"id": drain, "ib": body}).tolist() == [rejected] * 3


# deck
CORNER = {"name": "ss_hot", "process": "ss", "vdd": 1.4, "temp": 100.0}


@pytest.mark.parametrize("model, body, drain, sweep", [
    (NFET, "0 -0.2 -0.4 -0.6 -0.8 -1", "0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 1.5 1.8", "dc VG 0 1.8 0.025"),
    (PFET, "0 0.2 0.4 0.6 0.8 1", "-0.05 -0.1 -0.2 -0.3 -0.45 -0.6 -0.9 -1.2 -1.5 -1.8", "dc VG 0 -1.8 -0.025"),
])
def test_deck(model, body, drain, sweep):
    lines = characterise.deck([".include models.spice"], CORNER, model, [(0.35, 0.84), (2, 3)]).splitlines()
    assert lines[1] == ".include models.spice"
    assert ".temp 100" in lines
    assert [line for line in lines if line.startswith("XM")] == [
        f"XM1 d1 g s b1 sky130_fd_pr__{model} w=0.84 l=0.35 nf=1",
        f"XM2 d2 g s b2 sky130_fd_pr__{model} w=3 l=2 nf=1",
    ]
    assert f"foreach body {body}" in lines
    assert f"foreach drain {drain}" in lines
    assert sweep in lines
    assert f"wrdata table.txt {' '.join(characterise.saved_vectors(model, 2))}" in lines


@pytest.mark.parametrize("count, points", [(91, 398_580), (92, 402_960)])
def test_deck_point_limit(count, points):
    shapes = [(1, 1)] * count
    if points <= characterise.MAX_POINTS:
        assert characterise.deck([], CORNER, NFET, shapes).count("\nXM") == count
    else:
        with pytest.raises(CharacteriseError, match=f"ss_hot: {points} device points, over the limit of 400000"):
            characterise.deck([], CORNER, NFET, shapes)


def test_unknown_model_fails():
    with pytest.raises(CharacteriseError, match="no characterisation for device 'nfet_01v8'"):
        characterise.polarity("nfet_01v8")


# geometries
def test_geometries_add_the_pass_length(cases):
    rec = record.load(cases / "devices" / "ldo_l_0p6.toml")
    lengths = [0.35, 0.5, 0.6, 1, 2]
    assert characterise.geometries(rec) == {
        NFET: [(l_um, w_um) for l_um in lengths for w_um in (1, 2.5)],
        PFET: [(l_um, w_um) for l_um in lengths for w_um in (0.84, 3)],
    }


def test_geometries_pass_length_already_listed(cases):
    rec = record.load(cases / "records" / "small_ldo.toml")
    shapes = characterise.geometries(rec)
    assert sorted({l_um for l_um, _ in shapes[NFET]}) == list(characterise.LENGTHS_UM)
    assert shapes[PFET] == [(l_um, w_um) for l_um in characterise.LENGTHS_UM for w_um in (0.84, 3)]


def test_geometries_pass_device_only(cases):
    rec = record.load(cases / "records" / "good.toml")
    assert characterise.geometries(rec) == {PFET: [(l_um, 5) for l_um in characterise.LENGTHS_UM]}


# saved tables
def small_table(corner="tt"):
    shapes = [(0.5, 1.0), (1.0, 3.0)]
    points = 6
    quantities = device_values(shapes, points)
    quantities["ib"][1, 4] = 0.02 * quantities["id"][1, 4]
    return {
        "model": NFET,
        "corner": {"name": corner, "process": "tt", "vdd": 1.6, "temp": 27.0},
        "lengths_um": np.array([shape[0] for shape in shapes]),
        "widths_um": np.array([shape[1] for shape in shapes]),
        "bias": {"vgs": np.tile([0.4, 0.6, 0.8], 2), "vds": np.repeat([0.1, 0.6], 3), "vsb": np.zeros(points)},
        "quantities": quantities,
        "rejected": characterise.forward_biased(quantities),
        "run": "build/ngspice/devices/run-1",
    }


def test_saved_table_loads_back(tmp_path):
    table = small_table()
    path = characterise.save(table, tmp_path)
    assert path == tmp_path / "nfet_01v8_lvt_tt.npz"
    assert json.loads((tmp_path / "nfet_01v8_lvt_tt.json").read_text())["rejected_points"] == 1

    loaded = characterise.load(tmp_path, NFET, "tt")
    assert {key: loaded[key] for key in ("model", "corner", "run")} == {key: table[key] for key in ("model", "corner", "run")}
    for key in ("lengths_um", "widths_um", "rejected"):
        assert np.array_equal(loaded[key], table[key]), key
    assert loaded["rejected"].dtype == bool
    for group in ("bias", "quantities"):
        assert loaded[group].keys() == table[group].keys()
        for key, values in table[group].items():
            assert np.array_equal(loaded[group][key], values), key


def other_corner(folder):
    path = folder / "nfet_01v8_lvt_tt.json"
    about = json.loads(path.read_text())
    about["corner"]["name"] = "ff_hot"
    path.write_text(json.dumps(about))


def without_gm(folder):
    path = folder / "nfet_01v8_lvt_tt.npz"
    with np.load(path) as arrays:
        columns = {key: arrays[key] for key in arrays.files if key != "gm"}
    np.savez(path, **columns)


def with_nan(folder):
    table = small_table()
    table["quantities"]["cgd"][1, 2] = np.nan
    characterise.save(table, folder)


BROKEN = {
    "missing table": (lambda folder: None, "ss_hot", "no table for nfet_01v8_lvt at ss_hot"),
    "other corner": (other_corner, "tt", "nfet_01v8_lvt_tt.json: the table is not of nfet_01v8_lvt at tt"),
    "missing column": (without_gm, "tt", "nfet_01v8_lvt_tt.npz: missing column gm"),
    "nan": (with_nan, "tt", "column cgd holds a value that is not finite"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_table_fails(tmp_path, case):
    edit, corner, message = BROKEN[case]
    characterise.save(small_table(), tmp_path)
    edit(tmp_path)
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        characterise.load(tmp_path, NFET, corner)


# command
def test_workers():
    assert characterise.workers(3) == 3
    assert characterise.workers() >= 1
    with pytest.raises(CharacteriseError, match="at least one worker is needed"):
        characterise.workers(0)


@pytest.fixture
def no_runs(monkeypatch):
    started = []

    def refuse(*args, **kwargs):
        started.append(args)
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(characterise, "characterise", refuse)
    monkeypatch.setattr(ngspice, "execute", refuse)
    return started


def test_missing_kit_fails_before_any_run(repo, cases, tmp_path, no_runs):
    rec = dataclasses.replace(record.load(cases / "records" / "good.toml"), kit="nokit")
    with pytest.raises(RecordError, match="kit 'nokit' is not installed"):
        characterise.run_all(rec, repo / estimate.LIMITS, tmp_path / "tables", tmp_path / "runs")
    assert no_runs == []
    assert list(tmp_path.iterdir()) == []


def test_command_with_missing_kit(repo, cases, tmp_path, no_runs, capsys):
    args = argparse.Namespace(
        record=str(cases / "records" / "kit_nokit.toml"), limits=str(repo / estimate.LIMITS),
        out=str(tmp_path / "tables"), runs=str(tmp_path / "runs"), jobs=None,
    )
    assert characterise.run(args) == 1
    error = capsys.readouterr().err
    assert error.startswith("amesize characterise: ") and "kit 'nokit' is not installed" in error
    assert no_runs == []
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_command_without_pdk_root(repo, cases, tmp_path, no_runs, monkeypatch, capsys, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    argv = [
        "characterise", str(cases / "records" / "good.toml"), "--limits", str(repo / estimate.LIMITS),
        "--out", str(tmp_path / "tables"), "--runs", str(tmp_path / "runs"),
    ]
    assert cli.main(argv) == 1
    error = capsys.readouterr().err
    assert error.startswith("amesize characterise: ") and "PDK_ROOT is not set or is empty" in error
    assert no_runs == []
    assert list(tmp_path.iterdir()) == []
