# Emmlox model bench

package require Tcl 8.6

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. tools harmonics.tcl]
set harmonics::verbose 0

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable directory ""
    variable pi [expr {acos(-1.0)}]

    # drive levels of the held-tank transients, and their step and length
    # The currents settle within 0.5 ns once the tank is held, and a 1 ps step
    # reads the 3f current within 1 % of a 0.5 ps one.
    variable levels {-12 -8.5 -5 -1.5 2}
    variable drive_step 1p
    variable drive_stop 0.75n
    variable drive_periods 3
    variable drive_fdrive 9.33333333e9

    # check points on the whole core
    # 28 GHz on the two codes nearest it, and a point halfway between two
    # codes near each band edge, -10 dBm at the top and 0 dBm at the bottom.
    variable check_fout 28e9
    variable check_level -5
    variable edges {30e9 -10 26e9 0}
    variable band_low 26e9
    variable band_high 30e9

    # levels of the tank under drive, each one of the held-tank levels
    variable loaded_levels {-8.5 -1.5}

    # record of every whole-core run
    # A 1.4 ns record read over its last 3 periods gives the 3f output within
    # 0.5 % and 0.3 deg of a 2.5 ns record read over 9.
    variable point_stop 1.4n
    variable point_periods 3

    # agreement of the two simulators
    variable simulator_limit_db 0.1

    variable binary build/model/emmlox_model_tb
    variable sources {model/emmlox_model.sv model/emmlox_model_tb.sv}
}

proc model::fail {message} {
    puts stderr "model: error: $message"
    exit 1
}

proc model::progress {message} {
    puts "model: $message"
    flush stdout
}

# CPU seconds of this script and its finished children, where /proc has them
proc model::cpu_seconds {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
            set ticks ""
        }
    }
    if {$ticks eq "" || [catch {open /proc/self/stat} channel]} {
        return ""
    }
    set fields [regexp -all -inline {\S+} [lindex [split [read $channel] ")"] end]]
    close $channel
    set total 0
    foreach index {11 12 13 14} {
        incr total [lindex $fields $index]
    }
    return [expr {double($total)/$ticks}]
}

