# Synthetic waveforms for the harmonics tests

namespace eval cases {
    variable pi [expr {acos(-1.0)}]
    variable f0 9.333e9
    variable periods 9
    variable directory [file dirname [file normalize [info script]]]

    # Set the quadrature defaults (phases in deg)
    variable defaults {
        phase_i 35.0 q_offset 90.0 in1_i 0.3 in1_q 0.3 in3 0.1 in3_phase 20.0
        out3_i 0.16 out3_q 0.16 out1_i 0.02 out1_q 0.02
        out_phase 40.0 out1_phase -60.0 skew 0.0 offset 0.0
        supply {} ripple 0.0 length 12.37 swap 0 extra 0
    }

    # List the quadrature cases as overrides
    variable quadrature {
        twotone {offset 0.05 supply 0.0125 ripple 0.002 extra 1}
        quad_skew {skew 2.0}
        quad_skew_swapped {skew 2.0 swap 1}
        phase_m95 {phase_i -95.0}
        phase_m95_skew {phase_i -95.0 skew 2.0}
        phase_m135 {phase_i -135.0}
        phase_m135_skew {phase_i -135.0 skew -2.0}
        quad_82 {q_offset 82.0}
        quad_78 {q_offset 78.0}
        inphase {q_offset 0.0}
        no_fundamental_q {in1_q 2e-4}
        zero_out_i {out3_i 0.0 out1_i 0.0}
        gain_i_worse {out3_i 0.12 out3_q 0.16 out1_i 0.01 out1_q 0.03}
        gain_q_worse {out3_i 0.16 out3_q 0.12 out1_i 0.03 out1_q 0.01}
        truncated {length 6.5}
        level_a_1 {in1_i 0.1 in1_q 0.1 in3 0.0333 out3_i 0.100 out3_q 0.110 skew 0.5}
        level_a_2 {in1_i 0.178 in1_q 0.178 in3 0.0593 out3_i 0.125 out3_q 0.120 skew 1.5}
        level_a_3 {in1_i 0.316 in1_q 0.316 in3 0.1053 out3_i 0.140 out3_q 0.125 skew 1.0}
        level_b_1 {in1_i 0.1 in1_q 0.1 in3 0.0333 out3_i 0.110 out3_q 0.100 skew 0.5}
        level_b_2 {in1_i 0.178 in1_q 0.178 in3 0.0593 out3_i 0.120 out3_q 0.125 skew 1.5}
        level_b_3 {in1_i 0.316 in1_q 0.316 in3 0.1053 out3_i 0.125 out3_q 0.140 skew 1.0}
    }

    # Describe each ring-down column by amplitude, decay time and start phase
    variable ring {
        from 1e-9 stop 6e-9 threshold 1e-3
        columns {
            out_i {0.2 0.45e-9 30.0}
            out_q {0.2 0.30e-9 -50.0}
            ring_long {0.2 2.0e-9 10.0}
        }
    }

    # List straight ramps with exactly known crossings
    variable ramp {
        times {0.0 0.5e-9 1.0e-9 2.0e-9 2.5e-9 3.0e-9}
        columns {
            ramp_pos {2e-3 2e-3 2e-3 0.0 0.0 0.0}
            ramp_neg {-3e-3 -3e-3 -3e-3 0.0 2e-4 0.0}
        }
    }
}

proc cases::parameters {name} {
    variable defaults
    variable quadrature
    return [dict merge $defaults [dict get $quadrature $name]]
}

# Step time unevenly, as a transient simulation does
proc cases::time_grid {stop step} {
    variable pi
    set times {}
    set time 0.0
    set index 0
    while {$time < $stop - 0.3 * $step} {
        lappend times [format %.8e $time]
        set factor [expr {($index % 2 ? 1.4 : 0.6) * (1.0 + 0.5 * sin(2.0 * $pi * $index / 97.0))}]
        set time [expr {$time + $step * $factor}]
        incr index
    }
    lappend times [format %.8e $stop]
    return $times
}

# Build the column expressions of a quadrature case
proc cases::quadrature_columns {parameters} {
    variable pi
    variable f0
    dict with parameters {}
    set phase_q [expr {$phase_i - $q_offset}]
    set radian [expr {$pi / 180.0}]
    set omega [expr {2.0 * $pi * $f0}]

    set tone {{amplitude harmonic phase omega radian time} {
        expr {$amplitude * cos($harmonic * $omega * $time + $phase * $radian)}
    }}
    set constant {{value time} {expr {$value}}}
    set columns [dict create]
    foreach channel {i q} phase [list $phase_i $phase_q] extra_skew [list 0.0 $skew] {
        set input [list apply $tone [set in1_$channel] 1 $phase $omega $radian]
        set input3 [list apply $tone $in3 3 [expr {3.0 * $phase + $in3_phase}] $omega $radian]
        set output3 [list apply $tone [set out3_$channel] 3 \
                [expr {3.0 * $phase + $out_phase + $extra_skew}] $omega $radian]
        set output1 [list apply $tone [set out1_$channel] 1 [expr {$phase + $out1_phase}] $omega $radian]
        dict set columns in_$channel [list $input $input3]
        dict set columns out_$channel [list $output3 $output1]
    }
    dict lappend columns in_i [list apply $constant $offset]
    if {$supply ne ""} {
        dict set columns i_supply [list [list apply $constant $supply] \
                [list apply $tone $ripple 2 0.0 $omega $radian]]
    }

    # Swap the channel names as a miswired bench would
    if {$swap} {
        set swapped [dict create]
        dict for {name terms} $columns {
            dict set swapped [string map {_i _q _q _i} $name] $terms
        }
        set columns $swapped
    }

    # Shuffle the header and add an ignored column
    set order {in_i in_q out_i out_q i_supply}
    if {$extra} {
        set order {out_q in_i v(b) in_q i_supply out_i}
        dict set columns v(b) [list [list apply $tone 0.5 2 10.0 $omega $radian]]
    }
    return [lmap name $order {
        if {![dict exists $columns $name]} continue
        list $name [dict get $columns $name]
    }]
}

