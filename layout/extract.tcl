# Extraction of a drawn section for the whole-filter runs, capacitance only
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Flat, as signoff extracts, so that caps between a cell and the wiring over it
# come out the same
set name $env(LAYOUT_CELL)
load $name -silent
flatten ${name}_flat
load ${name}_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $name.ext.spice
