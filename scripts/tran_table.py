"""The tran bench's figures at every point of a run: python scripts/tran_table.py build/signoff/ldo/spec/tran"""

import re
import sys
import tomllib
from pathlib import Path

from amesize.measure import tran

FIGURES = ("undershoot_mv", "settle_rise_us", "overshoot_mv", "settle_fall_us")
FOLDER = re.compile(r"(?P<corner>.+)_cload_(?P<cload>[^_]+)_vdd_(?P<vdd>[^_]+)$")
TIMES = re.compile(r"lowest output at ([\d.]+) us, highest at ([\d.]+) us")


def row(folder):
    found = FOLDER.match(folder.name)
    if not found:
        sys.exit(f"{folder}: not a tran point's folder")
    text = (folder / "post.log").read_text() if (folder / "post.log").exists() else ""
    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = ([-\d.e+]+)$", text, re.M)
        if not match:
            sys.exit(f"{folder}: post.log has no {name}")
        values[name] = float(match.group(1))
    times = TIMES.search(text)
    if not times:
        sys.exit(f"{folder}: post.log has no times of the lowest and highest output")
    lowest, highest = (float(value) for value in times.groups())
    return found["corner"], float(found["vdd"]), float(found["cload"]), values, lowest, highest


def main(argv):
    runs = Path(argv[1])
    corners = [c["name"] for c in tomllib.loads(Path("signoff/ldo.limits.toml").read_text())["corner"]]
    rows = [row(folder) for folder in sorted(runs.iterdir()) if folder.is_dir()]
    if not rows:
        sys.exit(f"{runs}: no tran points")
    rows.sort(key=lambda r: (corners.index(r[0]), r[1], r[2]))
    print("| Corner | VIN (V) | Cload (pF) | Undershoot (mV) | Lowest at (ns) | Settled after rise (us) "
          "| Overshoot (mV) | Highest at (ns) | Settled after fall (us) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, vdd, cload, v, lowest, highest in rows:
        lowest_ns = (lowest * 1e-6 - tran.RISE_START_S) * 1e9
        highest_ns = (highest * 1e-6 - tran.FALL_START_S) * 1e9
        print(f"| {corner} | {vdd:g} | {cload * 1e12:g} | {v['undershoot_mv']:.1f} | {lowest_ns:.0f} | "
              f"{v['settle_rise_us']:.2f} | {v['overshoot_mv']:.1f} | {highest_ns:.0f} | {v['settle_fall_us']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
