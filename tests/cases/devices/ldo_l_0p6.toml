kit = "sky130A"

[pass]
device = "pfet_01v8_lvt"
l_um = 0.6
finger_w_um = 3
rows = 2
fingers_per_row = 4

[regulator]
ports = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"]

[[device]]
name = "MB"
role = "bias diode"
model = "nfet_01v8_lvt"
pins = ["IBIAS", "IBIAS", "VSS", "VSS"]
w_um = 1
l_um = 2
fingers = 1
set_by = "hand"

[[device]]
name = "MT"
role = "tail"
model = "nfet_01v8_lvt"
pins = ["TAIL", "IBIAS", "VSS", "VSS"]
w_um = 1
l_um = 2
fingers = 2
set_by = "hand"

[[device]]
name = "M1"
role = "input pair, feedback side"
model = "nfet_01v8_lvt"
pins = ["D1", "FB", "TAIL", "VSS"]
w_um = 2.5
l_um = 0.5
fingers = 4
set_by = "tool"

[[device]]
name = "M2"
role = "input pair, VREF side"
model = "nfet_01v8_lvt"
pins = ["GATE", "VREF", "TAIL", "VSS"]
w_um = 2.5
l_um = 0.5
fingers = 4
set_by = "tool"

[[device]]
name = "M3"
role = "mirror diode"
model = "pfet_01v8_lvt"
pins = ["D1", "D1", "VIN", "VIN"]
w_um = 0.84
l_um = 0.7
fingers = 2
set_by = "hand"

[[device]]
name = "M4"
role = "mirror output"
model = "pfet_01v8_lvt"
pins = ["GATE", "D1", "VIN", "VIN"]
w_um = 0.84
l_um = 0.7
fingers = 2
set_by = "hand"

[[device]]
name = "CM"
role = "Miller capacitor"
model = "cap_mim_m3_1"
pins = ["VOUT", "GATE"]
w_um = 10
l_um = 12.5
set_by = "tool"

[[device]]
name = "R1"
role = "feedback divider, top"
model = "res_xhigh_po_0p35"
pins = ["VSENSE", "FB", "VSS"]
l_um = 20
set_by = "hand"

[[device]]
name = "R2"
role = "feedback divider, bottom"
model = "res_xhigh_po_0p35"
pins = ["FB", "VSS", "VSS"]
l_um = 20
set_by = "hand"

[[device]]
name = "pass"
role = "pass device"
model = "ldo_pass"
pins = ["VIN", "VOUT", "GATE"]
set_by = "tool"
