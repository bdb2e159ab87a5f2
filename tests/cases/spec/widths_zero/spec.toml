name = "efslice__widths_zero"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 1
drive = 2
pmos = "shared"

[widths.pull_down]
A = 0
