name = "efslice__unknown_input_network"
function = "!(A & B & C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "series(A, B, D)"
legs = 1
drive = 2
pmos = "shared"
