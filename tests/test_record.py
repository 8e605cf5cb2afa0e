import pytest

from amesize.sizing.record import RecordError, load


def records(cases, name):
    return cases / "records" / name


@pytest.mark.parametrize("name, message", [
    ("finger_w_0p41.toml", r"finger width 0\.41 um is under 0\.42 um"),
    ("l_0p34.toml", r"channel length 0\.34 um is under 0\.35 um"),
    ("rows_0.toml", r"rows must be at least 1, not 0"),
    ("fingers_per_row_0.toml", r"fingers_per_row must be even and at least 2.*not 0"),
    ("no_l_um.toml", r"missing field 'l_um'"),
    ("garbled.toml", r"not a readable TOML file"),
    ("does_not_exist.toml", r"no such sizing record"),
    ("kit_nokit.toml", r"kit 'nokit' is not installed"),
])
def test_refused(cases, name, message):
    with pytest.raises(RecordError, match=message):
        load(records(cases, name))


@pytest.mark.parametrize("name, field, value", [
    ("finger_w_0p42.toml", "finger_w_um", 0.42),
    ("l_0p35.toml", "l_um", 0.35),
])
def test_accepted_at_limit(cases, name, field, value):
    assert getattr(load(records(cases, name)).passdev, field) == value


def test_good_record(cases):
    rec = load(records(cases, "good.toml"))
    assert rec.kit == "sky130A"
    assert rec.passdev.fingers == 336
    assert rec.passdev.total_w_um == 1680
    assert rec.passdev.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert rec.estimate == {}
