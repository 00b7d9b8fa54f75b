# Run every test file

package require Tcl 8.6

set test_directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -nocomplain -directory $test_directory *.test]] {
    puts "== [file tail $path]"
    flush stdout

    # Run each file in its own interpreter and echo its report
    set summary ""
    set pipe [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total file_passed skipped file_failed]} {
            set summary [list $file_passed $file_failed]
        }
    }
    set status [catch {close $pipe}]

    # Count a file that stops early as one failure
    if {$summary eq ""} {
        puts "== [file tail $path] ended without a tcltest summary"
        lappend broken [file tail $path]
        incr failed
        continue
    }
    lassign $summary file_passed file_failed
    incr passed $file_passed
    incr failed $file_failed
    if {$status && $file_failed == 0} {
        puts "== [file tail $path] exited with an error"
        lappend broken [file tail $path]
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "== no test files found in $test_directory"
    incr failed
}
puts "all: $passed passed, $failed failed"
exit [expr {$failed > 0}]
