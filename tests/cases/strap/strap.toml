# Test cells for the wiring reading; extracted with signoff extract, never signed off
include = "signoff/ldo.limits.toml"
name = "strap"

[[cell]]
name = "strap_short"
layout = "build/tests/strap/strap_short.gds"
schematic = "tests/cases/strap/strap.spice"
ports = "VIN VOUT GATE"
parasitics = "rc"

[[cell]]
name = "strap_long"
layout = "build/tests/strap/strap_long.gds"
schematic = "tests/cases/strap/strap.spice"
ports = "VIN VOUT GATE"
parasitics = "rc"
