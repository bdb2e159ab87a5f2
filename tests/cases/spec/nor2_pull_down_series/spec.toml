name = "efslice__nor2_pull_down_series"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "series(A, B)"
legs = 1
drive = 2
pmos = "shared"
