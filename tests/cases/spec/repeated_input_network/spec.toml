name = "efslice__repeated_input_network"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B, A)"
legs = 1
drive = 2
pmos = "shared"
