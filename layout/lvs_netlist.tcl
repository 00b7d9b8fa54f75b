# Schematic for layout checks

# The circuits carry estimated wire loads as cparasitic elements, which no
# layout can match, so this copy leaves them out and keeps everything else.
set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout emmlox_core.spice]
file mkdir [file dirname $output]

set text "* Emmlox core for layout checks, written by layout/lvs_netlist.tcl\n"
set dropped 0
foreach block {he_sink he_input he_regen he_bank he_trap he_channel he_bias emmlox_core} {
    set file [open [file join $root circuits $block.spice]]
    foreach line [split [read $file] \n] {
        if {[regexp -nocase {^\s*x\S*(\s+\S+)+\s+cparasitic(\s|$)} $line]} {
            incr dropped
            continue
        }
        append text $line \n
    }
    close $file
}

set file [open $output w]
puts -nonewline $file $text
close $file
puts "lvs_netlist: $dropped wire loads left out of [file tail $output]"
