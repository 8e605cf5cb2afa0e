kit = "sky130A"

[pass]
device = "pfet_01v8_lvt"
l_um = 0.34
finger_w_um = 5
rows = 8
fingers_per_row = 42
