kit = "sky130A
[pass
device = pfet_01v8_lvt
