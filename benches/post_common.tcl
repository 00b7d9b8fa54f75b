# Shared steps of the bench post scripts

source [file join [file dirname [file normalize [info script]]] .. tools harmonics.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools specrows.tcl]
set harmonics::verbose 0

namespace eval post {
    variable directory ""
    variable periods 6
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits signoff/emmlox.limits.toml
}

# Stop with one message and no figure
proc post::fail {message} {
    puts stderr "post: error: $message"
    exit 1
}

# Run a body, turning any error into a failure
proc post::guard {body} {
    if {[catch {uplevel 1 $body} message]} {
        fail $message
    }
}

proc post::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

proc post::path {name} {
    variable directory
    if {$directory eq ""} {
        set directory [environment SIGNOFF_DIR]
    }
    set path [file join $directory $name]
    if {![file readable $path]} {
        fail "$path is missing: the deck did not write it"
    }
    return $path
}

# Read the deck's name = value lines
proc post::meta {} {
    set channel [open [path meta.txt]]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([-\w]+)\s*=\s*(.*\S)\s*$} $line -> name value]} {
            close $channel
            fail "meta.txt: cannot read the line \"$line\""
        }
        dict set values $name $value
    }
    close $channel
    return $values
}

proc post::lookup {values name} {
    if {![dict exists $values $name]} {
        fail "meta.txt has no $name"
    }
    return [dict get $values $name]
}

# Read one bound of a locked row
proc post::limit {row key} {
    variable root
    variable limits
    foreach entry [specrows::read $limits $root] {
        if {[dict get $entry name] eq $row} {
            if {![dict exists $entry $key]} {
                fail "row $row in $limits has no $key"
            }
            return [dict get $entry $key]
        }
    }
    fail "$limits has no row $row"
}

# Mean of one column over the measured window
proc post::mean {path f0 name} {
    variable periods
    set wave [harmonics::read_waveform $path]
    set window [harmonics::window $wave $f0 $periods]
    return [dict get [harmonics::analyze $wave $window $name] mean]
}

# Print every figure at once
proc post::report {figures} {
    set text [harmonics::format_figures $figures]
    puts $text
}
