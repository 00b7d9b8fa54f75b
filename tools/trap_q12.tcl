#!/usr/bin/env tclsh
# Band bench with a lossier trap inductor

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build trap_q12]
file mkdir $build

# Copy the band deck with the trap inductor's 28 GHz loss raised
# A parallel R for Q = 17.2 at 28 GHz with the series R gives Q = 12 there.
set input [open [file join $root benches band.spice]]
set deck [read $input]
close $input
set anchor ".include \$ROOT/benches/core_tb.spice\n"
if {[string first $anchor $deck] < 0} {
    puts stderr "trap q12: benches/band.spice no longer includes core_tb.spice"
    exit 1
}
set deck [string map [list $anchor "$anchor.param trapq3f=17.2\n"] $deck]
set output [open [file join $build band.spice] w]
puts -nonewline $output $deck
close $output

# Write a configuration that runs it
set config [open [file join $build trap_q12.toml] w]
puts $config "include = \"signoff/emmlox.limits.toml\""
puts $config "name = \"emmlox\""
puts $config "\[library\]"
puts $config "cells = \[\"he_sink\", \"he_input\", \"he_regen\", \"he_bank\", \"he_trap\", \"he_bias\"\]"
puts $config "schematic = \"circuits/{cell}.spice\""
puts $config "\[\[bench\]\]"
puts $config "name = \"band\""
puts $config "deck = \"build/trap_q12/band.spice\""
puts $config "post = \"tclsh benches/band_post.tcl\""
close $config

# Run 26, 28 and 30 GHz at tt
puts "trap q12: band bench at tt, 26, 28 and 30 GHz, trap inductor Q 12 at 28 GHz"
cd $root
if {[catch {exec signoff sim build/trap_q12/trap_q12.toml band --corner tt \
        --at fout=26e9,28e9,30e9 --out build/trap_q12/out >@ stdout 2>@ stderr} message]} {
    puts stderr "trap q12: $message"
    exit 1
}
