import pytest

from amesize.verify.fault_margin import FaultMarginError, least, no_load_margins, table


@pytest.fixture
def output(cases):
    return lambda name: (cases / "fault_margin" / name).read_text()


def test_reads_the_no_load_runs_and_keeps_the_lower_vin(output):
    margins = no_load_margins(output("sim_output.txt"))
    assert margins == {("tt", 0.0): 58.25, ("ss_hot", 5e-11): 44.9}


def test_the_lower_vin_is_kept_in_either_order(output):
    low, high = output("tt_vin_1p4.txt"), output("tt_vin_1p8.txt")
    assert no_load_margins(low + high)[("tt", 0.0)] == 49.0
    assert no_load_margins(high + low)[("tt", 0.0)] == 49.0


def test_least_in_either_order():
    assert least({("a", 0.0): 50.0, ("b", 0.0): 46.0}) == (("b", 0.0), 46.0)
    assert least({("b", 0.0): 46.0, ("a", 0.0): 50.0}) == (("b", 0.0), 46.0)


def test_the_limit_is_crossed_just_under_45_degrees():
    rows = table({("tt", 0.0): 50.0, ("ss", 0.0): 50.0}, {("tt", 0.0): 45.0, ("ss", 0.0): 44.99})
    assert rows[2].startswith("| ss |") and rows[2].endswith("| yes |")
    assert rows[3].startswith("| tt |") and rows[3].endswith("| no |")


@pytest.mark.parametrize("name", [
    "post_failed.txt", "nan.txt", "cload_not_a_number.txt", "no_cload.txt", "no_loop_run.txt", "empty.txt",
])
def test_a_missing_or_garbled_run_fails(output, name):
    with pytest.raises(FaultMarginError):
        no_load_margins(output(name))


def test_a_vin_missing_at_one_corner_fails(output):
    # ss_hot ran at 1.4 V only, so its lower VIN end is not known
    with pytest.raises(FaultMarginError, match="no loop run at 0 mA for ss_hot, 50 pF at VIN 1.8 V"):
        no_load_margins(output("missing_vin.txt"))


def test_runs_missing_on_one_side_fail():
    with pytest.raises(FaultMarginError):
        table({("tt", 0.0): 50.0}, {("tt", 0.0): 40.0, ("ss", 0.0): 40.0})
