# Test input for the drive bench's arcs; the cell itself is not drawn yet
name = "efslice__o21ai_2"
function = "!((A1 | A2) & B1)"
inputs = ["A1", "A2", "B1"]
output = "Y"
pull_down = "series(parallel(A1, A2), B1)"
legs = 2
drive = 2
pmos = "shared"
