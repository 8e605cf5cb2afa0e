import subprocess
import sys

import pytest

from conftest import CASES

POST = (CASES / "tran_table" / "post_log.txt").read_text()


def point(runs, name, text):
    folder = runs / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def table(repo, runs):
    return subprocess.run([sys.executable, "scripts/tran_table.py", str(runs)], cwd=repo,
                          capture_output=True, text=True, timeout=30)


def test_rows_in_corner_order_with_times_from_each_ramp(repo, tmp_path):
    point(tmp_path, "ss_cold_cload_0_vdd_1.8", POST)
    point(tmp_path, "tt_cload_5e-11_vdd_1.4", POST)
    found = table(repo, tmp_path)
    assert found.returncode == 0, found.stderr
    rows = [line for line in found.stdout.splitlines() if line.startswith("| ") and "Corner" not in line]
    assert [row.split("|")[1].strip() for row in rows] == ["tt", "ss_cold"]
    # 5.095 us is 95 ns into the rising ramp, 31.045 us is 1045 ns after the falling one starts
    assert rows[0].split("|")[3:7] == [" 50 ", " 296.9 ", " 95 ", " 8.35 "]
    assert rows[0].split("|")[7:9] == [" 132.2 ", " 1045 "]


@pytest.mark.parametrize("text", [POST.replace("overshoot_mv = 132.2249\n", ""), POST.splitlines(True)[1], ""])
def test_a_point_without_its_figures_fails(repo, tmp_path, text):
    point(tmp_path, "tt_cload_0_vdd_1.4", POST)
    point(tmp_path, "ff_hot_cload_0_vdd_1.4", text)
    found = table(repo, tmp_path)
    assert found.returncode != 0 and "ff_hot_cload_0_vdd_1.4" in found.stderr


def test_an_empty_run_fails(repo, tmp_path):
    assert table(repo, tmp_path).returncode != 0
