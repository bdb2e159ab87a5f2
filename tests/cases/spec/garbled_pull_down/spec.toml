name = "efslice__garbled_pull_down"
function = "!(A & B & C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "series(A, B, C"
legs = 1
drive = 2
pmos = "shared"
