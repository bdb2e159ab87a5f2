name = "efslice__unknown_key"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
pullup = "series(A, B)"
legs = 1
drive = 2
pmos = "shared"