proc model::step_done {name} {
    variable last_cpu
    set now [cpu_seconds]
    if {$now eq ""} {
        return
    }
    if {![info exists last_cpu]} {
        set last_cpu 0.0
    }
    progress [format "%s took %.1f s of CPU" $name [expr {$now - $last_cpu}]]
    set last_cpu $now
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

# Write one deck from its template in benches/
proc model::deck {template name substitutions} {
    variable root
    variable directory
    set channel [open [file join $root benches $template]]
    set text [read $channel]
    close $channel
    set map [list @HEADER@ [environment SIGNOFF_HEADER] @CELLS@ [environment SIGNOFF_NETLIST] @ROOT@ $root]
    set text [string map [concat $map $substitutions] $text]
    if {[regexp {@[A-Z]+@} $text placeholder]} {
        fail "$template: placeholder $placeholder left unfilled"
    }
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run ngspice on one deck and refuse any error in its log
proc model::spice {name} {
    variable directory
    set log [file join $directory $name.log]
    if {[catch {exec ngspice -b [file join $directory $name.sp] > $log 2>@1} message]} {
        fail "ngspice failed on $name.sp (see $log): [lindex [split $message \n] 0]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|operating point failed|timestep too small} $line]} {
            fail "$name.sp: $line (see $log)"
        }
    }
}

proc model::path {name} {
    variable directory
    set path [file join $directory $name]
    if {![file readable $path]} {
        fail "$path is missing: the deck did not write it"
    }
    return $path
}

proc model::interpolate {x0 x1 y0 y1 x} {
    return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
}

# Fit a parallel resonance to a tank's AC response
# The centre is where the admittance turns from inductive to capacitive, and
# the largest |Z| among such turns is the tank's own resonance.
proc model::fit_tank {name} {
    set wave [harmonics::read_waveform [path $name]]
    set frequency [dict get $wave time]
    set real_part [harmonics::column $wave zr]
    set imaginary_part [harmonics::column $wave zi]
    set conductance {}
    set susceptance {}
    foreach zr $real_part zi $imaginary_part {
        set square [expr {$zr*$zr + $zi*$zi}]
        lappend conductance [expr {$zr/$square}]
        lappend susceptance [expr {-$zi/$square}]
    }
    set best ""
    for {set index 0} {$index < [llength $frequency] - 1} {incr index} {
        set b0 [lindex $susceptance $index]
        set b1 [lindex $susceptance $index+1]
        if {$b0 < 0.0 && $b1 >= 0.0} {
            set size [expr {hypot([lindex $real_part $index], [lindex $imaginary_part $index])}]
            if {$best eq "" || $size > $best_size} {
                set best $index
                set best_size $size
            }
        }
    }
    if {$best eq ""} {
        fail "$name: the tank shows no resonance from [lindex $frequency 0] to [lindex $frequency end] Hz"
    }
    set f0 [lindex $frequency $best]
    set f1 [lindex $frequency $best+1]
    set b0 [lindex $susceptance $best]
    set b1 [lindex $susceptance $best+1]
    set centre [interpolate $b0 $b1 $f0 $f1 0.0]
    set g [interpolate $f0 $f1 [lindex $conductance $best] [lindex $conductance $best+1] $centre]
    set slope [expr {($b1 - $b0)/($f1 - $f0)}]
    set fit [dict create centre $centre conductance $g quality [expr {$centre*$slope/(2.0*$g)}] \
            frequency $frequency conductances $conductance wave $wave]
    return $fit
}

# Read a column of an AC file at one frequency
proc model::value_at {frequency values target} {
    for {set index 0} {$index < [llength $frequency] - 1} {incr index} {
        set f0 [lindex $frequency $index]
        set f1 [lindex $frequency $index+1]
        if {$target >= $f0 && $target <= $f1} {
            return [interpolate $f0 $f1 [lindex $values $index] [lindex $values $index+1] $target]
        }
    }
    fail "$target Hz lies outside the AC sweep"
}

# Tank of each code: centres, R_p, Q_t, gm2 R and the base divider
proc model::tank_block {} {
    progress "tank AC of the eight codes, qe_en low and high, and the impedance at the fundamental"
    deck model_tank.spice tank {}
    spice tank
    set codes {}
    for {set code 0} {$code < 8} {incr code} {
        set plain [fit_tank tank_code${code}_qe0.txt]
        set enhanced [fit_tank tank_code${code}_qe1.txt]
        set centre_plain [dict get $plain centre]
        set g_plain [dict get $plain conductance]
        if {$g_plain <= 0.0} {
            fail "code $code: the plain tank has no loss at its centre"
        }
        # compare conductances at the plain tank's centre, as the regen bench does
        set g_on [value_at [dict get $enhanced frequency] [dict get $enhanced conductances] $centre_plain]
        set loop [expr {1.0 - $g_on/$g_plain}]
        set centre_on [dict get $enhanced centre]
        set wave [dict get $enhanced wave]
        set divider [value_at [dict get $wave time] [harmonics::column $wave divider] $centre_on]
        dict set codes $code [dict create centre_plain $centre_plain centre $centre_on \
                r_plain [expr {1.0/$g_plain}] q_plain [dict get $plain quality] g $loop divider $divider]
        progress [format "code %d: centre %.3f GHz (plain %.3f), R_p %.1f ohm, Q_t %.2f, gm2 R %.3f, divider %.3f" \
                $code [expr {$centre_on/1e9}] [expr {$centre_plain/1e9}] [expr {1.0/$g_plain}] \
                [dict get $plain quality] $loop $divider]
    }

    # impedance at the fundamental on a shared grid
    set grid ""
    set fundamental {}
    for {set code 0} {$code < 8} {incr code} {
        set wave [harmonics::read_waveform [path fundamental_code$code.txt]]
        if {$grid eq ""} {
            set grid [dict get $wave time]
        } elseif {$grid ne [dict get $wave time]} {
            fail "fundamental_code$code.txt: frequency grid differs from code 0"
        }
        lappend fundamental [harmonics::column $wave zmag]
    }
    return [dict create codes $codes grid $grid fundamental $fundamental]
}

# Switched pair's f and 3f currents against drive, tank nodes held
proc model::drive_block {} {
    variable levels
    variable drive_step
    variable drive_stop
    variable drive_periods
    variable drive_fdrive
    progress "switched pair currents at [join $levels {, }] dBm, tank nodes held at vcc"
    deck model_drive.spice drive [list @LEVELS@ $levels @STEP@ $drive_step @STOP@ $drive_stop]
    spice drive
    set table {}
    foreach level $levels {
        set wave [harmonics::read_waveform [path drive_$level.txt]]
        set window [harmonics::window $wave $drive_fdrive $drive_periods]
        set current [harmonics::analyze $wave $window drive_i]
        set i1 [dict get $current amplitude1]
        set i3 [dict get $current amplitude3]
        if {$i1 <= 0.0 || $i3 <= 0.0} {
            fail "drive_$level.txt: no switched pair current"
        }
        # phases against the input's fundamental, as the model takes them
        set input [dict get [harmonics::analyze $wave $window in_i] phase1]
        lappend table [list $level $i1 [harmonics::wrap180 [expr {[dict get $current phase1] - $input}]] \
                $i3 [harmonics::wrap180 [expr {[dict get $current phase3] - 3.0*$input}]]]
        progress [format "%+.1f dBm: f current %.3f mA, 3f current %.3f mA" $level [expr {$i1*1e3}] [expr {$i3*1e3}]]
    }
    return $table
}

# Run the whole core at a list of points, one record each
# Each point is a label, a code, an output frequency and a level, and its
# record goes to NAME_LABEL.txt.
proc model::core_runs {name points} {
    variable point_stop
    set runs ""
    foreach point $points {
        lassign $point label code fout level
        append runs "echo \"model: whole core, $name $label, code $code at $fout Hz and $level dBm\"\n"
        append runs "alterparam fdrive = [expr {$fout/3.0}]\nalterparam code = $code\nalterparam p1 = $level\nreset\n"
        append runs "tran 0.5p $point_stop 0 0.5p\nwrdata ${name}_$label.txt in_i in_q out_i out_q\n"
    }
    deck model_point.spice $name [list @RUNS@ $runs]
    spice $name
}

# Tank under drive: large-signal centre and gm2 R of one code
# The whole core runs at the code's AC centre. Its 3f output over the switched
# pair's 3f current from the held-tank runs at the same level is the tank's
# impedance under drive, Z = R_eff/(1 + j Q_eff d) with d = f/f_c - f_c/f and
# Q_eff/Q_t = R_eff/R_p, which gives the centre f_c and g = 1 - R_p/R_eff.
proc model::loaded_block {tank drive} {
    variable check_fout
    variable loaded_levels
    variable point_periods
    variable pi
    set code [nearest_code $tank $check_fout]
    set values [dict get $tank codes $code]
    set frequency [dict get $values centre]
    progress [format "tank under drive: code %d at its centre, %.3f GHz, %s dBm" $code [expr {$frequency/1e9}] [join $loaded_levels {, }]]
    core_runs loaded [lmap level $loaded_levels {list $level $code $frequency $level}]

    set r_p [dict get $values r_plain]
    set q_t [dict get $values q_plain]
    set table {}
    foreach level $loaded_levels {
        set row [lsearch -inline -exact -index 0 -real $drive $level]
        if {$row eq ""} {
            fail "no held-tank run at $level dBm for the tank under drive"
        }
        lassign $row - - - i3 i3_phase
        set wave [harmonics::read_waveform [path loaded_$level.txt]]
        set window [harmonics::window $wave [expr {$frequency/3.0}] $point_periods]
        set input [dict get [harmonics::analyze $wave $window in_i] phase1]
        set output [harmonics::analyze $wave $window out_i]
        set swing [dict get $output amplitude3]
        set angle [expr {[harmonics::wrap180 [expr {[dict get $output phase3] - 3.0*$input - $i3_phase}]]*$pi/180.0}]
        if {cos($angle) <= 0.1} {
            fail [format "loaded_$level.txt: the tank's phase under drive is %.1f deg at its own centre" [expr {$angle*180.0/$pi}]]
        }
        set r_eff [expr {$swing/$i3/cos($angle)}]
        set q_eff [expr {$q_t*$r_eff/$r_p}]
        set detuning [expr {-tan($angle)/$q_eff}]
        set centre [expr {$frequency*(sqrt($detuning*$detuning + 4.0) - $detuning)/2.0}]
        set g [expr {1.0 - $r_p/$r_eff}]
        lappend table [list $code $level $swing $g $centre]
        progress [format "%+.1f dBm: swing %.4f V, R_eff %.1f ohm, gm2 R %.3f (AC %.3f), centre %+.2f %% from AC" \
                $level $swing $r_eff $g [dict get $values g] [expr {100.0*($centre/$frequency - 1.0)}]]
    }
    return $table
}

# gm2 tail of each code and the unit device's degenerated gm
proc model::tail_block {} {
    progress "gm2 tail of the eight codes on he_bias"
    deck model_tail.spice tail [list @VDD@ [environment SIGNOFF_VDD]]
    set output [file join $model::directory tail.txt]
    file delete $output
    spice tail
    set channel [open [path tail.txt]]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s+(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            close $channel
            fail "tail.txt: cannot read the line \"$line\""
        }
        dict set values $name $value
    }
    close $channel

    set temperature [environment SIGNOFF_TEMP]
    set thermal [expr {1.380649e-23*($temperature + 273.15)/1.602176634e-19}]
    set tails {}
    for {set code 0} {$code < 8} {incr code} {
        foreach name [list tail2_code$code gm_unit_code$code] {
            if {![dict exists $values $name]} {
                fail "tail.txt has no $name"
            }
        }
        set tail [dict get $values tail2_code$code]
        set gm [dict get $values gm_unit_code$code]
        if {$tail <= 0.0 || $gm <= 0.0} {
            fail "code $code: no gm2 tail current"
        }
        # emitter-side resistance of one device at an eighth of the tail
        set r_emitter [expr {1.0/$gm - $thermal/($tail/8.0)}]
        if {$r_emitter < 0.0} {
            set r_emitter 0.0
        }
        dict set tails $code [list $tail $r_emitter]
        progress [format "code %d: gm2 tail %.3f mA, r_e %.1f ohm per device" $code [expr {$tail*1e3}] $r_emitter]
    }
    return [list $thermal $tails]
}

