name = "double_row"
kit = "sky130A"

[outline
height_um = 5.44
