# Function bench figures

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

post::guard {
    set vdd [post::environment SIGNOFF_VDD]
    set meta [post::meta]
    set fout [post::lookup $meta fout]
    set f0 [expr {$fout / 3.0}]

    # Keep the candidate with the higher 3f gain
    set best ""
    foreach code [post::lookup $meta candidates] {
        set path [post::path wave_code$code.txt]
        set figures [harmonics::measure $f0 $post::periods "" "" [list $path]]
        if {$best eq "" || [dict get $figures gain_3f_db] > [dict get $result gain_3f_db]} {
            set best $code
            set result $figures
        }
    }

    # Read the power on the hungriest code with input applied
    # A mismatch sample runs no power transient, because the power row is
    # judged on the nominal run alone, so it prints no power.
    set power_code [post::lookup $meta power_code]
    set power_figures {}
    if {![post::lookup $meta mismatch_sample]} {
        set power_path [post::path wave_code$power_code.txt]
        set power [dict get [harmonics::measure $f0 $post::periods "" $vdd [list $power_path]] power_mw]
        lappend power_figures power_mw $power
        foreach part {vcc tank trap ptat} {
            lappend power_figures power_${part}_mw [expr {$vdd * [post::mean $power_path $f0 i_$part] * 1e3}]
        }

        # Read the same power at 0 dBm, the top of the input range
        set full_path [post::path wave_full_drive.txt]
        lappend power_figures power_full_drive_mw \
            [dict get [harmonics::measure $f0 $post::periods "" $vdd [list $full_path]] power_mw]
        foreach part {vcc tank} {
            lappend power_figures power_full_drive_${part}_mw [expr {$vdd * [post::mean $full_path $f0 i_$part] * 1e3}]
        }
    }

    # Measure the phase error at -10 dBm near 30 GHz
    set edge [harmonics::measure [post::lookup $meta edge_fdrive] $post::periods "" "" \
            [list [post::path wave_edge.txt]]]
    set between [harmonics::measure [post::lookup $meta between_fdrive] $post::periods "" "" \
            [list [post::path wave_between.txt]]]
    set phase_28 [dict get $result phase_error_deg]
    set phase_edge [dict get $edge phase_error_deg]
    set phase_between [dict get $between phase_error_deg]
    set between_ghz [expr {3.0 * [post::lookup $meta between_fdrive] / 1e9}]

    set figures [list \
        gain_3f_db [dict get $result gain_3f_db] \
        phase_error_deg [expr {max($phase_28, $phase_edge, $phase_between)}] \
        band_code $best \
        suppression_db [dict get $result suppression_db] \
        q_eff_small_signal [post::lookup $meta q_code$best] \
        vbc_max_v [post::lookup $meta vbc_code$best] \
        phase_error_28ghz_deg $phase_28 \
        phase_error_edge_deg $phase_edge \
        phase_error_between_deg $phase_between \
        edge_code [post::lookup $meta edge_code] \
        between_ghz $between_ghz \
        power_code $power_code \
        {*}$power_figures]
    post::report $figures
}
