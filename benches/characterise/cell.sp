* efslice characterisation: @CELL@ at @CORNER@
.include "@HEADER@"
.include "@NETLIST@"
.option noinit @OPTIONS@

Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}

* every input is a pulse source that the session alters before each run
@SOURCES@

@INSTANCE@
Cload @OUTPUT@ 0 1f
.end
