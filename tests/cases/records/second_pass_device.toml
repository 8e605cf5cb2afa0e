[[device]]
name = "pass2"
role = "second pass device"
model = "ldo_pass"
pins = ["VIN", "VOUT", "GATE"]
set_by = "tool"
