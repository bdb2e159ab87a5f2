name = "efslice__missing_output"
function = "!(A | B)"
inputs = ["A", "B"]
pull_down = "parallel(A, B)"
legs = 1
drive = 2
pmos = "shared"
