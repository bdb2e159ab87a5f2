name = "efslice__equal_fingers_three"
function = "!(A | B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "parallel(A, B)"
legs = 1
drive = 2
pmos = "shared"

[equal_fingers]
pull_up = [["A", "B", "A"]]
