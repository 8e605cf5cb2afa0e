import argparse
from collections import Counter

import klayout.db as kdb
import pytest

from amesize.layout import draw
from amesize.sizing.record import load

DIFF = (65, 20)
POLY = (66, 20)
LVTN = (125, 44)
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def draw_layout(repo, tmp_path, monkeypatch, record):
    monkeypatch.chdir(repo)
    assert draw.run(argparse.Namespace(record=record, out=str(tmp_path))) == 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / "ldo_pass.gds"))
    return layout


def region(layout, layer):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


@pytest.mark.parametrize("record", [
    "designs/ldo_10ma.toml",
    "tests/cases/records/small.toml",
    "tests/cases/records/small_6.toml",
])
def test_gates_match_record(repo, tmp_path, monkeypatch, record):
    passdev = load(repo / record).passdev
    layout = draw_layout(repo, tmp_path, monkeypatch, record)
    gates = (region(layout, POLY) & region(layout, DIFF)).merged()
    assert gates.count() > 0

    # every gate is a box of L across and one finger width up
    l = round(passdev.l_um / layout.dbu)
    w = round(passdev.finger_w_um / layout.dbu)
    for gate in gates.each():
        assert gate.is_box(), gate
        assert (gate.bbox().width(), gate.bbox().height()) == (l, w)

    # one dummy at each end of every row
    under_lvtn = gates.inside(region(layout, LVTN))
    assert under_lvtn.count() == gates.count()
    rows = Counter(gate.bbox().bottom for gate in gates.each())
    assert len(rows) == passdev.rows
    assert set(rows.values()) == {passdev.fingers_per_row + 2}
    assert under_lvtn.count() - 2 * len(rows) == passdev.rows * passdev.fingers_per_row


def test_port_labels(repo, tmp_path, monkeypatch):
    layout = draw_layout(repo, tmp_path, monkeypatch, "designs/ldo_10ma.toml")
    top = layout.top_cell()
    names = Counter(
        shape.text.string
        for layer in LABELS
        for shape in top.shapes(layout.layer(*layer)).each()
        if shape.is_text()
    )
    for name in ("VIN", "VOUT", "GATE"):
        assert names[name] == 1, names


def test_garbled_record_draws_nothing(repo, tmp_path, monkeypatch):
    monkeypatch.chdir(repo)
    code = draw.run(argparse.Namespace(record="tests/cases/records/garbled.toml", out=str(tmp_path)))
    assert code != 0
    assert not (tmp_path / "ldo_pass.gds").exists()


def test_narrow_fingers_refused(repo, tmp_path, monkeypatch, cases):
    # 1.5 um fingers are a legal device but leave no room for the two met3 lines of a row
    monkeypatch.chdir(repo)
    assert draw.run(argparse.Namespace(record=str(cases / "records" / "finger_w_1p5.toml"), out=str(tmp_path))) == 1
    assert not (tmp_path / "ldo_pass.gds").exists()
