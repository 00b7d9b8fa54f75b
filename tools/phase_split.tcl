#!/usr/bin/env tclsh
# Split of the I/Q phase spread by device group

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] harmonics.tcl]
set harmonics::verbose 0

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build phase_split]
set cells {he_sink he_input he_regen he_bank he_trap he_bias}
set samples [expr {[llength $argv] > 0 ? [lindex $argv 0] : 8}]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
set jobs [expr {[llength $argv] > 2 ? [lindex $argv 2] : 3}]

# Name each group by its blocks and device prefixes. The tail sinks are
# placed in he_input and he_regen but belong to the bias group.
set groups {
    gm1          {he_input {XQ_}}
    input_pass   {he_input {XCc XRt}}
    gm2          {he_regen {XQ_}}
    regen_pass   {he_regen {XCa XCb XRb}}
    bank         {he_bank {X}}
    trap         {he_trap {X}}
    bias         {he_bias {X} he_sink {X}}
}

# Decide whether a device line stays mismatched
proc in_group {cell name spec} {
    if {![dict exists $spec $cell]} {
        return 0
    }
    foreach prefix [dict get $spec $cell] {
        if {[string match ${prefix}* $name]} {
            return 1
        }
    }
    return 0
}

# Write one circuit copy for a group
# Devices outside the group get mm_ok=0 and a dummy on gnd right after them,
# so the dummy takes the skipped draw and every other instance keeps its own.
proc write_copy {cell source target spec} {
    set input [open $source]
    set lines [split [read $input] \n]
    close $input
    set output [open $target w]
    set ports {}
    foreach line $lines {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> list]} {
            set ports [regexp -all -inline {\S+} $list]
        }
        set fields [regexp -all -inline {\S+} $line]
        set device [lsearch -inline -regexp $fields {^(npn13G2|sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)$}]
        if {[string match X* [lindex $fields 0]] && $device ne ""
                && ![in_group $cell [lindex $fields 0] $spec]} {
            set position [lsearch -exact $fields $device]
            set nodes [lrange $fields 1 $position-1]
            set parameters [lrange $fields $position+1 end]
            puts $output "$line mm_ok=0"
            set gnd [lindex $ports end]
            set dummy_nodes [lrepeat [llength $nodes] $gnd]
            puts $output "[lindex $fields 0]_dummy $dummy_nodes $device $parameters"
        } else {
            puts $output $line
        }
    }
    close $output
}

# Build the copies and their configurations
file mkdir $build
set names {all}
foreach {group spec} $groups {
    set folder [file join $build $group]
    file mkdir $folder
    foreach cell $cells {
        write_copy $cell [file join $root circuits $cell.spice] [file join $folder $cell.spice] $spec
    }
    lappend names $group
}
file mkdir [file join $build all]
foreach cell $cells {
    file copy -force [file join $root circuits $cell.spice] [file join $build all $cell.spice]
}
foreach group $names {
    set config [open [file join $build $group.toml] w]
    puts $config "include = \"signoff/emmlox.limits.toml\""
    puts $config "name = \"emmlox\""
    puts $config "\[library\]"
    puts $config "cells = \[[join [lmap cell $cells {string cat \" $cell \"}] {, }]\]"
    puts $config "schematic = \"build/phase_split/$group/{cell}.spice\""
    puts $config "\[\[bench\]\]"
    puts $config "name = \"function\""
    puts $config "deck = \"benches/phase_split.spice\""
    puts $config "post = \"tclsh benches/phase_split_post.tcl\""
    close $config
}

# Run the groups
puts "phase split: $samples samples at $corner, [llength $names] groups"
cd $root
foreach group $names {
    puts "  running $group"
    set log [file join $build $group.log]
    catch {exec signoff sim build/phase_split/$group.toml function --corner $corner \
            --samples $samples -j $jobs --out build/phase_split/out_$group >& $log}
}

# Collect the signed errors
proc signed {group corner sample names} {
    set folder [file join $::build out_$group spec function ${corner}_sample_$sample post.log]
    set values {}
    if {![file readable $folder]} {
        puts stderr "phase split: $folder is missing"
        exit 1
    }
    set text [read [set channel [open $folder]]]
    close $channel
    foreach name $names {
        if {![regexp "$name = (\\S+)" $text -> value]} {
            puts stderr "phase split: $folder has no $name"
            exit 1
        }
        lappend values $value
    }
    return $values
}

set points {phase_signed_centre_deg phase_signed_between_deg}
set report [open [file join $root runs phase_split.md] w]
puts $report "# I/Q phase split by device group\n"
puts $report "Made by `make phase-split` (tools/phase_split.tcl), $samples mismatch samples at $corner on the schematic, -10 dBm at the AC centre of the code nearest 30 GHz and halfway to its neighbour. Each group keeps its own mismatch draws and every other device runs nominal, with a dummy taking its draw. The last column is the sum of the groups' signed errors against the whole circuit's.\n"
foreach point $points {
    puts $report "## [string map {phase_signed_ {} _deg {}} $point]\n"
    puts $report "| sample | [join $names { | }] | sum of groups |"
    puts $report "|[string repeat ---| [expr {[llength $names] + 2}]]"
    foreach group $names {
        set squares($group) 0.0
    }
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set row {}
        set sum 0.0
        foreach group $names {
            set value [lindex [signed $group $corner $sample [list $point]] 0]
            lappend row [format %.2f $value]
            set squares($group) [expr {$squares($group) + $value * $value}]
            if {$group ne "all"} {
                set sum [expr {$sum + $value}]
            }
        }
        puts $report "| $sample | [join $row { | }] | [format %.2f $sum] |"
    }
    set rms [lmap group $names {format %.2f [expr {sqrt($squares($group) / $samples)}]}]
    puts $report "| rms | [join $rms { | }] | |\n"
    puts "  $point rms (deg):"
    foreach group $names value $rms {
        puts [format "    %-12s %6s" $group $value]
    }
}
close $report
puts "phase split: written runs/phase_split.md"
