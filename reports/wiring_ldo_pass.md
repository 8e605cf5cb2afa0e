# Wiring resistance of ldo_pass

The array is 12 rows of 30 fingers (360 fingers of 5 um at L 0.75 um, 1800 um in all). The figures were read from `build/extracted/ldo_pass.spice` by `amesize wiring`, on the working tree over commit 0e2d1c3 with the record of this change. The commands were `make wiring`, which runs `amesize layout`, `signoff extract signoff/ldo.toml ldo_pass` (parasitics rc) and `.venv/bin/amesize wiring build/extracted/ldo_pass.spice --report build/wiring_ldo_pass.md`. Each of the 360 conducting fingers draws an equal share of the current, and the figure is the mean drop at the fingers over that current.

| Path | Resistance |
|---|---|
| VIN pin to sources | 383.1 mohm |
| drains to VOUT pin | 389.0 mohm |
| total | 772.1 mohm |
| drop at 10 mA | 7.72 mV |

The total is within the 2 ohm wiring budget.
