# A record whose regulator tables follow an earlier estimate
kit = "sky130A"

[pass]
device = "pfet_01v8_lvt"
l_um = 1
finger_w_um = 5
rows = 2
fingers_per_row = 4

[pass.estimate]
corner = "sf_hot"
finger_current_ua = 30.3

# regulator, written by hand
[regulator]
ports = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"]

[[device]]
name = "pass"
role = "pass device"
model = "ldo_pass"
pins = ["VIN", "VOUT", "PG"]
set_by = "tool"

[[device]]
name = "MP"
role = "pull-down"
model = "nfet_01v8_lvt"
pins = ["PG", "VREF", "VSS", "VSS"]
w_um = 1
l_um = 0.5
fingers = 2
set_by = "hand"

[[device]]
name = "RS"
role = "sense"
model = "res_xhigh_po_0p35"
pins = ["VSENSE", "IBIAS", "VSS"]
l_um = 10
set_by = "hand"
