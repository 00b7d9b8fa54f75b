# Emmlox bias block layout

# Sourced by emmlox_core.tcl, whose device, track and spine procedures it
# uses. Rows are centred on x = 0 with the I side's devices on the left and
# the Q side's on the right, and every net that reaches more than one
# channel takes a spine on the left edge, the right edge or both.

# parameters of circuits/he_bias.spice
# Each value is that of the .param of the same name, and the sizes below
# follow the schematic's expressions, so a retune is made here alone. The
# check under the list stops the drawing when the two disagree.
set bias_parameters {
    tail1 5.55e-3
    tail2_base 1.07e-3 tail2_step0 0.143e-3 tail2_step1 0.286e-3 tail2_step2 0.75e-3
    tail2_ptat_share 0.68
    ptat_rail 10.4e-6 flat_rail 22.1e-6 flat_ptat_share 0.54
    w_unit 2e-6 l_unit 1e-6
    w_sink 2.5e-6 l_sink 0.3e-6
    gain1 163 gain2 38 gain2_step 36.7
}

# compare with the schematic
proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $text -> number suffix]} {return {}}
    if {$suffix eq ""} {return $number}
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

set file [open [file join $root circuits he_bias.spice]]
set checked {}
foreach line [split [read $file] \n] {
    if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} continue
    foreach assignment [regexp -all -inline {\S+} $assignments] {
        lassign [split $assignment =] name value
        if {![dict exists $bias_parameters $name]} continue
        set drawn [dict get $bias_parameters $name]
        set number [spice_number $value]
        if {$number eq "" || abs($number - $drawn) > 1e-9 * abs($drawn)} {
            error "he_bias: $name is $value in the schematic and $drawn in the layout"
        }
        dict set checked $name 1
    }
}
close $file
foreach name [dict keys $bias_parameters] {
    if {![dict exists $checked $name]} {error "he_bias: no .param $name in circuits/he_bias.spice"}
}
dict with bias_parameters {}

# sizes in um
proc um {metres} {return [expr {$metres * 1e6}]}
set feed2 [expr {$tail2_base / $gain2}]
set feed2_flat [expr {$feed2 * (1 - $tail2_ptat_share) / (1 - $flat_ptat_share)}]
set feed2_ptat [expr {$feed2 - $feed2_flat}]
set w_feed1 [um [expr {5 * $w_unit * $tail1 / $gain1 / $flat_rail}]]
set w_feed2_flat [um [expr {5 * $w_unit * $feed2_flat / $flat_rail}]]
set w_feed2_ptat [um [expr {5 * $w_unit * $feed2_ptat / $ptat_rail}]]
foreach bit {0 1 2} {
    set w_leg$bit [um [expr {5 * $w_unit * [set tail2_step$bit] / $gain2_step / $flat_rail}]]
}
set w_master2 [um [expr {2 * $w_sink}]]
set w_diode [um [expr {5 * $w_unit}]]
set w_unit [um $w_unit]
set l_unit [um $l_unit]
set w_sink [um $w_sink]
set l_sink [um $l_sink]

# items

# An item is {kind name size pins}, pins being {pin net} pairs; the
# procedures below give each kind its size and draw it at its lower left.
proc item_size {item} {
    global def_cache
    lassign $item kind name size
    switch $kind {
        nmos - pmos {
            lassign $size w l nf
            set parameters [list w [format %.2f [expr {double($w) / $nf}]] l $l nf $nf {*}$::mos_style]
            set def [device_def sg13_lv_$kind $parameters]
            set pins [cell_pins $def]
            set width [expr {2 * abs([lindex [lsearch -inline -index 0 $pins RING] 1])}]
            set top [lindex [lsearch -inline -index 0 $pins TOP] 2]
            return [list $width [expr {2 * $top + 0.8}]]
        }
        rppd {
            lassign $size w l
            return [list [expr {$w + 2.0}] [expr {$l + 2.0}]]
        }
        npn {return {6.7 7.1}}
        mim {return [list [expr {$size + 2.4}] [expr {$size + 6.6}]]}
    }
}


proc item_draw {item x y below above} {
    lassign $item kind name size pins
    lassign [item_size $item] width height
    set cx [expr {$x + $width / 2.0}]
    switch $kind {
        nmos - pmos {
            lassign $size w l nf
            mos $name sg13_lv_$kind [list w $w l $l] $nf $cx [expr {$y + $height / 2.0 - 0.4}] 0
        }
        rppd {
            lassign $size w l
            rppd $name [list w $w l $l] $cx [expr {$y + $height / 2.0}] 0
        }
        npn {npn $name $cx [expr {$y + 3.33}] 0 -0.5}
        mim {mim $name $size $cx [expr {$y + 2.4}] 1 -1 1}
    }
    foreach {pin net} $pins {
        set side [expr {$pin in {G R1 C C1} ? $above : $below}]
        connect $name $pin $net $side
    }
}

