import argparse
import sys

STAGES = [
    ("characterise", "ngspice sweeps of the LVT devices at every corner", "amesize.devices.characterise"),
    ("fit", "EKV-style fit of the sweeps", "amesize.model.fit"),
    ("derive", "small-signal and large-signal expressions, and the derivation report", "amesize.derive.report"),
    ("size", "write the sizing record", "amesize.sizing.estimate"),
    ("netlist", "write the schematic netlists from the sizing record", "amesize.netlist.write"),
    ("layout", "draw the layout from the sizing record", "amesize.layout.draw"),
    ("wiring", "wiring resistance of an extracted cell", "amesize.verify.wiring"),
    ("predict", "predicted poles, zeros and phase margin of the netlist", None),
    ("compare", "prediction against the loop-gain bench", None),
    ("datasheet", "datasheet from the sign-off report", None),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amesize", description="Sizing of output-capacitorless LDOs on SKY130 LVT devices.")
    commands = parser.add_subparsers(dest="stage", metavar="STAGE")
    modules = {}
    for name, about, module in STAGES:
        sub = commands.add_parser(name, help=about if module else about + " (not built yet)", description=about)
        modules[name] = module
        if module:
            __import__(module, fromlist=["add_arguments"]).add_arguments(sub)
    args = parser.parse_args(argv)
    if args.stage is None:
        parser.print_help()
        return 2
    module = modules[args.stage]
    if module is None:
        print(f"amesize {args.stage}: this stage is not built yet", file=sys.stderr)
        return 2
    return __import__(module, fromlist=["run"]).run(args)


if __name__ == "__main__":
    sys.exit(main())
