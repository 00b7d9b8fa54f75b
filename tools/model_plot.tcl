# Model maps for the datasheet

# Usage: tclsh tools/model_plot.tcl [MODEL_FOLDER]
# MODEL_FOLDER holds one folder per corner from the model bench (default: that
# of signoff sim signoff/emmlox.toml model). Writes doc/figures/model_band.png
# and doc/figures/model_amplitude.png with gnuplot. The PNGs are generated;
# rerun this script after a new run.

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build signoff emmlox.sim.model spec model]
if {[llength $argv] > 0} {
    set run [file normalize [lindex $argv 0]]
}
set corners {tt slow fast}
set frequencies {26e9 28e9 30e9}

# Read a testbench table into a list of dicts
proc table {path} {
    if {![file readable $path]} {
        error "$path is missing: run the model bench first"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $names value [regexp -all -inline {\S+} $line] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

# Collect the worst of -10, -5 and 0 dBm on the best code
set band_data [file join [pwd] model_band.dat]
set out [open $band_data w]
foreach corner $corners {
    puts stderr "model_plot: reading $corner"
    set worst [dict create]
    foreach row [table [file join $run $corner icarus band.txt]] {
        set level [dict get $row pin_dbm]
        if {abs($level + 10) > 1e-6 && abs($level + 5) > 1e-6 && abs($level) > 1e-6} {
            continue
        }
        set fout [dict get $row fout_hz]
        set gain [dict get $row gain_db]
        set suppression [dict get $row suppression_db]
        if {[dict exists $worst $fout]} {
            lassign [dict get $worst $fout] low_gain low_suppression
            set gain [expr {min($gain, $low_gain)}]
            set suppression [expr {min($suppression, $low_suppression)}]
        }
        dict set worst $fout [list $gain $suppression]
    }
    puts $out "# $corner"
    foreach fout [lsort -real [dict keys $worst]] {
        puts $out "[expr {$fout/1e9}] [join [dict get $worst $fout] { }]"
    }
    puts $out "\n"
}
close $out

# Collect the 3f output against level on the best code at -5 dBm
set level_data [file join [pwd] model_amplitude.dat]
set out [open $level_data w]
set titles {}
foreach corner $corners {
    set band [table [file join $run $corner icarus band.txt]]
    set amplitude [table [file join $run $corner icarus amplitude.txt]]
    foreach target $frequencies {
        set code ""
        foreach row $band {
            if {abs([dict get $row fout_hz] - $target) < 1e3 && abs([dict get $row pin_dbm] + 5) < 1e-6} {
                set code [dict get $row code]
            }
        }
        if {$code eq ""} {
            error "$corner: the band map has no point at $target Hz"
        }
        puts $out "# $corner [expr {$target/1e9}] GHz code $code"
        foreach row $amplitude {
            if {[dict get $row code] == $code && abs([dict get $row fout_hz] - $target) < 1e3} {
                puts $out "[dict get $row pin_dbm] [expr {20*log10([dict get $row a3_i])}]"
            }
        }
        puts $out "\n"
        lappend titles "$corner, [format %g [expr {$target/1e9}]] GHz, code $code"
    }
}
close $out

# Draw the band map
set png [file join $root doc figures model_band.png]
set script [string map [list @DATA@ $band_data @PNG@ $png] {
set terminal pngcairo size 900,360 font "sans,10"
set output "@PNG@"
set multiplot layout 1,2
set grid
set key bottom right
set xlabel "output frequency (GHz)"
set xrange [24:32]
set ylabel "model 3f gain, best code, worst level (dB)"
plot "@DATA@" index 0 using 1:2 with lines title "tt", \
     "@DATA@" index 1 using 1:2 with lines title "slow", \
     "@DATA@" index 2 using 1:2 with lines title "fast", \
     3 with lines dashtype 2 lc rgb "black" title "limit"
set ylabel "model suppression, best code, worst level (dB)"
plot "@DATA@" index 0 using 1:3 with lines title "tt", \
     "@DATA@" index 1 using 1:3 with lines title "slow", \
     "@DATA@" index 2 using 1:3 with lines title "fast", \
     25 with lines dashtype 2 lc rgb "black" title "limit"
unset multiplot
}]
exec gnuplot << $script
puts stderr "model_plot: wrote $png"

# Draw the amplitude map
set png [file join $root doc figures model_amplitude.png]
set lines {}
set index 0
foreach title $titles {
    set style [expr {$index / 3 + 1}]
    lappend lines "\"$level_data\" index $index using 1:2 with linespoints dashtype $style lc [expr {$index % 3 + 1}] title \"$title\""
    incr index
}
set script [string map [list @PNG@ $png @PLOT@ [join $lines ", \\\n     "]] {
set terminal pngcairo size 640,420 font "sans,10"
set output "@PNG@"
set grid
set key bottom right font "sans,8"
set xlabel "input level per channel (dBm)"
set ylabel "model 3f output at the tank (dBV peak, differential)"
set xrange [-10:0]
plot @PLOT@
}]
exec gnuplot << $script
file delete $band_data $level_data
puts stderr "model_plot: wrote $png"

# Print the model's figures for the rows of the band and function benches
# Points as in those benches: 26 to 30 GHz by 0.5 GHz at -10, -5 and 0 dBm on
# one code per point, the one whose worst level gives the most gain, and
# 28 GHz at -5 dBm on the model's best code for the function row. The best
# code of a point can change with level, because the tank's centre moves with
# drive, so the code is chosen over the three levels together.
puts [format "%-6s %12s %14s %12s %16s" corner gain_3f_dB suppression_dB flatness_dB function_gain_dB]
foreach corner $corners {
    set function ""
    foreach row [table [file join $run $corner icarus band.txt]] {
        if {abs([dict get $row pin_dbm] + 5) < 1e-6 && abs([dict get $row fout_hz] - 28e9) < 1e3} {
            set function [dict get $row gain_db]
        }
    }

    # gather every code's three levels at each point
    set points [dict create]
    foreach row [table [file join $run $corner icarus amplitude.txt]] {
        set fout [dict get $row fout_hz]
        set level [dict get $row pin_dbm]
        set step [expr {($fout - 26e9)/0.5e9}]
        if {abs($step - round($step)) > 1e-6 || $step < -1e-6 || $step > 8 + 1e-6} {
            continue
        }
        if {abs($level + 10) > 1e-6 && abs($level + 5) > 1e-6 && abs($level) > 1e-6} {
            continue
        }
        dict lappend points [format %.0f $fout] [dict get $row code] \
                [list [dict get $row gain_db] [dict get $row suppression_db] [expr {20*log10([dict get $row a3_i])}]]
    }

    # keep the code with the best worst-level gain at each point
    set gain 1e9
    set suppression 1e9
    set flatness 0.0
    dict for {fout entries} $points {
        set by_code [dict create]
        foreach {code values} $entries {
            dict lappend by_code $code $values
        }
        set best ""
        dict for {code rows} $by_code {
            if {[llength $rows] != 3} {
                error "$corner: code $code at $fout Hz has [llength $rows] of the three levels"
            }
            set worst [tcl::mathfunc::min {*}[lmap values $rows {lindex $values 0}]]
            if {$best eq "" || $worst > $best_gain} {
                set best $code
                set best_gain $worst
            }
        }
        set rows [dict get $by_code $best]
        set outputs [lmap values $rows {lindex $values 2}]
        set gain [expr {min($gain, $best_gain)}]
        set suppression [expr {min($suppression, [tcl::mathfunc::min {*}[lmap values $rows {lindex $values 1}]])}]
        set flatness [expr {max($flatness, [tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs])}]
    }
    if {$function eq "" || [dict size $points] != 9} {
        error "$corner: the model's maps lack points of the band or function rows"
    }
    puts [format "%-6s %12.2f %14.2f %12.2f %16.2f" $corner $gain $suppression $flatness $function]
}
