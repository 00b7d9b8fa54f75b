#!/usr/bin/env tclsh
# Study copies for the I/Q phase attempts

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set cells {he_sink he_input he_regen he_bank he_trap he_bias}
set decks {function band regen ringdown}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Edits of each attempt: file, old text, new text
# A cell file is one of circuits/, any other is one of benches/. Every old
# text must occur exactly once, so that a changed circuit stops the script
# instead of leaving an attempt half applied.

# Remove devices, or ground every pin of each and keep it as a dummy
# A dummy keeps its mismatch draw, so every other device gets the draw that
# it has in the present circuit and the samples pair one to one.
proc cut_devices {file names pins dummy} {
    set edits {}
    foreach name $names {
        set line [regexp -inline -line "^$name .*\n" [read_text [file join $::root circuits $file]]]
        if {$dummy} {
            set fields [regexp -all -inline {\S+} [lindex $line 0]]
            set grounded [lrepeat $pins gnd]
            lappend edits $file [lindex $line 0] "${name}_dummy $grounded [join [lrange $fields [expr {$pins + 1}] end]]\n"
        } else {
            lappend edits $file [lindex $line 0] ""
        }
    }
    return $edits
}

# two gm2 devices per side
proc gm2_cut {dummy} {
    return [concat [list he_regen.spice \
        "* Four Nx=1 per side, so that the emitter resistance degenerates little and\n* four area draws average per side.\n" \
        "* Two Nx=1 per side. Their emitter resistance lowers the small-signal g,\n* and fewer area draws sit on each tank node.\n"] \
        [cut_devices he_regen.spice {XQ_pc XQ_pd XQ_nc XQ_nd} 4 $dummy]]
}

# four gm1 devices per side behind a 2 x 100 ohm termination
proc gm1_cut {dummy} {
    return [concat [list \
        he_input.spice \
        "* 50 ohm per side halves the base swing against an open input.\n" \
        "* 100 ohm per side gives two thirds of the open-input base swing.\n" \
        he_input.spice \
        "XRt_p base_p vb1 gnd rppd w=10u l=1.65u" \
        "XRt_p base_p vb1 gnd rppd w=10u l=3.58u" \
        he_input.spice \
        "XRt_n base_n vb1 gnd rppd w=10u l=1.65u" \
        "XRt_n base_n vb1 gnd rppd w=10u l=3.58u" \
        he_input.spice \
        "* Eight Nx=1 per side: 0.75 mA each at full switch. The low emitter\n* resistance lets the pair switch at -10 dBm, which the flatness needs.\n" \
        "* Four Nx=1 per side. The larger base swing lets the pair switch at\n* -10 dBm with fewer area draws on each tank node.\n"] \
        [cut_devices he_input.spice {XQ_pe XQ_pf XQ_pg XQ_ph XQ_ne XQ_nf XQ_ng XQ_nh} 4 $dummy]]
}

# Widen the fixed capacitor halves to re-centre the codes
proc fixed_cap {width} {
    set microns [string trimright $width u]
    set total [expr {round(2 * (1.5 * $microns * $microns + 0.16 * $microns))}]
    return [list \
        he_bank.spice "* 20 fF across the tank," "* $total fF across the tank," \
        he_bank.spice "XCf_a out_p out_n cap_cmim w=2.6u l=2.6u" "XCf_a out_p out_n cap_cmim w=$width l=$width" \
        he_bank.spice "XCf_b out_n out_p cap_cmim w=2.6u l=2.6u" "XCf_b out_n out_p cap_cmim w=$width l=$width"]
}

# Set the gm2 tail and its code steps
proc gm2_tail {base step0 step1 step2} {
    return [list he_bias.spice \
        ".param tail2_base=1.07m tail2_step0=0.143m tail2_step1=0.286m tail2_step2=0.571m" \
        ".param tail2_base=$base tail2_step0=$step0 tail2_step1=$step1 tail2_step2=$step2"]
}

# attempts, re-centred
# The gm2 tails of gm1_four and both_cut are cut until code 1 has about the
# small-signal Q_eff of the present circuit, because the fewer gm1 devices
# load the tank less. gm2_two_plain is gm2_two without the dummies.
set studies [dict create \
    gm2_two [concat [gm2_cut 1] [fixed_cap 2.98u]] \
    gm2_two_plain [concat [gm2_cut 0] [fixed_cap 2.98u]] \
    gm1_four [concat [gm1_cut 1] [fixed_cap 3.19u] [gm2_tail 0.856m 0.114m 0.229m 0.457m]] \
    both_cut [concat [gm2_cut 1] [gm1_cut 1] [fixed_cap 3.49u] [gm2_tail 0.9m 0.12m 0.24m 0.48m]]]

# List the attempts
proc usage {} {
    puts stderr "usage: tclsh tools/phase_study.tcl NAME\n       attempts: [join [dict keys $::studies] {, }]"
    exit 2
}

proc occurrences {text old} {
    set count 0
    set start 0
    while {[set at [string first $old $text $start]] >= 0} {
        incr count
        set start [expr {$at + [string length $old]}]
    }
    return $count
}

# Apply one attempt's edits to a text
proc apply_edits {name file text edits} {
    foreach {target old new} $edits {
        if {$target ne $file} {
            continue
        }
        set count [occurrences $text $old]
        if {$count != 1} {
            puts stderr "phase study: $name: \"$old\" occurs $count times in $file"
            exit 1
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}


if {[llength $argv] != 1 || ![dict exists $studies [lindex $argv 0]]} {
    usage
}
set name [lindex $argv 0]
set edits [dict get $studies $name]
set folder [file join $root build study $name]
file mkdir $folder
puts "phase study: writing build/study/$name"

# Copy the cells with their edits
foreach cell $cells {
    set text [read_text [file join $root circuits $cell.spice]]
    write_text [file join $folder $cell.spice] [apply_edits $name $cell.spice $text $edits]
}

# Copy the bench elements and point the decks at them
set parts {lib core_pins core_loads core_tb}
proc point_at_copies {text name parts} {
    foreach part $parts {
        set text [string map [list "\$ROOT/benches/$part.spice" "\$ROOT/build/study/$name/$part.spice"] $text]
    }
    return $text
}
foreach part $parts {
    set text [read_text [file join $root benches $part.spice]]
    set text [point_at_copies [apply_edits $name $part.spice $text $edits] $name $parts]
    write_text [file join $folder $part.spice] $text
}
foreach deck $decks {
    set text [read_text [file join $root benches $deck.spice]]
    write_text [file join $folder $deck.spice] [point_at_copies $text $name $parts]
}

# Write the configuration
set config [open [file join $root build study $name.toml] w]
puts $config "include = \"signoff/emmlox.limits.toml\""
puts $config "name = \"emmlox\""
puts $config "\[library\]"
puts $config "cells = \[[join [lmap cell $cells {string cat \" $cell \"}] {, }]\]"
puts $config "schematic = \"build/study/$name/{cell}.spice\""
foreach deck $decks {
    puts $config "\[\[bench\]\]"
    puts $config "name = \"$deck\""
    puts $config "deck = \"build/study/$name/$deck.spice\""
    if {$deck ne "regen"} {
        puts $config "post = \"tclsh benches/${deck}_post.tcl\""
    }
}
close $config
puts "phase study: wrote build/study/$name.toml"
