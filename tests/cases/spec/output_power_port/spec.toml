name = "efslice__output_power_port"
function = "!(A | B)"
inputs = ["A", "B"]
output = "VPWR"
pull_down = "parallel(A, B)"
legs = 1
drive = 2
pmos = "shared"
