name = "efslice__legs_zero"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 0
drive = 2
pmos = "shared"
