# Test input for the drive bench's arcs; the cell itself is not drawn yet
name = "efslice__a21oai_2"
function = "!((A1 | B1 & B2) & C1)"
inputs = ["A1", "B1", "B2", "C1"]
output = "Y"
pull_down = "series(parallel(A1, series(B1, B2)), C1)"
legs = 2
drive = 2
pmos = "shared"
