name = "efslice__pmos_both"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 1
drive = 2
pmos = "both"