proc model::write_params {path tank drive loaded tails} {
    lassign $tails thermal tail_table
    set channel [open $path w]
    puts $channel "# Emmlox model parameters, generated by benches/model.tcl (the model bench)"
    puts $channel "# from its block runs on the configured core and bias block at corner [environment SIGNOFF_CORNER]"
    puts $channel "corner [environment SIGNOFF_CORNER]"
    puts $channel [format "thermal_voltage %.9g" $thermal]
    puts $channel "# code n, centre_plain_hz, centre_hz, r_p_ohm, q_t, gm2_r, divider, tail2_a, r_emitter_ohm"
    dict for {code values} [dict get $tank codes] {
        lassign [dict get $tail_table $code] tail r_emitter
        puts $channel [format "code %d %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g" $code \
                [dict get $values centre_plain] [dict get $values centre] [dict get $values r_plain] \
                [dict get $values q_plain] [dict get $values g] [dict get $values divider] $tail $r_emitter]
    }
    puts $channel "# drive level_dbm, i1_a, i1_deg, i3_a, i3_deg (half the difference of the collector currents,"
    puts $channel "# phases against the input's fundamental)"
    foreach row $drive {
        puts $channel [format "drive %g %.9g %.6f %.9g %.6f" {*}$row]
    }
    puts $channel "# loaded code, level_dbm, swing_v, gm2_r, centre_hz (tank under drive at the code's AC centre)"
    foreach row $loaded {
        puts $channel [format "loaded %d %g %.9g %.9g %.9g" {*}$row]
    }
    puts $channel "# fundamental frequency_hz, |Z| of codes 0 to 7 in ohm (differential, trap in place)"
    set index 0
    foreach frequency [dict get $tank grid] {
        set line [format "fundamental %.9g" $frequency]
        foreach column [dict get $tank fundamental] {
            append line [format " %.9g" [lindex $column $index]]
        }
        puts $channel $line
        incr index
    }
    close $channel
}

