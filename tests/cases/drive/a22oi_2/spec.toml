# Test input for the drive bench's arcs; the cell itself is not drawn yet
name = "efslice__a22oi_2"
function = "!(A1 & A2 | B1 & B2)"
inputs = ["A1", "A2", "B1", "B2"]
output = "Y"
pull_down = "parallel(series(A1, A2), series(B1, B2))"
legs = 2
drive = 2
pmos = "shared"
