name = "efslice__drive_zero"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 1
drive = 0
pmos = "shared"
