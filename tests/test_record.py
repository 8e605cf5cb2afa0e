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


def edited(cases, tmp_path, device, key, value):
    """small_ldo.toml with one field of one device set to value, or taken out when value is None."""
    head, *blocks = (cases / "records" / "small_ldo.toml").read_text().split("\n[[device]]\n")
    found = [index for index, block in enumerate(blocks) if f'name = "{device}"\n' in block]
    assert len(found) == 1, device
    lines = [line for line in blocks[found[0]].splitlines() if not line.startswith(f"{key} = ")]
    if value is not None:
        lines.insert(1, f"{key} = {value}")
    blocks[found[0]] = "\n".join(lines) + "\n"
    path = tmp_path / "record.toml"
    path.write_text("\n[[device]]\n".join([head, *blocks]))
    return path


def replaced(cases, tmp_path, old, new):
    text = (cases / "records" / "small_ldo.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new))
    return path


def test_small_ldo(cases):
    regulator = load(records(cases, "small_ldo.toml")).regulator
    assert regulator.ports == ("VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS")
    assert [device.name for device in regulator.devices] == ["MB", "MT", "M1", "M2", "M3", "M4", "CM", "R1", "R2", "pass"]
    m3 = regulator.devices[4]
    assert (m3.model, m3.pins, m3.w_um, m3.l_um, m3.fingers, m3.set_by) == \
        ("pfet_01v8_lvt", ("D1", "D1", "VIN", "VIN"), 0.84, 0.7, 2, "hand")
    assert regulator.devices[-1].w_um is None


def test_record_without_devices(cases):
    assert load(records(cases, "good.toml")).regulator is None


@pytest.mark.parametrize("device, key, value, message", [
    # MOS limits and grid
    ("M3", "w_um", "0.415", r"'M3'.*w_um = 0\.415 um is under 0\.42 um"),
    ("M3", "l_um", "0.345", r"'M3'.*l_um = 0\.345 um is under 0\.35 um"),
    ("M3", "w_um", "0.843", r"'M3'.*w_um = 0\.843 is not on the 0\.005 um grid"),
    ("M3", "l_um", "0.702", r"'M3'.*l_um = 0\.702 is not on the 0\.005 um grid"),
    ("M3", "fingers", "0", r"'M3'.*fingers must be at least 1, not 0"),
    ("M3", "fingers", "1.5", r"'M3'.*field 'fingers' must be a whole number"),
    ("M3", "fingers", '"2"', r"'M3'.*field 'fingers' must be a number"),
    # MIM limits and grid
    ("CM", "w_um", "1.995", r"'CM'.*w_um = 1\.995 um is under the 2 um"),
    ("CM", "l_um", "1.995", r"'CM'.*l_um = 1\.995 um is under the 2 um"),
    ("CM", "l_um", "12.502", r"'CM'.*l_um = 12\.502 is not on the 0\.005 um grid"),
    # resistor
    ("R1", "l_um", "0", r"'R1'.*l_um must be positive, not 0"),
    ("R1", "l_um", "20.001", r"'R1'.*l_um = 20\.001 is not on the 0\.005 um grid"),
    # sizes where none belong
    ("R1", "w_um", "0.35", r"'R1'.*field 'w_um' is not allowed on res_xhigh_po_0p35"),
    ("CM", "fingers", "2", r"'CM'.*field 'fingers' is not allowed on cap_mim_m3_1"),
    ("pass", "l_um", "1", r"'pass'.*field 'l_um' is not allowed on ldo_pass, because its sizes are in the \[pass\] table"),
    # fields
    ("M3", "colour", '"red"', r"'M3'.*unknown field 'colour'"),
    ("M3", "role", None, r"'M3'.*missing field 'role'"),
    ("M3", "set_by", None, r"'M3'.*missing field 'set_by'"),
    ("M3", "pins", None, r"'M3'.*missing field 'pins'"),
    ("M3", "w_um", None, r"'M3'.*missing field 'w_um'"),
    ("CM", "l_um", None, r"'CM'.*missing field 'l_um'"),
    ("M3", "set_by", '"guess"', r"'M3'.*set_by must be \"hand\" or \"tool\""),
    ("M3", "model", '"pfet_01v8"', r"'M3'.*model must be one of"),
    ("M3", "name", '"M-3"', r"'M-3' must be letters, digits and underscore"),
    # pin counts
    ("M3", "pins", '["D1", "D1", "VIN"]', r"'M3'.*pfet_01v8_lvt takes 4 pins \(d g s b\), not 3 pins"),
    ("CM", "pins", '["VOUT", "GATE", "VSS"]', r"'CM'.*cap_mim_m3_1 takes 2 pins \(c0 c1\), not 3 pins"),
    ("R1", "pins", '["VSENSE", "FB"]', r"'R1'.*res_xhigh_po_0p35 takes 3 pins \(r0 r1 sub\), not 2 pins"),
    ("pass", "pins", '["VIN", "VOUT", "GATE", "VSS"]', r"'pass'.*ldo_pass takes 3 pins \(VIN VOUT GATE\), not 4 pins"),
    ("M3", "pins", '["D1", "D1", "VIN", "0"]', r"'M3'.*pin b is on '0', which is not a net name"),
    # bodies and substrate
    ("M3", "pins", '["D1", "D1", "VIN", "VSS"]', r"'M3'.*pin b is on VSS, but every n-well is tied to VIN"),
    ("M1", "pins", '["D1", "FB", "TAIL", "TAIL"]', r"'M1'.*pin b is on TAIL, but VSS is the only substrate tie"),
    ("R2", "pins", '["FB", "VSS", "VIN"]', r"'R2'.*pin sub is on VIN, but VSS is the only substrate tie"),
    ("pass", "pins", '["VSS", "VOUT", "GATE"]', r"'pass'.*pin VIN is on VSS, but every n-well is tied to VIN"),
    # connectivity and names
    ("M2", "pins", '["GATX", "VREF", "TAIL", "VSS"]', r"'M2'.*net GATX is floating, only pin d of M2 is on it"),
    ("R1", "pins", '["FB", "FB", "VSS"]', r"port VSENSE is used by no device"),
    ("M4", "pins", '["gate", "D1", "VIN", "VIN"]', r"nets 'GATE' and 'gate' differ only in case"),
    ("M2", "name", '"M1"', r"'M1'.*already used by device 'M1'"),
    ("M2", "name", '"m1"', r"'m1'.*already used by device 'M1'"),
    ("pass", "name", '"MP"', r"'MP'.*must be named 'pass'"),
    ("pass", "model", '"pfet_01v8_lvt"', r"'pass'.*pfet_01v8_lvt takes 4 pins"),
])
def test_device_refused(cases, tmp_path, device, key, value, message):
    with pytest.raises(RecordError, match=message):
        load(edited(cases, tmp_path, device, key, value))


@pytest.mark.parametrize("device, key, value", [
    ("M3", "w_um", 0.42),
    ("M3", "l_um", 0.35),
    ("M3", "fingers", 1),
    ("CM", "w_um", 2),
    ("CM", "l_um", 2),
    ("R1", "l_um", 0.005),
])
def test_device_accepted_at_limit(cases, tmp_path, device, key, value):
    regulator = load(edited(cases, tmp_path, device, key, value)).regulator
    found = [entry for entry in regulator.devices if entry.name == device]
    assert getattr(found[0], key) == value


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130A"', 'kit = "nokit"', r"kit 'nokit' is not installed"),
    ('pins = ["D1", "D1", "VIN", "VIN"]', 'pins = ["D1", "D1", "VIN", "VIN"', r"not a readable TOML file"),
    ('[regulator]\nports = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"]\n', "",
     r"\[\[device\]\] entries need a \[regulator\] table"),
    ('ports = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"]', 'ports = ["VIN", "VSS", "VOUT", "VREF", "VSENSE", "IBIAS"]',
     r"ports must be VIN VSS VOUT VSENSE VREF IBIAS in that order"),
    ('ports = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"]', 'ports = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"]\nname = "ldo"',
     r"\[regulator\]: unknown field 'name'"),
    ('\n[[device]]\nname = "pass"\nrole = "pass device"\nmodel = "ldo_pass"\npins = ["VIN", "VOUT", "GATE"]\nset_by = "tool"\n', "",
     r"exactly one ldo_pass device, not 0"),
])
def test_regulator_refused(cases, tmp_path, old, new, message):
    with pytest.raises(RecordError, match=message):
        load(replaced(cases, tmp_path, old, new))


def test_regulator_without_devices(cases, tmp_path):
    text = (cases / "records" / "small_ldo.toml").read_text().split("\n[[device]]\n")[0]
    path = tmp_path / "record.toml"
    path.write_text(text)
    with pytest.raises(RecordError, match=r"\[regulator\] has no \[\[device\]\] entries"):
        load(path)


def test_two_pass_devices(cases, tmp_path):
    text = (cases / "records" / "small_ldo.toml").read_text()
    path = tmp_path / "record.toml"
    path.write_text(text + "\n" + (cases / "records" / "second_pass_device.toml").read_text())
    with pytest.raises(RecordError, match=r"exactly one ldo_pass device, not 2"):
        load(path)


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_pdk_root_required(cases, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(RecordError, match=r"PDK_ROOT is not set or is empty, so kit 'sky130A' cannot be found"):
        load(records(cases, "good.toml"))
