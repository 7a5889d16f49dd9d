proc fail {message} {
    puts stderr "extract_cell.tcl: $message"
    exit 1
}

# INPUTS
if {![info exists env(CELL)] || ![info exists env(OUT)]} {
    fail "set CELL (for example sky130_fd_sc_hd__inv_8) and OUT (the .spice file to write)"
}
set cell $env(CELL)
set out [file normalize $env(OUT)]
set work [file join [file dirname $out] ext_$cell]
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set layout $library/mag/$cell.mag
if {![file exists $layout]} {
    fail "no layout $layout"
}
file mkdir $work
file delete -force $out

# LOAD
# Load a copy of the .mag: without extract path, Magic writes the .ext beside the file it
# loaded, and as root that is inside the kit.
cd $work
file copy -force $layout $work/$cell.mag
load $cell -dereference
select top cell
expand

# EXTRACT
extract path $work
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

# NETLIST
# scale off keeps w and l in microns, which the kit models expect under .option scale=1.0u.
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuits top on
ext2spice global off
ext2spice merge none
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice extresist off
ext2spice -p $work -o $out $cell

# CHECK OUTPUT
if {![file exists $out]} {
    fail "ext2spice wrote no $out"
}
set handle [open $out]
set netlist [read $handle]
close $handle
if {![regexp -line "^\\.subckt $cell " $netlist]} {
    fail "$out has no .subckt $cell"
}

quit -noprompt
