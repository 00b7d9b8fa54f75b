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
        set figures [harmonics::measure $f0 $post::periods "" $vdd [list $path]]
        if {$best eq "" || [dict get $figures gain_3f_db] > [dict get $result gain_3f_db]} {
            set best $code
            set result $figures
        }
    }
    set path [post::path wave_code$best.txt]

    # Power at the chosen code, and at the hungriest code
    # Only the gm2 tail legs move with the code, so the DC difference between
    # codes is added to the transient figure.
    set power [dict get $result power_mw]
    set chosen [post::lookup $meta idc_code$best]
    set largest [tcl::mathfunc::max {*}[lmap code {0 1 2 3 4 5 6 7} {post::lookup $meta idc_code$code}]]
    set power_all [expr {$power + $vdd * ($largest - $chosen) * 1e3}]

    # Phase error at the code nearest 30 GHz and -10 dBm
    set edge_drive [post::lookup $meta edge_fdrive]
    set edge [harmonics::measure $edge_drive $post::periods "" "" [list [post::path wave_edge.txt]]]
    set phase_28 [dict get $result phase_error_deg]
    set phase_30 [dict get $edge phase_error_deg]

    set figures [list \
        gain_3f_db [dict get $result gain_3f_db] \
        power_mw $power_all \
        phase_error_deg [expr {max($phase_28, $phase_30)}] \
        band_code $best \
        suppression_db [dict get $result suppression_db] \
        q_eff_small_signal [post::lookup $meta q_code$best] \
        vbc_max_v [post::lookup $meta vbc_code$best] \
        phase_error_28ghz_deg $phase_28 \
        phase_error_edge_deg $phase_30 \
        edge_code [post::lookup $meta edge_code] \
        power_code_mw $power \
        power_vcc_mw [expr {$vdd * [post::mean $path $f0 i_vcc] * 1e3}] \
        power_tank_mw [expr {$vdd * [post::mean $path $f0 i_tank] * 1e3}] \
        power_ptat_mw [expr {$vdd * [post::mean $path $f0 i_ptat] * 1e3}]]
    post::report $figures
}
