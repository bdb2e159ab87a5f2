name = "efslice__nor2_1"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 1
drive = 2
pmos = "shared"