proc cases::header {names} {
    return [join [lmap name [list time {*}$names] {format " %-15s" $name}] ""]
}

proc cases::row {values} {
    return [join [lmap value $values {format "% .8e " $value}] ""]
}

# Write a file of summed terms per column
proc cases::write_terms {path times columns} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [header [lmap column $columns {lindex $column 0}]]
    foreach time $times {
        set values [list $time]
        foreach column $columns {
            set sum 0.0
            foreach term [lindex $column 1] {
                set sum [expr {$sum + [{*}$term $time]}]
            }
            lappend values $sum
        }
        puts $channel [row $values]
    }
    close $channel
}

proc cases::write_quadrature {directory name} {
    variable f0
    set parameters [parameters $name]
    set period [expr {1.0 / $f0}]
    set times [time_grid [expr {[dict get $parameters length] * $period}] [expr {$period / 200.0}]]
    set path [file join $directory $name.txt]
    write_terms $path $times [quadrature_columns $parameters]
    return $path
}

proc cases::write_ring {directory} {
    variable pi
    variable f0
    variable ring
    dict with ring {}
    set omega [expr {2.0 * $pi * 3.0 * $f0}]
    set decay {{amplitude tau phase omega from time} {
        set envelope [expr {$time <= $from ? 1.0 : exp(-($time - $from) / $tau)}]
        expr {$amplitude * $envelope * sin($omega * $time + $phase * acos(-1.0) / 180.0)}
    }}
    set terms [lmap {name parameters} $columns {
        lassign $parameters amplitude tau phase
        list $name [list [list apply $decay $amplitude $tau $phase $omega $from]]
    }]
    set times [time_grid $stop [expr {1.0 / (3.0 * $f0) / 14.0}]]
    set path [file join $directory ring.txt]
    write_terms $path $times $terms
    return $path
}

proc cases::write_ramp {directory} {
    variable ramp
    set path [file join $directory ramp.txt]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [header [dict keys [dict get $ramp columns]]]
    set index 0
    foreach time [dict get $ramp times] {
        puts $channel [row [list $time {*}[lmap {name values} [dict get $ramp columns] {
            lindex $values $index
        }]]]
        incr index
    }
    close $channel
    return $path
}

# Damage a copy of a good file at one line
proc cases::write_damaged {directory name source line_number action} {
    set channel [open $source r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set line [lindex $lines $line_number]
    switch -- $action {
        token {
            set fields [regexp -all -inline {\S+} $line]
            lset fields 3 [string map {e x} [lindex $fields 3]]
            set line "[row [lrange $fields 0 2]] [lindex $fields 3] [row [lrange $fields 4 end]]"
        }
        short {
            set line [string range $line 0 40]
        }
        backstep {
            set previous [lindex [regexp -all -inline {\S+} [lindex $lines $line_number-1]] 0]
            set fields [regexp -all -inline {\S+} $line]
            set line [row [lreplace $fields 0 0 [expr {$previous * 0.999}]]]
        }
        header {
            set line [string map {out_q v(c) } $line]
        }
    }
    set path [file join $directory $name.txt]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [join [lreplace $lines $line_number $line_number $line] \n]
    close $channel
    return $path
}

proc cases::write_all {directory} {
    variable quadrature
    set written {}
    foreach name [dict keys $quadrature] {
        lappend written [write_quadrature $directory $name]
    }
    lappend written [write_ring $directory]
    lappend written [write_ramp $directory]

    # Derive the damaged files from one good file
    set good [file join $directory quad_skew.txt]
    lappend written [write_damaged $directory garbled_token $good 1500 token]
    lappend written [write_damaged $directory garbled_short $good 1500 short]
    lappend written [write_damaged $directory backstep $good 1500 backstep]
    lappend written [write_damaged $directory missing_column $good 0 header]

    # Write the header-only and empty files
    set path [file join $directory header_only.txt]
    set channel [open $path w]
    puts $channel [header {in_i in_q out_i out_q}]
    close $channel
    lappend written $path
    set path [file join $directory empty.txt]
    close [open $path w]
    lappend written $path
    return $written
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set target [expr {[llength $::argv] ? [lindex $::argv 0] : $cases::directory}]
    file mkdir $target
    foreach path [cases::write_all $target] {
        puts "wrote [file tail $path]"
    }
}
