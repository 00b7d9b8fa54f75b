# Band bench figures

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

post::guard {
    set f0 [expr {[post::environment SIGNOFF_FOUT] / 3.0}]
    set meta [post::meta]

    set best [post::lookup $meta band_code]
    set paths [lmap level {-10 -5 0} {post::path wave_level$level.txt}]
    set result [harmonics::measure $f0 $post::periods "" "" $paths]

    set figures [list \
        gain_3f_db [dict get $result gain_3f_db] \
        suppression_db [dict get $result suppression_db] \
        flatness_db [dict get $result flatness_db] \
        band_code $best \
        phase_error_deg [dict get $result phase_error_deg] \
        vbc_max_v [post::lookup $meta vbc_level0]]
    foreach name {gain_3f_db suppression_db v3_out_i v3_out_q} {
        foreach index {1 2 3} level {m10dbm m5dbm 0dbm} {
            lappend figures ${name}_$level [dict get $result ${name}_$index]
        }
    }
    post::report $figures
}
