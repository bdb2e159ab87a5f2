name = "efslice__syntax_error"
function = "!(A | B)
inputs = ["A", "B"]
output = "Y"
