name = "efslice__legs_fraction"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 1.5
drive = 2
pmos = "shared"
