name = "efslice__equal_fingers_itself"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 1
drive = 2
pmos = "shared"

[equal_fingers]
pull_down = [["A", "A"]]
