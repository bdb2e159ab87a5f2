name = "efslice__garbled_pull_up"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
pull_up = "series(A,, B)"
legs = 1
drive = 2
pmos = "shared"
