# Wiring resistance of ldo_pass

Read from `build/extracted/ldo_pass.spice` by `amesize wiring` (commit 9c49e20, make wiring: signoff extract signoff/ldo.toml ldo_pass, parasitics rc). Each of the 336 conducting fingers
draws an equal share of the current, and the figure is the mean drop at the fingers over that current.

| Path | Resistance |
|---|---|
| VIN pin to sources | 351.9 mohm |
| drains to VOUT pin | 356.4 mohm |
| total | 708.3 mohm |
| drop at 10 mA | 7.08 mV |

The total is within the 2 ohm wiring budget.
