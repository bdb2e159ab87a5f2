name = "efslice__nand3_pull_up_series"
function = "!(A & B & C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "series(A, B, C)"
pull_up = "series(A, B, C)"
legs = 1
drive = 2
pmos = "shared"