proc nmos {name w l nf d g s} {return [list nmos $name [list $w $l $nf] [list D $d G $g S $s RING gnd]]}
proc pmos {name w l nf d g s {b vcc}} {return [list pmos $name [list $w $l $nf] [list D $d G $g S $s RING $b]]}
proc res {name w l a b} {return [list rppd $name [list $w $l] [list R1 $a R2 $b]]}
proc cap {name side top bottom} {return [list mim $name $side [list C1 $top C2 $bottom]]}
proc bjt {name c b e} {return [list npn $name {} [list C $c B $b E $e]]}

# A long resistor is drawn as segments in series, which the match merges.
# The generator drew 33.5 um segments as 33 um, so lengths stay whole.
proc res_chain {name w lengths a b} {
    set items {}
    set from $a
    set count [llength $lengths]
    foreach l $lengths i [lsearch -all $lengths *] {
        set to [expr {$i == $count - 1 ? $b : "${name}_$i"}]
        if {$i % 2} {
            lappend items [res $name$i $w $l $from $to]
        } else {
            lappend items [res $name$i $w $l $to $from]
        }
        set from $to
    }
    return $items
}

# A wide device is drawn as pieces side by side.
proc pieces {kind name w l nf count args} {
    set items {}
    for {set i 0} {$i < $count} {incr i} {
        lappend items [$kind $name$i [expr {double($w) / $count}] $l [expr {$nf / $count}] {*}$args]
    }
    return $items
}

# rows, from the bottom up
# The tail sinks are drawn beside their pairs in the channels.
set bias_rows [list \
    [list \
        [nmos master1 $w_sink $l_sink 1 master1_drain tail1_gate gnd] \
        [nmos master1_shift 200 $l_sink 20 tail1_gate tail1_gate master1_drain] \
        [nmos master2_shift 200 $l_sink 20 tail2_gate tail2_gate master2_drain] \
        [nmos master2 $w_master2 $l_sink 2 master2_drain tail2_gate gnd]] \
    [list \
        [nmos ptat_master 10 1 5 iptat iptat vref] \
        [nmos ptat_copy 2.2 1 1 ptat_drain iptat vref] \
        [nmos flat_ptat 2.4 1 1 flat_base iptat vref] \
        [nmos ptat_switch 4 0.13 1 ptat_drain en ptat_rail] \
        [nmos flat_gm 1 2 1 flat_rail flat_gate gnd] \
        [nmos leg0_switch 2 0.13 1 leg0 band0 legs] \
        [nmos leg1_switch 2 0.13 1 leg1 band1 legs] \
        [nmos leg2_switch 2 0.13 1 leg2 band2 legs] \
        [nmos qe_legs_switch 4 0.13 1 legs qe_en master2_drain] \
        [nmos qe_switch 10 0.13 2 feed2 qe_en tail2_gate] \
        [nmos ota_diode 2 2 1 ota_mirror ota_mirror gnd] \
        [nmos ota_out 2 2 1 shunt_gate ota_mirror gnd] \
        [nmos shunt 4 0.5 2 vb1 shunt_gate gnd]] \
    [concat \
        [list [pmos ptat_diode $w_diode $l_unit 5 ptat_rail ptat_rail vcc] \
              [pmos flat_diode $w_diode $l_unit 5 flat_rail flat_rail vcc] \
              [pmos flat_off 0.5 0.13 1 flat_rail en vcc] \
              [pmos flat_drive $w_diode $l_unit 5 flat_base flat_rail vcc] \
              [pmos feed1 $w_feed1 $l_unit 10 tail1_gate flat_rail vcc] \
              [pmos feed2_flat $w_feed2_flat $l_unit 7 feed2 flat_rail vcc] \
              [pmos feed2_ptat $w_feed2_ptat $l_unit 3 feed2 ptat_rail vcc] \
              [pmos leg0 $w_leg0 $l_unit 1 leg0 flat_rail vcc] \
              [pmos leg1 $w_leg1 $l_unit 2 leg1 flat_rail vcc] \
              [pmos leg2 $w_leg2 $l_unit 4 leg2 flat_rail vcc] \
              [pmos ota_tail $w_diode $l_unit 5 ota_tail ptat_rail vcc] \
              [pmos ota_sense 4 1 2 ota_mirror replica_sense ota_tail ota_tail] \
              [pmos ota_ref 4 1 2 shunt_gate vref ota_tail ota_tail]] \
        [pieces pmos supply1 150 $l_unit 50 2 vb1 ptat_rail vcc]] \
    [concat \
        [list [res gate1_i_res 0.5 9.6 tail1_gate gate1_i] \
              [res gate2_i_res 0.5 9.6 tail2_gate gate2_i] \
              [bjt flat_q flat_collector flat_base gnd] \
              [bjt replica vb1 vb1 replica_emitter] \
              [res vref_res 1 18.2 vref gnd] \
              [res flat_probe 1 3.8 flat_collector flat_gate] \
              [res flat_null 1 19 flat_null flat_collector] \
              [res replica_probe 1 3.8 replica_emitter replica_sense] \
              [res vb2_res 1 7.7 vb1 vb2]] \
        [res_chain flat_load 0.5 {34 33 34 33} en flat_collector] \
        [res_chain flat_res 0.5 {35 35 35 35} flat_base gnd] \
        [res_chain replica_res 0.5 {16.35 16.35} replica_emitter gnd] \
        [list [res gate2_q_res 0.5 9.6 tail2_gate gate2_q] \
              [res gate1_q_res 0.5 9.6 tail1_gate gate1_q]]] \
    [list \
        [cap gate1_i_cap 64 gate1_i gnd] \
        [cap gate2_i_cap 18 gate2_i gnd] \
        [cap flat_comp 26 flat_base flat_null] \
        [cap vb1_cap 51.6 vb1 gnd] \
        [cap shunt_comp 32 shunt_gate vb1] \
        [cap vb2_cap 36.5 vb2 gnd] \
        [cap gate2_q_cap 18 gate2_q gnd] \
        [cap gate1_q_cap 64 gate1_q gnd]] \
]

