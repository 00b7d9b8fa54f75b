# Band plot for the README

# Usage: tclsh doc/figures/band_plot.tcl [RUN_FOLDER]
# Reads the band bench figures of a signoff run and writes doc/figures/band.png
# with gnuplot. The PNG is generated; rerun this script after a new run.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set run [file join $root build signoff emmlox spec band]
if {[llength $argv] > 0} {
    set run [lindex $argv 0]
}

# Read one figure from a post log
proc figure {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$path has no $name"
    }
    return $value
}

# Collect gain and suppression per corner
set data [file join [pwd] band_plot.dat]
set out [open $data w]
foreach corner {tt slow fast} {
    puts stderr "band_plot: reading $corner"
    set points {}
    foreach folder [glob -nocomplain -directory $run ${corner}_fout_*] {
        set fout [expr {[lindex [split $folder _] end] / 1e9}]
        set log [file join $folder post.log]
        lappend points [list $fout [figure $log gain_3f_db] [figure $log suppression_db]]
    }
    if {[llength $points] == 0} {
        error "no band runs at $corner under $run"
    }
    puts $out "# $corner"
    foreach point [lsort -real -index 0 $points] {
        puts $out [join $point " "]
    }
    puts $out "\n"
}
close $out

# Draw gain and suppression side by side
set png [file join $root doc figures band.png]
set script [string map [list @DATA@ $data @PNG@ $png] {
set terminal pngcairo size 900,360 font "sans,10"
set output "@PNG@"
set multiplot layout 1,2
set grid
set key bottom right
set xlabel "output frequency (GHz)"
set xrange [25.8:30.2]
set ylabel "3f gain at worst level (dB)"
plot "@DATA@" index 0 using 1:2 with linespoints title "tt", \
     "@DATA@" index 1 using 1:2 with linespoints title "slow", \
     "@DATA@" index 2 using 1:2 with linespoints title "fast", \
     3 with lines dashtype 2 lc rgb "black" title "limit"
set ylabel "suppression at worst level (dB)"
plot "@DATA@" index 0 using 1:3 with linespoints title "tt", \
     "@DATA@" index 1 using 1:3 with linespoints title "slow", \
     "@DATA@" index 2 using 1:3 with linespoints title "fast", \
     25 with lines dashtype 2 lc rgb "black" title "limit"
unset multiplot
}]
exec gnuplot << $script
file delete $data
puts stderr "band_plot: wrote $png"
