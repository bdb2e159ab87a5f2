name = "efslice__legs_table_zero"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = { pull_down = 0, pull_up = 1 }
drive = 2
pmos = "shared"
