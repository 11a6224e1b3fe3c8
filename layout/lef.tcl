# LEF abstract of a drawn cell, from its .mag in the build folder
source [file join [file dirname [file normalize [info script]]] common.tcl]

load $env(LAYOUT_CELL) -silent
select top cell
# The inside is hidden: each layer is one obstruction around the pins.
lef write $env(LAYOUT_CELL).lef -hide