# Run the model testbench in one simulator
proc model::simulate {simulator params checks} {
    variable root
    variable directory
    variable binary
    variable sources
    set out [file join $directory $simulator]
    file mkdir $out
    set arguments [list +PARAMS=$params +OUT=$out +CHECKS=$checks]
    set log [file join $out run.log]
    if {$simulator eq "icarus"} {
        progress "model in Icarus"
        set compiled [file join $out emmlox_model.vvp]
        set files [lmap source $sources {file join $root $source}]
        if {[catch {exec iverilog -g2012 -o $compiled {*}$files > [file join $out compile.log] 2>@1} message]} {
            fail "iverilog failed (see $out/compile.log): [lindex [split $message \n] 0]"
        }
        set command [list vvp -n $compiled {*}$arguments]
    } else {
        progress "model in Verilator"
        set program [file join $root $binary]
        if {![file executable $program]} {
            fail "$binary is missing: build it with make model"
        }
        set command [list $program {*}$arguments]
    }
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        fail "$simulator failed (see $log): [lindex [split $message \n] 0]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![string match "*maps written*" $text] || [regexp -nocase {fatal|error} $text]} {
        fail "$simulator did not finish the maps (see $log)"
    }
    return $out
}

# Read a table written by the testbench
proc model::read_rows {path} {
    if {![file readable $path]} {
        fail "$path is missing: the testbench did not write it"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    set rows [lrange $lines 1 end]
    if {[llength $rows] == 0} {
        fail "$path has no rows"
    }
    return [list $header $rows]
}

# Largest difference in dB between the two simulators' tables
proc model::compare {first second} {
    set worst 0.0
    foreach name {check.txt amplitude.txt band.txt} {
        lassign [read_rows [file join $first $name]] header rows
        lassign [read_rows [file join $second $name]] other_header other_rows
        if {$header ne $other_header || [llength $rows] != [llength $other_rows]} {
            fail "$name: Icarus and Verilator wrote different tables"
        }
        set names [regexp -all -inline {\S+} $header]
        foreach row $rows other $other_rows {
            foreach column $names value [regexp -all -inline {\S+} $row] twin [regexp -all -inline {\S+} $other] {
                if {$column in {label code regen fout_hz pin_dbm}} {
                    if {$value ne $twin} {
                        fail "$name: Icarus and Verilator differ in $column ($value against $twin)"
                    }
                } elseif {[string match *_db $column]} {
                    set worst [expr {max($worst, abs($value - $twin))}]
                } elseif {[regexp {^(a3|a1|a3_i|a3_q|a1_i|a1_q)$} $column]} {
                    if {$value > 0.0 && $twin > 0.0} {
                        set worst [expr {max($worst, abs(20.0*log10($value/$twin)))}]
                    } elseif {$value != $twin} {
                        fail "$name: $column is $value in one simulator and $twin in the other"
                    }
                }
            }
        }
    }
    return $worst
}

# Spread of the best-code gain over 26 to 30 GHz at one level
proc model::ripple {band_file level} {
    lassign [read_rows $band_file] header rows
    set gains {}
    foreach row $rows {
        lassign $row fout pin code a3 gain suppression
        if {$fout >= 26e9 - 1 && $fout <= 30e9 + 1 && abs($pin - $level) < 1e-6} {
            lappend gains $gain
        }
    }
    if {[llength $gains] < 2} {
        fail "band map has no points at $level dBm from 26 to 30 GHz"
    }
    return [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
}

# Code whose AC centre lies nearest a frequency
proc model::nearest_code {tank frequency} {
    set codes [dict get $tank codes]
    set best 0
    dict for {code values} $codes {
        if {abs([dict get $values centre] - $frequency) < abs([dict get $codes $best centre] - $frequency)} {
            set best $code
        }
    }
    return $best
}

# Check points: label, code, output frequency and level
proc model::check_points {tank} {
    variable check_fout
    variable check_level
    variable edges
    variable band_low
    variable band_high
    set codes [dict get $tank codes]

    # 28 GHz on the nearest code and on its neighbour on 28 GHz's side
    # Code 0 is the highest frequency.
    set near [nearest_code $tank $check_fout]
    set next [expr {[dict get $codes $near centre] > $check_fout ? $near + 1 : $near - 1}]
    if {$next > 7} {
        set next 6
    } elseif {$next < 0} {
        set next 1
    }
    set points [list [list at28_near $near $check_fout $check_level] [list at28_next $next $check_fout $check_level]]

    # halfway between two codes, the pair inside the band nearest each edge
    # The outer code of the pair runs, the one nearer the edge.
    foreach {edge level} $edges label {top_edge bottom_edge} {
        set best ""
        for {set code 0} {$code < 7} {incr code} {
            set middle [expr {([dict get $codes $code centre] + [dict get $codes [expr {$code + 1}] centre])/2.0}]
            if {$middle < $band_low || $middle > $band_high} {
                continue
            }
            if {$best eq "" || abs($middle - $edge) < abs($best_middle - $edge)} {
                set best $code
                set best_middle $middle
            }
        }
        if {$best eq ""} {
            fail "no two neighbouring codes have their midpoint inside the band"
        }
        set outer [expr {abs([dict get $codes $best centre] - $edge) < abs([dict get $codes [expr {$best + 1}] centre] - $edge) ? $best : $best + 1}]
        lappend points [list $label $outer $best_middle $level]
    }
    return $points
}

# Whole-core transients at the check points, both channels' 3f outputs
proc model::whole_core {points} {
    variable point_periods
    core_runs point $points
    set measured {}
    foreach point $points {
        lassign $point label code fout level
        if {[catch {harmonics::measure [expr {$fout/3.0}] $point_periods "" "" [list [path point_$label.txt]]} figures]} {
            fail "point_$label.txt: $figures"
        }
        dict set measured $label [list [dict get $figures v3_out_i_1] [dict get $figures v3_out_q_1]]
    }
    return $measured
}

proc model::main {} {
    variable directory
    variable simulator_limit_db
    set directory [environment SIGNOFF_DIR]
    cd $directory
    set corner [environment SIGNOFF_CORNER]
    progress "corner $corner in $directory"

    # block runs on the configured netlists
    set tank [tank_block]
    step_done "the tank runs"
    set drive [drive_block]
    step_done "the switched pair runs"
    set loaded [loaded_block $tank $drive]
    step_done "the tank under drive"
    set tails [tail_block]
    step_done "the gm2 tail runs"
    set params [file join $directory params.txt]
    write_params $params $tank $drive $loaded $tails
    progress "parameters written to $params"

    # check points from the AC centres
    set points [check_points $tank]
    set checks [file join $directory checks.txt]
    set channel [open $checks w]
    foreach point $points {
        puts $channel [format "%s %d %.6e %g" {*}$point]
        progress [format "check point %s: code %d at %.3f GHz and %g dBm" {*}[lrange $point 0 1] \
                [expr {[lindex $point 2]/1e9}] [lindex $point 3]]
    }
    close $channel

    # the model in both simulators
    set icarus [simulate icarus $params $checks]
    step_done "Icarus"
    set verilator [simulate verilator $params $checks]
    step_done "Verilator"
    set difference [compare $icarus $verilator]
    progress [format "Icarus and Verilator differ by %.2g dB at most" $difference]

    # the whole core at the check points
    set transistors [whole_core $points]
    step_done "the whole core runs"

    # model against transistors, worst channel at each point
    lassign [read_rows [file join $icarus check.txt]] header rows
    set names [regexp -all -inline {\S+} $header]
    set point_figures {}
    set errors {}
    foreach point $points {
        lassign $point label code fout level
        set row ""
        foreach candidate $rows {
            if {[lindex $candidate 0] eq $label} {
                set row [regexp -all -inline {\S+} $candidate]
            }
        }
        if {$row eq ""} {
            fail "check.txt has no row $label"
        }
        set model_i [lindex $row [lsearch $names a3_i]]
        set model_q [lindex $row [lsearch $names a3_q]]
        lassign [dict get $transistors $label] transistor_i transistor_q
        set error [expr {max(abs(20.0*log10($model_i/$transistor_i)), abs(20.0*log10($model_q/$transistor_q)))}]
        lappend errors $error
        lappend point_figures \
            ${label}_error_db $error \
            ${label}_model_a3_v $model_i \
            ${label}_transistor_a3_v $transistor_i \
            ${label}_code $code \
            ${label}_ghz [expr {$fout/1e9}] \
            ${label}_regen [lindex $row [lsearch $names regen]]
        progress [format "%-12s code %d  %6.3f GHz  %+5.1f dBm  model %.4f V  transistors %.4f / %.4f V  error %.2f dB" \
                $label $code [expr {$fout/1e9}] $level $model_i $transistor_i $transistor_q $error]
    }

    # band ripple, worst of three levels
    set band_file [file join $icarus band.txt]
    set ripples {}
    foreach level {-10 -5 0} {
        lappend ripples [ripple $band_file $level]
    }

    set figures [list \
        error_db [tcl::mathfunc::max {*}$errors] \
        band_ripple_db [tcl::mathfunc::max {*}$ripples] \
        band_ripple_m10dbm_db [lindex $ripples 0] \
        band_ripple_m5dbm_db [lindex $ripples 1] \
        band_ripple_0dbm_db [lindex $ripples 2] \
        {*}$point_figures \
        simulator_difference_db $difference]
    puts [harmonics::format_figures $figures]

    if {$difference > $simulator_limit_db} {
        fail [format "Icarus and Verilator differ by %.3f dB, more than %g dB" $difference $simulator_limit_db]
    }
}

if {[catch {model::main} message options]} {
    puts stderr "model: error: $message"
    exit 1
}
