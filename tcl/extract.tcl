# ---------------------------------------------------------------------------
# extract.tcl : Magic extraction of one cell, C parasitics
# ---------------------------------------------------------------------------
# Filled in by mlp extract: {gds} {cell} {output}

crashbackups stop
drc off
gds read "{gds}"
if {[cellname list exists "{cell}"] eq 0} {
    puts "MLP ERROR: cell {cell} not in {gds}"
    quit -noprompt
}
load "{cell}"
select top cell
expand

# device and coupling capacitance, no wire resistance
extract do local
extract no resistance
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o "{output}"
puts "MLP EXTRACTED"
quit -noprompt
