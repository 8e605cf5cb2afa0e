"""Operating point of the regulator schematic at tt, VIN 1.6 V, no load and 10 mA, as markdown tables."""

import re
import sys

from amesize.verify.operating_point import NODES, devices, operating_point


def main():
    points = {load: operating_point(load) for load in (0.0, 0.01)}
    print("| Node | 0 mA (V) | 10 mA (V) |")
    print("|---|---|---|")
    for node in NODES:
        name = f"v_{node.lower()}"
        print(f"| {node} | {points[0.0][name]:.3f} | {points[0.01][name]:.3f} |")
    print(f"| quiescent current (uA) | {points[0.0]['iq_ua']:.1f} | {points[0.01]['iq_ua']:.1f} |")
    print()
    print("| Device | 0 mA (uA) | 10 mA (uA) |")
    print("|---|---|---|")
    for device, _ in devices() + [("pass.xm1", "pfet")]:
        name = "i_" + re.sub(r"\W", "_", device.lower())
        label = "pass" if device.startswith("pass") else device
        print(f"| {label} | {points[0.0][name]:.3g} | {points[0.01][name]:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
