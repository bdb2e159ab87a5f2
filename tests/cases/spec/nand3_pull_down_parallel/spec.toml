name = "efslice__nand3_pull_down_parallel"
function = "!(A & B & C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "parallel(A, B, C)"
legs = 1
drive = 2
pmos = "shared"
