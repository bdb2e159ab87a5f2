name = "efslice__nor2_pull_up_parallel"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
pull_up = "parallel(A, B)"
legs = 1
drive = 2
pmos = "shared"
