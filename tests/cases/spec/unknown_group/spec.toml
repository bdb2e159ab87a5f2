name = "efslice__unknown_group"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "serial(A, B)"
legs = 1
drive = 2
pmos = "shared"
