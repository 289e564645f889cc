# Extract one kit cell with coupling capacitance into a flat ngspice netlist.

# ARGUMENTS
foreach name {LAVEFF_LAYOUT LAVEFF_CELL LAVEFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "extract_cell: $name is not set"
        exit 2
    }
}
set layout $env(LAVEFF_LAYOUT)
set cell $env(LAVEFF_CELL)
set netlist $env(LAVEFF_NETLIST)

# Magic makes an empty cell of any name it cannot find, so the file is checked first.
if {![file isfile $layout]} {
    puts "extract_cell: layout $layout is missing"
    exit 2
}

# LOAD
drc off
if {[catch {load [file rootname $layout]} message]} {
    puts "extract_cell: cannot load $layout: $message"
    exit 2
}
if {[cellname list self] ne $cell} {
    puts "extract_cell: $layout holds [cellname list self], not $cell"
    exit 2
}
select top cell

# EXTRACT
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract do local
extract all

# NETLIST
ext2spice default
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $netlist
if {![file isfile $netlist]} {
    puts "extract_cell: ext2spice wrote no $netlist"
    exit 2
}
puts "extract_cell: wrote $netlist"
exit 0
