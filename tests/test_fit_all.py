import json
import re
import tomllib
from argparse import Namespace

import numpy as np
import pytest

from amesize.devices import characterise
from amesize.devices.characterise import CharacteriseError
from amesize.model import fit
from amesize.model.fit import FitError
from amesize.sizing import record
from amesize.sizing.record import RecordError
from conftest import CASES, model_table

PFET = "pfet_01v8_lvt"
PARAMS = tomllib.loads((CASES / "devices" / "ekv_pfet_fit_all.toml").read_text())
VGS = np.round(np.arange(37) * 0.05, 6)
VDS = (0.1, 0.3, 0.6, 1.2)
VSB = (0.0, 0.5, 1.0)


def pfet_table(corner, shapes):
    return model_table(PFET, corner, shapes, lambda l_um, w_um: dict(PARAMS, is_a=fit.SHEET_CURRENT_A[PFET] * w_um / l_um), VGS, VDS, VSB)


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    """Stand-in tables for the pfet of good.toml at the two corners of the sf_hot limits case."""
    rec = record.load(CASES / "records" / "good.toml")
    limits = CASES / "limits" / "sf_hot.toml"
    shapes = characterise.geometries(rec)[PFET]
    tables = tmp_path_factory.mktemp("devices")
    corners = {"tt": {"name": "tt", "process": "tt", "vdd": 1.6, "temp": 27.0}, "sf_hot": {"name": "sf_hot", "process": "sf", "vdd": 1.5, "temp": 85.0}}
    for corner in corners.values():
        characterise.save(pfet_table(corner, shapes), tables)
    return rec, limits, tables, shapes


@pytest.fixture(scope="module")
def data(setup):
    rec, limits, tables, _ = setup
    return fit.fit_all(rec, limits, tables, jobs=1)


def test_every_geometry_and_corner_is_fitted(setup, data):
    _, _, _, shapes = setup
    found = sorted((entry["corner"], entry["l_um"], entry["w_um"]) for entry in data["sets"])
    assert found == sorted((corner, float(l_um), float(w_um)) for corner in ("tt", "sf_hot") for l_um, w_um in shapes)
    assert all(entry["accepted"] for entry in data["sets"])
    assert data["generated_by"].startswith("amesize fit")


def test_table_of_a_corner_absent_from_the_limits_fails(setup, tmp_path):
    rec, limits, tables, shapes = setup
    for path in tables.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    characterise.save(pfet_table({"name": "ff_hot", "process": "ff", "vdd": 1.8, "temp": 100.0}, shapes), tmp_path)
    with pytest.raises(FitError, match="pfet_01v8_lvt_ff_hot is of no corner of"):
        fit.fit_all(rec, limits, tmp_path, jobs=1)


def test_corner_without_a_table_fails(setup, tmp_path):
    rec, limits, tables, _ = setup
    for path in tables.glob("*_tt.*"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(CharacteriseError, match="no table for pfet_01v8_lvt at sf_hot"):
        fit.fit_all(rec, limits, tmp_path, jobs=1)


def test_missing_limits_file_fails(setup, tmp_path):
    rec, _, tables, _ = setup
    with pytest.raises(RecordError, match="no such limits file"):
        fit.fit_all(rec, tmp_path / "absent.toml", tables, jobs=1)


def test_rebuilt_fit_against_committed(setup, data, tmp_path, capsys):
    _, limits, tables, _ = setup
    committed = tmp_path / "committed.json"
    committed.write_text(json.dumps(data))
    arguments = dict(
        record=str(CASES / "records" / "good.toml"), limits=str(limits), tables=str(tables),
        out=str(tmp_path / "rebuilt.json"), report=str(tmp_path / "report.md"), against=str(committed), jobs=1,
        replay=None, kernel=None,
    )
    assert fit.run(Namespace(**arguments)) == 0
    assert "Misses" in (tmp_path / "report.md").read_text()
    assert f"every figure equals {committed}" in capsys.readouterr().out

    moved = json.loads(committed.read_text())
    moved["sets"][0]["errors"]["id"]["worst"] += 1.01 * fit.REFIT_TOLERANCE["id"]
    committed.write_text(json.dumps(moved))
    assert fit.run(Namespace(**arguments)) == 1
    assert "departs from" in capsys.readouterr().err


def test_replay_command(setup, data, tmp_path, capsys):
    _, limits, tables, _ = setup
    committed = tmp_path / "committed.json"
    committed.write_text(json.dumps(data))
    arguments = dict(record=str(CASES / "records" / "good.toml"), limits=str(limits), tables=str(tables), replay=str(committed))
    assert fit.run(Namespace(**arguments)) == 0
    assert f"{len(data['sets'])} sets replayed" in capsys.readouterr().out

    moved = json.loads(committed.read_text())
    moved["sets"][-1]["params"]["vt0_v"] += 1e-3
    committed.write_text(json.dumps(moved))
    assert fit.run(Namespace(**arguments)) == 1
    assert "does not hold on" in capsys.readouterr().err

    moved["sets"].pop()
    committed.write_text(json.dumps(moved))
    assert fit.run(Namespace(**arguments)) == 1
    assert "no committed set" in capsys.readouterr().err


def test_replay_of_a_set_the_record_does_not_draw_fails(setup, data, tmp_path, capsys):
    _, limits, tables, _ = setup
    extra = json.loads(json.dumps(data))
    stranger = dict(extra["sets"][0], w_um=77.0)
    extra["sets"].append(stranger)
    committed = tmp_path / "committed.json"
    committed.write_text(json.dumps(extra))
    arguments = dict(record=str(CASES / "records" / "good.toml"), limits=str(limits), tables=str(tables), replay=str(committed))
    assert fit.run(Namespace(**arguments)) == 1
    assert re.search(r"W 77 um at \w+: committed but not drawn", capsys.readouterr().err)


def test_replay_of_a_table_short_of_a_drawn_geometry_fails(setup, data, tmp_path, capsys):
    _, limits, _, shapes = setup
    for corner in ({"name": "tt", "process": "tt", "vdd": 1.6, "temp": 27.0}, {"name": "sf_hot", "process": "sf", "vdd": 1.5, "temp": 85.0}):
        characterise.save(pfet_table(corner, shapes[:-1]), tmp_path / "tables")
    committed = tmp_path / "committed.json"
    committed.write_text(json.dumps(data))
    arguments = dict(record=str(CASES / "records" / "good.toml"), limits=str(limits), tables=str(tmp_path / "tables"), replay=str(committed))
    assert fit.run(Namespace(**arguments)) == 1
    assert "does not hold the geometries the record draws" in capsys.readouterr().err
