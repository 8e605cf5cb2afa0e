kit = "sky130A"
pass = {device = "pfet_01v8_lvt", l_um = 1, finger_w_um = 5, rows = 2, fingers_per_row = 4}
