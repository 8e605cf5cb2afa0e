import sys
from pathlib import Path

from ..sizing.record import RecordError, load
from . import gds, ldo_pass


def add_arguments(parser):
    parser.add_argument("record", help="sizing record, such as designs/ldo_10ma.toml")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")


def run(args):
    try:
        record = load(args.record)
    except RecordError as err:
        print(f"amesize layout: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        design = ldo_pass.build(record.passdev)
    except ValueError as err:
        print(f"amesize layout: {args.record}: {err}", file=sys.stderr)
        return 1
    gds.write(design, out / "ldo_pass.gds")
    print(f"amesize layout: wrote {out / 'ldo_pass.gds'}")
    return 0
