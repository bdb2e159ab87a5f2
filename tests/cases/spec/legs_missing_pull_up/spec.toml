name = "efslice__legs_missing_pull_up"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = { pull_down = 2 }
drive = 2
pmos = "shared"
