# Ring-down bench figures

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

post::guard {
    # The drive starts to fall at 2 ns
    set figures [harmonics::settle [post::path wave.txt] {out_i out_q} 2e-9 1e-3]
    post::report $figures
}
