# Wiring resistance of ldo_pass

The array is 12 rows of 52 fingers (624 fingers of 5 um at L 1 um, 3120 um in all). The figures were read from `build/extracted/ldo_pass.spice` by `amesize wiring`, on the working tree over commit 0148d95 with the record of this change. The commands were `make netlist layout`, `signoff extract signoff/ldo.toml ldo_pass` (parasitics rc) and `.venv/bin/amesize wiring build/extracted/ldo_pass.spice --report build/wiring_ldo_pass.md`. Each of the 624 conducting fingers draws an equal share of the current, and the figure is the mean drop at the fingers over that current.

| Path | Resistance |
|---|---|
| VIN pin to sources | 237.8 mohm |
| drains to VOUT pin | 242.4 mohm |
| total | 480.2 mohm |
| drop at 10 mA | 4.80 mV |

The total is within the 2 ohm wiring budget.
