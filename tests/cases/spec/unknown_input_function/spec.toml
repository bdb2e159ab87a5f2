name = "efslice__unknown_input_function"
function = "!(A & D)"
inputs = ["A", "B"]
output = "Y"
pull_down = "series(A, B)"
legs = 1
drive = 2
pmos = "shared"