# nets that leave the block, and the side of their spines
set bias_left {gate1_i gate2_i}
set bias_right {gate1_q gate2_q}
set bias_both {vb1 vb2 band0 band1 band2 vcc gnd en qe_en iptat}

# Count each channel's nets, so that every channel is just tall enough.
proc bias_layout {rows gap} {
    global bias_left bias_right bias_both spine_pitch
    set count [llength $rows]
    set used {}
    for {set c 0} {$c <= $count} {incr c} {dict set used $c {}}
    set widths {}
    set heights {}
    set r 0
    foreach row $rows {
        set width [expr {-$gap}]
        set height 0
        foreach item $row {
            lassign [item_size $item] w h
            set width [expr {$width + $w + $gap}]
            set height [expr {max($height, $h)}]
            foreach {pin net} [lindex $item 3] {
                set c [expr {$pin in {G R1 C C1} ? $r + 1 : $r}]
                if {$net ni [dict get $used $c]} {dict lappend used $c $net}
            }
        }
        lappend widths $width
        lappend heights $height
        incr r
    }

    # nets in two channels or more, or leaving the block, take spines
    set seen {}
    dict for {c nets} $used {foreach net $nets {dict incr seen $net}}
    set half [expr {[tcl::mathfunc::max {*}$widths] / 2.0 + 2.0}]
    # The nets that leave take mirrored places on the two sides, the
    # block's own nets go outside them on the right.
    set left [concat $bias_left $bias_both]
    set right [concat $bias_right $bias_both]
    dict for {net times} $seen {
        if {$times > 1 && $net ni $left && $net ni $right} {lappend right $net}
    }

    # channels and rows from the bottom up
    set y 0.0
    set row_y {}
    for {set c 0} {$c <= $count} {incr c} {
        set tracks [llength [dict get $used $c]]
        set height [expr {0.6 * $tracks + 1.0}]
        channel bias$c [expr {$y + 0.5}] [expr {$y + $height - 0.5}]
        set y [expr {$y + $height}]
        if {$c < $count} {
            lappend row_y $y
            set y [expr {$y + [lindex $heights $c] + 0.5}]
        }
    }
    set top $y

    set r 0
    foreach row $rows {
        set x [expr {-[lindex $widths $r] / 2.0}]
        foreach item $row {
            item_draw $item $x [lindex $row_y $r] bias$r bias[expr {$r + 1}]
            set x [expr {$x + [lindex [item_size $item] 0] + $gap}]
        }
        incr r
    }

    # spines, the outermost first for the nets that leave
    set x [expr {-$half}]
    foreach net $left {
        spine $net $x 0 $top
        set x [expr {$x - $spine_pitch}]
    }
    set left_edge [expr {$x + $spine_pitch}]
    set x $half
    foreach net $right {
        spine $net $x 0 $top
        set x [expr {$x + $spine_pitch}]
    }
    return [list $left_edge [expr {$x - $spine_pitch}] $top $left $right]
}
