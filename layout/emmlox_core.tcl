# Emmlox core layout

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file delete -force [file join $build cells]
file mkdir [file join $build cells]
cd [file join $build cells]

# sizes from circuits/he_*.spice, in um
set coupling_side 36.5
set termination {w 10 l 1.65}
set gm1_per_side 8
set gm2_per_side 4
set divider_top_side 8
set divider_bottom_side 4
set regen_feed {w 0.5 l 19}
set fixed_side 3.6
set branch_sides {11.49 16.0 22.7}
set switch_widths {256 512 1024}
set switch_fingers {64 128 256}
set switch_length 0.13
set sink_finger {w 2.5 l 0.3}
set sink_fingers {160 70}
set bank_feed {w 0.5 l 19}
set half_pmos {w 0.5 l 0.13}
set half_nmos {w 0.25 l 0.13}
set trap_side 55.2
set trap_per_side 2

# place device

# The generators leave their port labels in the cell, and Magic in batch has
# no window to query them, so each generated cell is saved and its labels read.
proc cell_pins {def} {
    global pin_cache
    if {[info exists pin_cache($def)]} {return $pin_cache($def)}
    writeall force $def
    set text [read [set file [open $def.mag]]]
    close $file
    set grid 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {set grid [expr {0.01 * $num / $den}]}
    set pins {}
    foreach {- layer x y name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
        lappend pins [list $name [expr {$x * $grid}] [expr {$y * $grid}] $layer]
    }
    if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
        lappend pins [list RING [expr {$x1 * $grid}] [expr {($y1 + $y2) * $grid / 2}] ring]
        lappend pins [list TOP 0 [expr {$y2 * $grid}] ring]
    }
    set pin_cache($def) $pins
    return $pins
}

proc orient_point {orient x y} {
    switch -- $orient {
        h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        default {return [list $x $y]}
    }
}

# generate a device cell once and give its name
proc device_def {kind parameters} {
    global def_cache current
    set key "$kind $parameters"
    if {![info exists def_cache($key)]} {
        load scratch -silent
        box 0 0 0 0
        magic::gencell sg13g2::$kind gen[array size def_cache] {*}$parameters
        select cell gen[array size def_cache]
        set def_cache($key) [lindex [what -list] 2 0 1]
        load $current -silent
    }
    return $def_cache($key)
}

proc device {name kind parameters x y {orient 0}} {
    global device_at device_pins
    set def [device_def $kind $parameters]
    place $name $def $x $y $orient
    set device_pins($name) {}
    set pins [cell_pins $def]
    # The generator labels every diffusion contact but the last one.
    if {[dict exists $parameters nf] && [dict get $parameters nf] > 1} {
        set contacts [lsearch -all -inline -regexp $pins {^[DS]\d}]
        lassign [lindex $contacts end] last_name last_x last_y layer
        set pitch [expr {$last_x - [lindex $contacts end-1 1]}]
        lappend pins [list [expr {[string match D* $last_name] ? "S" : "D"}] [expr {$last_x + $pitch}] $last_y $layer]
    }
    # The gate leaves on Metal1 through the open top side of the guard ring,
    # clear of the Metal2 on the diffusion contacts.
    if {[lsearch -index 0 $pins G] >= 0} {
        set gate [lindex [lsort -real -decreasing -index 2 [lsearch -all -inline -index 0 $pins G]] 0]
        set top [lindex [lsearch -inline -index 0 $pins TOP] 2]
        lassign $gate - gx gy
        lassign [orient_point $orient $gx $gy] x1 y1
        lassign [orient_point $orient $gx [expr {$top + 0.6}]] x2 y2
        paint_box metal1 [expr {$x + $x1 - 0.1}] [expr {$y + $y1}] [expr {$x + $x2 + 0.1}] [expr {$y + $y2}]
        # A single finger keeps a lone, unlabelled bottom gate contact, whose
        # Metal1 is under the minimum area (M1.d) unless it is grown.
        if {[dict get $parameters nf] == 1} {
            set gy [expr {-$gy}]
            lassign [orient_point $orient [expr {$gx - 0.255}] [expr {$gy - 0.1}]] x1 y1
            lassign [orient_point $orient [expr {$gx + 0.255}] [expr {$gy + 0.08}]] x2 y2
            paint_box metal1 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        }
        set pins [lsearch -all -inline -not -index 0 $pins G]
        lappend pins [list G $gx [expr {$top + 0.6}] ring]
    }
    foreach pin $pins {
        lassign $pin pin_name px py layer
        regsub {^([DSR])\d+$} $pin_name {\1} pin_name
        if {$pin_name eq "R"} {set pin_name [lindex $pin 0]}
        lassign [orient_point $orient $px $py] px py
        lappend device_pins($name) [list $pin_name [expr {$x + $px}] [expr {$y + $py}] $layer]
    }
}

proc place {name def x y {orient 0}} {
    box values $x $y $x $y
    if {$orient eq "0"} {getcell $def child 0 0} else {getcell $def $orient child 0 0}
    identify $name
}

# The kit npn13G2 has its own labels only as comments: collector bar above,
# base bar below, emitter on Metal2 in the middle. The collector may be
# taken off the bar away from its centre.
proc npn {name x y {orient 0} {collector_x 0}} {
    global device_pins
    place $name npn13G2 $x $y $orient
    set device_pins($name) {}
    foreach {pin px py layer} [list C $collector_x 1.13 metal1 B -0.6 -1.14 metal1 E 0 0 metal2] {
        lassign [orient_point $orient $px $py] px py
        lappend device_pins($name) [list $pin [expr {$x + $px}] [expr {$y + $py}] $layer]
    }
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from Metal2 up to a layer at one point.
proc stack {x y top} {
    square via2 $x $y 0.4
    if {$top in {metal4 metal5 metal6 metal7}} {square via3 $x $y 0.4}
    if {$top in {metal5 metal6 metal7}} {square via4 $x $y 0.4}
    if {$top in {metal6 metal7}} {square metal5 $x $y 1.0; square via5 $x $y 0.7; square metal6 $x $y 2.0}
    if {$top eq "metal7"} {square via6 $x $y 2.0; square metal7 $x $y 2.4}
}

# MIM plates
# A tab leaves each plate towards side (1 up, -1 down) and ends in a via
# stack to Metal2: the bottom plate on Metal5 at the left end, the top plate
# on TopMetal1 at the right end, or the other way round with swap. Via4
# keeps 0.81 um from the MIM (MIM.i).
proc cap_pins {name w l side_bottom side_top {swap 0}} {
    global device_pins
    set pins {}
    foreach pin $device_pins($name) {
        lassign $pin pin_name x y
        if {$pin_name eq "C1"} {set cx $x; set cy $y}
    }
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    set sign [expr {$swap ? -1 : 1}]
    set bottom_offset [expr {$half_w - 0.8}]
    set top_offset [expr {$half_w - 1.2}]
    # On a plate under 4 um the two stacks would overlap on Metal5, so they
    # are set 2 um apart, about the plate's centre.
    if {$w < 4.0} {
        set bottom_offset 1.0
        set top_offset 1.0
    }
    set bx [expr {$cx - $sign * $bottom_offset}]
    set by [expr {$cy + $side_bottom * ($half_l + 1.8)}]
    paint_box metal5 [expr {$bx - 0.5}] [expr {$cy + $side_bottom * $half_l}] [expr {$bx + 0.5}] [expr {$by + $side_bottom * 0.5}]
    stack $bx $by metal5
    lappend pins [list C2 $bx $by metal2]
    set tx [expr {$cx + $sign * $top_offset}]
    set ty [expr {$cy + $side_top * ($half_l + 2.6)}]
    paint_box metal6 [expr {$tx - 1.0}] [expr {$cy + $side_top * ($half_l - 1.5)}] [expr {$tx + 1.0}] $ty
    stack $tx $ty metal6
    lappend pins [list C1 $tx $ty metal2]
    set device_pins($name) $pins
}

# tracks

# Every net is wired on the same scheme: a Metal2 stub runs straight up or
# down from a device pin to the net's own Metal3 track in a channel between
# rows, and a Metal4 spine joins a net's tracks in several channels. A
# channel fills from y0 up, or from y1 down with from = -1, so that a
# mirrored half can keep its tracks in the mirrored order.
proc channel {name y0 y1 {pitch 0.6} {width 0.3} {nets {}} {from 1}} {
    global channels
    set channels($name) [list $y0 $y1 $nets $pitch $width $from]
}

proc track_y {channel net} {
    global channels
    lassign $channels($channel) y0 y1 nets pitch width from
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        set index [llength $nets]
        lappend nets $net
        set channels($channel) [list $y0 $y1 $nets $pitch $width $from]
    }
    if {$pitch * ($index + 1) > $y1 - $y0 + 0.001} {error "channel $channel is full at net $net"}
    if {$from < 0} {return [expr {$y1 - $pitch * ($index + 0.5)}]}
    return [expr {$y0 + $pitch * ($index + 0.5)}]
}

# A Metal4 link at x joins a net's tracks in the channels given, without
# the net's spines, whose tracks reach every spine.
proc link {net x channels} {
    global track_x
    set ys {}
    foreach channel $channels {
        set ty [track_y $channel $net]
        lappend track_x($channel,$net) $x
        square via3 $x $ty 0.4
        lappend ys $ty
    }
    paint_box metal4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

proc connect {name pin_name net channel} {
    global device_pins stubs track_x
    set found 0
    foreach pin $device_pins($name) {
        lassign $pin this x y layer
        if {$this ne $pin_name} continue
        incr found
        set ty [track_y $channel $net]
        set down [expr {$ty < $y ? 1 : -1}]
        # Via1 onto Metal1 pins: the Metal2 pad is wide so that its sides are
        # the endcaps, and a narrow guard ring line gets its own Metal1 pad.
        if {$layer ni {metal2 ndiffc pdiffc polycont}} {
            if {$layer eq "ring"} {paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]}
            paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
            square via1 $x $y 0.22
        }
        set y_end [expr {$ty - $down * 0.15}]
        set via 1
        foreach stub $stubs {
            lassign $stub sx sy0 sy1 snet owner sty
            # A close stub of the same net is joined to this one, so that
            # no notch or second via is left between them.
            if {$snet eq $net && abs($sx - $x) < 0.41 && abs($sx - $x) > 0.001 && min($y, $y_end) < $sy1 && max($y, $y_end) > $sy0} {
                paint_box metal2 [expr {min($sx, $x) - 0.1}] [expr {max(min($y, $y_end), $sy0)}] [expr {max($sx, $x) + 0.1}] [expr {min(max($y, $y_end), $sy1)}]
                if {abs($sty - $ty) < 0.001} {set via 0}
            }
        }
        foreach stub $stubs {
            lassign $stub sx sy0 sy1 snet owner
            if {$snet ne $net && abs($sx - $x) < 0.41 && min($y, $y_end) < $sy1 + 0.21 && max($y, $y_end) > $sy0 - 0.21} {
                lappend ::conflicts "stub of $name $pin_name ($net) at $x meets the stub of $owner ($snet)"
            }
        }
        lappend stubs [list $x [expr {min($y, $y_end)}] [expr {max($y, $y_end)}] $net "$name $pin_name" $ty]
        paint_box metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_end
        if {$via} {square via2 $x $ty 0.2}
        lappend track_x($channel,$net) $x
    }
    if {!$found} {error "$name has no pin $pin_name"}
}

proc spine {net x {y_from {}} {y_to {}}} {
    global spines
    lappend spines($net) [list $x $y_from $y_to]
}

proc draw_tracks {} {
    global track_x spines channels
    set spine_y {}
    foreach key [array names track_x] {
        lassign [split $key ,] channel net
        set ty [track_y $channel $net]
        set xs $track_x($key)
        if {[info exists spines($net)]} {
            foreach one $spines($net) {
                set sx [lindex $one 0]
                lappend xs $sx
                square via3 $sx $ty 0.4
            }
            dict lappend spine_y $net $ty
        }
        set half [expr {[lindex $channels($channel) 4] / 2.0}]
        paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $half}]
    }
    foreach net [array names spines] {
        foreach one $spines($net) {
            lassign $one sx y_from y_to
            set ys [expr {[dict exists $spine_y $net] ? [dict get $spine_y $net] : {}}]
            if {$y_from ne ""} {lappend ys $y_from}
            if {$y_to ne ""} {lappend ys $y_to}
            paint_box metal4 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        }
    }
    if {[llength $::conflicts]} {error [join $::conflicts \n]}
    array unset track_x
    array unset spines
    set ::stubs {}
}

proc start_cell {name} {
    global current stubs conflicts
    set current $name
    set stubs {}
    set conflicts {}
    load $name -silent
}

# kit npn13G2
gds readonly true
gds read [file join $pdk ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]


# MOS with a guard ring open at the top for the gate, every gate joined
set mos_style {conn_gates 1 topc 1 botc 1 viagate 0 guard 1 gtc 0 full_metal 0}

proc mos {name kind size fingers x y orient {style {}}} {
    global mos_style
    set w [format %.2f [expr {double([dict get $size w]) / $fingers}]]
    device $name $kind [list w $w l [dict get $size l] nf $fingers {*}$mos_style {*}$style] $x $y $orient
    # A finger under 0.3 um leaves its diffusion contacts' Metal1 under the
    # minimum area (M1.d). The gate contacts above and below leave no room,
    # so the pads grow sideways, 0.18 um apart over the gate, and the guard
    # ring is taken 0.5 um off its middle to keep its pad clear of them.
    if {$w < 0.3} {
        set pins {}
        foreach pin $::device_pins($name) {
            lassign $pin pin_name px py layer
            if {$pin_name in {D S}} {
                set out [expr {$px < $x ? -1 : 1}]
                paint_box metal1 [expr {$px + $out * 0.25}] [expr {$py - 0.105}] [expr {$px - $out * 0.195}] [expr {$py + 0.105}]
            }
            if {$pin_name eq "RING"} {
                lassign [orient_point $orient 0 0.5] - shift
                set py [expr {$py + $shift}]
            }
            lappend pins [list $pin_name $px $py $layer]
        }
        set ::device_pins($name) $pins
    }
}

proc mos_width {size fingers} {
    return [expr {$fingers * ([dict get $size l] + 0.38) + 3.0}]
}

# rppd without a guard ring, whose short sides the kit's deck refuses as contact bars
proc rppd {name size x y orient} {
    device $name rppd [list {*}$size bar 0 guard 0] $x $y $orient
}

# Place a MIM by its edge nearest the tank (y_near) on the side s.
proc mim {name side x y_near s pin_bottom pin_top {swap 0}} {
    set y [expr {$s * ($y_near + $side / 2.0)}]
    device $name cap_cmim [list w $side l $side wmax 75 lmax 75] $x $y
    cap_pins $name $side $side [expr {$s * $pin_bottom}] [expr {$s * $pin_top}] $swap
}

# tank and trap block

# The tank nodes run on TopMetal2 from the outer edge to the core. The trap
# capacitors lie under the buses, so that a bus over its own top plates adds
# no substrate capacitance there, and stacks at a few places join the buses
# to the Metal3 tank tracks.
# The buses keep 8 um apart and the tank tracks 4 um, because the coupling
# between out_p and out_n loads each node twice in the differential mode.
set bus_inner 4.0
set bus_outer 8.0
set tank_track 3.0
set row2 8.4
# The tank row sits as close to the tank tracks as the bus over the gm
# devices and the capacitors' pin stacks allow, to keep the stubs short.
set npn_y 9.5
set mim_y 7.5
set npn_pitch 8.0
set mim_gap 3.5
set pin_width 8.0
set trap_gap 4.0
set trap_x0 12.0
set core_x [expr {$trap_x0 + $trap_per_side * ($trap_side + $trap_gap) + 2.0}]
# The tank tracks cross between the gm1 and the gm2 devices, and the buses
# reach a little past the crossing, where stacks join them to the tracks.
set cross [expr {$core_x + 4.0 + ($gm1_per_side - 0.5) * $npn_pitch}]
set bus_end [expr {$cross + 16.0}]

proc tank_stack {x s} {
    global bus_inner bus_outer tank_track
    set yt [expr {$s * $tank_track}]
    set yb [expr {$s * ($bus_inner + $bus_outer) / 2.0}]
    square via3 $x $yt 0.4
    paint_box metal4 [expr {$x - 0.3}] [expr {$yt - $s * 0.5}] [expr {$x + 0.3}] [expr {$yb + $s * 0.5}]
    square via4 $x $yb 0.4
    square metal5 $x $yb 1.0
    square via5 $x $yb 0.7
    square metal6 $x $yb 2.4
    square via6 $x $yb 2.0
}

proc trap_block {s} {
    global bus_inner bus_outer pin_width trap_gap trap_x0 trap_side trap_per_side bus_end
    set y_bus0 [expr {$s * $bus_inner}]
    set y_bus1 [expr {$s * $bus_outer}]
    paint_box metal7 0 $y_bus0 $bus_end $y_bus1
    set near $bus_inner
    set far [expr {$near + $trap_side}]
    for {set i 0} {$i < $trap_per_side} {incr i} {
        set x0 [expr {$trap_x0 + $i * ($trap_side + $trap_gap)}]
        set xc [expr {$x0 + $trap_side / 2.0}]
        set name [expr {$s > 0 ? "trap_p$i" : "trap_n$i"}]
        device $name cap_cmim [list w $trap_side l $trap_side wmax 75 lmax 75] $xc [expr {$s * ($near + $trap_side / 2.0)}]
        # top plate to the tank bus, bottom plate to the trap node
        paint_box via6 [expr {$xc - 20}] [expr {$s * ($bus_inner + 1.0)}] [expr {$xc + 20}] [expr {$s * ($bus_outer - 0.4)}]
    }

    # far plates to the trap pin, on the plates' own footprint
    set x1 [expr {$trap_x0 + $trap_per_side * ($trap_side + $trap_gap) - $trap_gap}]
    paint_box metal5 0 [expr {$s * ($far - 4.6)}] $x1 [expr {$s * $far}]
    set pin0 [expr {$s * ($far - $pin_width)}]
    set pin1 [expr {$s * $far}]
    paint_box metal5 0 $pin0 $pin_width $pin1
    paint_box via5 0.3 [expr {$pin0 + $s * 0.3}] [expr {$pin_width - 0.3}] [expr {$pin1 - $s * 0.3}]
    paint_box metal6 0 $pin0 $pin_width $pin1
    paint_box via6 0.3 [expr {$pin0 + $s * 0.3}] [expr {$pin_width - 0.3}] [expr {$pin1 - $s * 0.3}]
    paint_box metal7 0 $pin0 $pin_width $pin1
    set ::trap_pin_[expr {$s > 0 ? "p" : "n"}] [list 0 $pin0 $pin_width $pin1]
}

# switch bars

# A bank switch's drains and sources are joined over the device by two
# 0.8 um Metal3 bars, drains on the one near the channel, and three 1 um
# Metal4 links per bar reach the switch node tracks. A stub per finger would
# run the two switch nodes side by side down to the channel, which coupled
# them by up to 0.7 pF across the open switch. The drain vias sit on the
# near 40 % of each contact and the source vias on the far 40 %, under their
# bars, and the contacts cover 30 % of the finger, so that the generator's
# drain and source strips do not run side by side over the whole finger:
# with full strips the open switches still coupled 120 to 506 fF.
proc switch_bars {name s near far channel finger} {
    global device_pins track_x
    set xs {}
    foreach pin $device_pins($name) {
        lassign $pin pin_name x y
        if {$pin_name in {D S}} {
            lappend xs $x
            set yc $y
        }
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]

    foreach pin_name {D S} net [list $near $far] side {-1 1} shift {0.25 0.75} {
        set yb [expr {$yc + $side * $s * ($finger / 2.0 - 0.63)}]
        paint_box metal3 [expr {$x0 - 0.3}] [expr {$yb - 0.4}] [expr {$x1 + 0.3}] [expr {$yb + 0.4}]
        foreach pin $device_pins($name) {
            lassign $pin this x
            if {$this eq $pin_name} {square via2 $x $yb 0.2}
        }

        # links to the track, clear of the other bar's links
        set ty [track_y $channel $net]
        for {set k 0} {$k < 3} {incr k} {
            set lx [expr {$x0 + ($x1 - $x0) * ($k + $shift) / 3.0}]
            square via3 $lx $yb 0.6
            square via3 $lx $ty 0.6
            paint_box metal4 [expr {$lx - 0.5}] [expr {min($yb, $ty) - 0.5}] [expr {$lx + 0.5}] [expr {max($yb, $ty) + 0.5}]
            lappend track_x($channel,$net) $lx
        }
    }
}

# tail sinks

# Half of a tail sink stands over its pair's devices in each half. Its
# drains reach the tail track below on Metal2 and its sources the gnd
# track of the low channel through a Metal3 bar and Metal4 links. The
# drain vias sit on the lower part of each contact and the source vias on
# the upper part, with contacts over 30 % of the finger, so that drain and
# source strips do not run side by side over the whole finger. The gm1 sink
# carries about 36 uA a finger.
proc sink {name fingers x y_edge s tail gate local low} {
    global sink_finger device_pins
    set keep [expr {$s > 0 ? "0" : "v"}]
    set width [mos_width $sink_finger $fingers]
    set def [device_def sg13_lv_nmos [list w [format %.2f [dict get $sink_finger w]] l [dict get $sink_finger l] nf $fingers \
        {*}$::mos_style viadrn +40 viasrc -40 diffcov 30]]
    set top [lindex [lsearch -inline -index 0 [cell_pins $def] TOP] 2]
    set yc [expr {$s * ($y_edge + $top)}]
    set size [list w [expr {$fingers * [dict get $sink_finger w]}] l [dict get $sink_finger l]]
    mos $name sg13_lv_nmos $size $fingers [expr {$x + $width / 2.0}] $yc $keep {viadrn +40 viasrc -40 diffcov 30}
    set offset [expr {[dict get $sink_finger w] / 2.0 - 0.65}]
    set pins {}
    set xs {}
    foreach pin $device_pins($name) {
        lassign $pin pin_name px py layer
        if {$pin_name eq "D"} {set py [expr {$yc - $s * $offset}]}
        if {$pin_name eq "S"} {
            set py [expr {$yc + $s * $offset}]
            lappend xs $px
            square via2 $px $py 0.2
        }
        lappend pins [list $pin_name $px $py $layer]
    }
    set device_pins($name) $pins
    set yb [expr {$yc + $s * $offset}]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    paint_box metal3 [expr {$x0 - 0.3}] [expr {$yb - 0.35}] [expr {$x1 + 0.3}] [expr {$yb + 0.35}]
    set ty [track_y $low gnd]
    # four links, none at the middle, where the base link passes
    for {set k 0} {$k < 4} {incr k} {
        set lx [expr {$x0 + ($x1 - $x0) * ($k + 0.5) / 4.0}]
        square via3 $lx $yb 0.4
        square via3 $lx $ty 0.4
        paint_box metal4 [expr {$lx - 0.2}] [expr {min($yb, $ty) - 0.2}] [expr {$lx + 0.2}] [expr {max($yb, $ty) + 0.2}]
        lappend ::track_x($low,gnd) $lx
    }
    connect $name D $tail $local
    connect $name G $gate $low
    connect $name RING gnd $low
    return [expr {$x + $width}]
}

# channel half

# The upper half (s = 1) holds the devices of out_p's side of the pair, the
# lower half (s = -1) is its mirror image. Every row faces its pins to the
# channels between the rows.
proc channel_half {s} {
    global core_x gm1_per_side gm2_per_side coupling_side termination regen_feed divider_top_side divider_bottom_side
    global npn_y mim_y npn_pitch mim_gap row2 fixed_side branch_sides switch_widths switch_fingers switch_length bank_feed half_pmos half_nmos
    global sink_fingers
    set h [expr {$s > 0 ? "p" : "n"}]
    set o [expr {$s > 0 ? "n" : "p"}]
    set flip [expr {$s > 0 ? "v" : "0"}]
    set keep [expr {$s > 0 ? "0" : "v"}]
    set low "low_$h"
    set high "high_$h"
    # The low channel's tracks keep 0.9 um apart, because the switch nodes
    # run side by side in it to the spines. Both halves fill it from the
    # side of the tail sinks, gnd and the sink gates first.
    channel $low [expr {min($s * 35.2, $s * (45.4 + $row2))}] [expr {max($s * 35.2, $s * (45.4 + $row2))}] 1.2 0.3 {gnd gate1 gate2} $s
    channel $high [expr {min($s * (72.0 + $row2), $s * (79.2 + $row2))}] [expr {max($s * (72.0 + $row2), $s * (79.2 + $row2))}]
    # The local channels over the gm devices hold each pair's base and tail
    # tracks, the base nearer the devices.
    set local_y0 [expr {$npn_y + 3.9}]
    set local_y1 [expr {$local_y0 + 2.0}]
    foreach local {local1 local2} base [list base_$h regen_$h] tail {tail1 tail2} {
        channel $local\_$h [expr {min($s * $local_y0, $s * $local_y1)}] [expr {max($s * $local_y0, $s * $local_y1)}] 1.0 0.3 [list $base $tail] $s
    }

    # gm1 and gm2 devices, collectors down to the tank, bases and emitters
    # up to the local channel
    set x [expr {$core_x + 4.0}]
    foreach {pair count collector track base tail local} [list \
            gm1 $gm1_per_side out_$o tank_gm1 base_$h tail1 local1_$h \
            gm2 $gm2_per_side out_$h tank regen_$h tail2 local2_$h] {
        set pair_x0 $x
        for {set i 0} {$i < $count} {incr i} {
            npn $pair\_$h$i $x [expr {$s * $npn_y}] $flip [expr {$s * 0.5}]
            connect $pair\_$h$i C $collector $track
            connect $pair\_$h$i B $base $local
            connect $pair\_$h$i E $tail $local
            set x [expr {$x + $npn_pitch}]
        }
        set pair_x1 [expr {$x - $npn_pitch}]
        # half of the pair's tail sink over the pair, centred on it
        set fingers [expr {[lindex $sink_fingers [expr {$pair eq "gm1" ? 0 : 1}]] / 2}]
        set gate [expr {$pair eq "gm1" ? "gate1" : "gate2"}]
        set sink_width [mos_width $::sink_finger $fingers]
        sink $tail\_sink_$h $fingers [expr {($pair_x0 + $pair_x1 - $sink_width) / 2.0}] [expr {$local_y1 + 0.6}] $s $tail $gate $local $low
        # The base track reaches the low channel by one link between two
        # devices, past the sink.
        link $base [expr {$pair_x0 + $npn_pitch * ($count / 2 - 0.5)}] [list $local $low]
    }

    # gm2 base divider top cap, fixed and branch caps of the bank
    set x [expr {$x + $divider_top_side / 2.0}]
    mim divider_top_$h $divider_top_side $x $mim_y $s 1 -1 [expr {$s < 0}]
    connect divider_top_$h C1 out_$o tank
    connect divider_top_$h C2 regen_$h $low
    set x [expr {$x + $divider_top_side / 2.0 + $mim_gap}]
    # Both plates of the fixed cap leave on the tank side. The lower half's
    # is swapped end for end, so that the two stubs to the far tank track
    # do not meet.
    set x [expr {$x + $fixed_side / 2.0}]
    mim fixed_$h $fixed_side $x $mim_y $s -1 -1 [expr {$s < 0}]
    connect fixed_$h C1 out_$h tank
    connect fixed_$h C2 out_$o tank
    set x [expr {$x + $fixed_side / 2.0 + $mim_gap}]
    # The branch caps are swapped end for end, so that their tank pins on
    # the left end let the tank tracks stop short of the last cap.
    foreach side $branch_sides bit {0 1 2} {
        set x [expr {$x + $side / 2.0}]
        mim branch$bit\_$h $side $x $mim_y $s 1 -1 1
        connect branch$bit\_$h C1 out_$h tank
        connect branch$bit\_$h C2 sw$bit\_$h $low
        set x [expr {$x + $side / 2.0 + $mim_gap}]
    }
    set row_end $x

    # input coupling cap, top plate out to the input pin
    set x [expr {$core_x + 2.0 + $coupling_side / 2.0}]
    mim coupling_$h $coupling_side $x [expr {48.6 + $row2}] $s -1 1
    connect coupling_$h C2 base_$h $low
    lassign [lindex $::device_pins(coupling_$h) 1] - tx ty
    set edge [expr {$s * (48.6 + $row2 + $coupling_side + 6.0)}]
    paint_box metal6 [expr {$tx - 2.0}] $ty [expr {$tx + 2.0}] $edge
    paint_box via6 [expr {$tx - 1.8}] [expr {$edge - $s * 3.8}] [expr {$tx + 1.8}] [expr {$edge - $s * 0.2}]
    paint_box metal7 [expr {$tx - 2.0}] [expr {$edge - $s * 4.0}] [expr {$tx + 2.0}] $edge
    set ::input_pin_$h [list [expr {$tx - 2.0}] [expr {$edge - $s * 4.0}] [expr {$tx + 2.0}] $edge]
    set x [expr {$x + $coupling_side / 2.0 + 5.0}]

    # termination and gm2 base feed, divider bottom cap
    rppd termination_$h $termination [expr {$x + 4.0}] [expr {$s * (50.5 + $row2)}] $keep
    connect termination_$h R2 base_$h $low
    connect termination_$h R1 vb1 $high
    set x [expr {$x + 14.0}]
    rppd feed_$h $regen_feed $x [expr {$s * (58.0 + $row2)}] $keep
    connect feed_$h R2 regen_$h $low
    connect feed_$h R1 vb2 $high
    set x [expr {$x + 5.0 + $divider_bottom_side / 2.0}]
    mim divider_bottom_$h $divider_bottom_side $x [expr {48.6 + $row2}] $s -1 -1
    connect divider_bottom_$h C1 regen_$h $low
    connect divider_bottom_$h C2 gnd $low
    set x [expr {$x + $divider_bottom_side / 2.0 + 5.0}]

    # bank feed resistors and switches
    # The feeds stand midway between the gm devices below, whose base and
    # emitter stubs come up into the same channel.
    set half_pitch [expr {$npn_pitch / 2.0}]
    set gm_x0 [expr {$core_x + 4.0}]
    set x [expr {$gm_x0 + $half_pitch * ceil(($x - $gm_x0 - $half_pitch / 2.0) / $half_pitch) + $half_pitch / 2.0}]
    foreach bit {0 1 2} {
        rppd bank_feed$bit\_$h $bank_feed $x [expr {$s * (58.0 + $row2)}] $keep
        connect bank_feed$bit\_$h R2 sw$bit\_$h $low
        connect bank_feed$bit\_$h R1 band$bit\_b $high
        set x [expr {$x + $half_pitch}]
    }
    # Each driver is split into two halves, one in each half of the bank.
    # The drivers and switches stay clear of the bank caps, whose stubs
    # cross their channel.
    set x [expr {max($x, $row_end)}]
    foreach bit {0 1 2} {
        mos driver_p$bit\_$h sg13_lv_pmos $half_pmos 1 [expr {$x + 1.5}] [expr {$s * (50.0 + $row2)}] $keep
        connect driver_p$bit\_$h D band$bit\_b $low
        connect driver_p$bit\_$h S vcc $low
        connect driver_p$bit\_$h RING vcc $low
        connect driver_p$bit\_$h G band$bit $high
        set x [expr {$x + 5.0}]
        mos driver_n$bit\_$h sg13_lv_nmos $half_nmos 1 [expr {$x + 1.5}] [expr {$s * (50.0 + $row2)}] $keep
        connect driver_n$bit\_$h D band$bit\_b $low
        connect driver_n$bit\_$h S gnd $low
        connect driver_n$bit\_$h RING gnd $low
        connect driver_n$bit\_$h G band$bit $high
        set x [expr {$x + 5.0}]
    }

    # Half of every switch sits in each half of the bank, its drain on the
    # near switch node, so that both switch nodes see the same diffusion.
    foreach bit {0 1 2} {
        set fingers [expr {[lindex $switch_fingers $bit] / 2}]
        set pieces [expr {max(1, $fingers / 64)}]
        set per_piece [expr {$fingers / $pieces}]
        set size [list w [expr {double([lindex $switch_widths $bit]) / 2 / $pieces}] l $switch_length]
        set width [mos_width $size $per_piece]
        for {set index 0} {$index < $pieces} {incr index} {
            set name switch$bit\_$h$index
            mos $name sg13_lv_nmos $size $per_piece [expr {$x + $width / 2.0}] [expr {$s * (50.0 + $row2)}] $keep {viadrn +40 viasrc -40 diffcov 30}
            switch_bars $name $s sw$bit\_$h sw$bit\_$o $low [expr {[dict get $size w] / $per_piece}]
            connect $name RING gnd $low
            connect $name G band$bit $high
            set x [expr {$x + $width + 1.0}]
        }
    }
    return $x
}

# channel
start_cell he_channel
# The tank tracks change sides between the gm1 and the gm2 devices, so
# that every collector reaches the near track and no collector stub crosses
# the other tank node.
channel tank [expr {-2 * $tank_track}] [expr {2 * $tank_track}] [expr {2 * $tank_track}] 2.0 {out_n out_p}
channel tank_gm1 [expr {-2 * $tank_track}] [expr {2 * $tank_track}] [expr {2 * $tank_track}] 2.0 {out_p out_n}
trap_block 1
trap_block -1
set right [expr {max([channel_half 1], [channel_half -1]) + 2.0}]
# Each tail joins its two halves straight across the tank tracks, between
# two devices and clear of the tank crossing: tail1 by two links, tail2 by one.
set gm1_x0 [expr {$core_x + 4.0}]
set gm2_x0 [expr {$gm1_x0 + $gm1_per_side * $npn_pitch}]
link tail1 [expr {$gm1_x0 + 1.5 * $npn_pitch}] {local1_p local1_n}
link tail1 [expr {$gm1_x0 + ($gm1_per_side - 2.5) * $npn_pitch}] {local1_p local1_n}
link tail2 [expr {$gm2_x0 + ($gm2_per_side - 1.5) * $npn_pitch}] {local2_p local2_n}
# join the buses to the tank tracks past the crossing, 4.1 um apart for TM1.b
foreach i {0 1 2} {
    set x [expr {$cross + 5.0 + 4.1 * $i}]
    tank_stack $x 1
    tank_stack $x -1
}

# Cross the tank tracks between the gm1 and gm2 devices: out_p jogs on
# Metal3, out_n passes over it on Metal4 as wide as the tracks, because it
# carries the gm1 collector current of its side.
lappend track_x(tank_gm1,out_p) $cross
lappend track_x(tank,out_p) $cross
paint_box metal3 [expr {$cross - 1.0}] [expr {-$tank_track - 1.0}] [expr {$cross + 1.0}] [expr {$tank_track + 1.0}]
set from [expr {$cross - 3.0}]
set to [expr {$cross + 3.0}]
lappend track_x(tank_gm1,out_n) $from
lappend track_x(tank,out_n) $to
square via3 $from $tank_track 1.6
square via3 $to -$tank_track 1.6
paint_box metal4 [expr {$from - 1.0}] [expr {$tank_track + 1.0}] [expr {$from + 1.0}] -1.0
paint_box metal4 [expr {$from - 1.0}] -1.0 [expr {$to + 1.0}] 1.0
paint_box metal4 [expr {$to - 1.0}] 1.0 [expr {$to + 1.0}] [expr {-$tank_track - 1.0}]
set y_top [expr {48.6 + $row2 + $coupling_side + 6.0}]
# A quiet net runs between every two spines that carry signal, so that
# the switch nodes couple to no other node. The sink gates gate1 and gate2
# are quiet: each is filtered by a capacitor in the bias block.
set spine_nets {gate1 gnd gate2 vcc sw0_p band0_b sw0_n band1_b sw1_p band2_b sw1_n band0 sw2_p band1 sw2_n band2 vb1 vb2}
set spine_pitch 1.5
foreach net $spine_nets {
    spine $net $right -$y_top $y_top
    set right [expr {$right + $spine_pitch}]
}
draw_tracks

proc pin_label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# channel pins
pin_label out_p metal7 0 $bus_inner $pin_width $bus_outer
pin_label out_n metal7 0 -$bus_outer $pin_width -$bus_inner
pin_label trap_p metal7 {*}$trap_pin_p
pin_label trap_n metal7 {*}$trap_pin_n
pin_label in_p metal7 {*}$input_pin_p
pin_label in_n metal7 {*}$input_pin_n
set x [expr {$right - $spine_pitch * [llength $spine_nets]}]
foreach net $spine_nets {
    if {$net in {gate1 gate2 band0 band1 band2 vb1 vb2 vcc gnd}} {
        pin_label $net metal4 [expr {$x - 0.2}] [expr {-$y_top - 0.2}] [expr {$x + 0.2}] [expr {-$y_top + 1.0}]
    }
    set x [expr {$x + $spine_pitch}]
}
save he_channel

# bias block
start_cell he_bias
source [file join $root layout he_bias.tcl]
lassign [bias_layout $bias_rows 2.0] bias_x0 bias_x1 bias_top bias_left_nets bias_right_nets
draw_tracks
foreach net {vcc gnd iptat en qe_en band0 band1 band2 vb1 vb2 gate1_i gate1_q gate2_i gate2_q} {
    set index [lsearch $bias_right_nets $net]
    if {$index >= 0} {
        set x [expr {$bias_x1 - $spine_pitch * ([llength $bias_right_nets] - 1 - $index)}]
    } else {
        set x [expr {$bias_x0 + $spine_pitch * ([llength $bias_left_nets] - 1 - [lsearch $bias_left_nets $net])}]
    }
    pin_label $net metal4 [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] 0.8
}
save he_bias

# core

# The Q channel is the I channel mirrored about the core's centre line, so
# every tank, trap and output wire of the two is the same length. The bias
# block sits on the centre line between the channels' spines, and Metal5
# straps join each channel's spines to the bias block's spines on its side.
start_cell emmlox_core
set bias_half [expr {max(-$bias_x0, $bias_x1) + 4.0}]
set channel_width [expr {$right + 0.5}]
set outer [expr {$bias_half + $channel_width}]
place channel_i he_channel [expr {-$outer}] 0
place channel_q he_channel $outer 0 h
set bias_y [expr {-$bias_top / 2.0}]
place bias he_bias 0 $bias_y

# mirror a box of the channel into the core
proc mirrored {side x1 y1 x2 y2} {
    global outer
    if {$side eq "i"} {return [list [expr {$x1 - $outer}] $y1 [expr {$x2 - $outer}] $y2]}
    return [list [expr {$outer - $x2}] $y1 [expr {$outer - $x1}] $y2]
}

# tank, trap and input pins on the outer edges
foreach side {i q} {
    pin_label out$side\_p metal7 {*}[mirrored $side 0 $bus_inner $pin_width $bus_outer]
    pin_label out$side\_n metal7 {*}[mirrored $side 0 -$bus_outer $pin_width -$bus_inner]
    pin_label trap$side\_p metal7 {*}[mirrored $side {*}$trap_pin_p]
    pin_label trap$side\_n metal7 {*}[mirrored $side {*}$trap_pin_n]
    pin_label in$side\_p metal7 {*}[mirrored $side {*}$input_pin_p]
    pin_label in$side\_n metal7 {*}[mirrored $side {*}$input_pin_n]
}

# straps from the channels' spines to the bias block
set strap_y [expr {max(-$y_top, $bias_y) + 3.0}]
set spine_x [expr {$right - $spine_pitch * [llength $spine_nets]}]
foreach net $spine_nets {
    if {$net in {gate1 gate2 band0 band1 band2 vb1 vb2 vcc gnd}} {
        set x [expr {$outer - $spine_x}]
        foreach side {i q} sign {-1 1} list [list $bias_left_nets $bias_right_nets] edge [list $bias_x0 $bias_x1] {
            set bias_net [expr {$net in {gate1 gate2} ? "${net}_$side" : $net}]
            set index [lsearch $list $bias_net]
            set bx [expr {$edge - $sign * $spine_pitch * ([llength $list] - 1 - $index)}]
            paint_box metal5 [expr {$sign * ($x + 0.5)}] [expr {$strap_y - 0.5}] [expr {$bx - $sign * 0.5}] [expr {$strap_y + 0.5}]
            square via4 [expr {$sign * $x}] $strap_y 0.4
            square via4 $bx [expr {$strap_y}] 0.4
        }
        set strap_y [expr {$strap_y + 2.0}]
    }
    set spine_x [expr {$spine_x + $spine_pitch}]
}

# bias inputs and shared nets, pinned on the bias block's right spines
foreach net {band0 band1 band2 en qe_en iptat vcc gnd} {
    set index [lsearch $bias_right_nets $net]
    set x [expr {$bias_x1 - $spine_pitch * ([llength $bias_right_nets] - 1 - $index)}]
    pin_label $net metal4 [expr {$x - 0.2}] [expr {$bias_y - 0.2}] [expr {$x + 0.2}] [expr {$bias_y + 0.8}]
}
save emmlox_core

# Write the GDS once per session: a second gds write in the same session
# leaves pSD out of the rppd cells, so he_channel.gds is cut out of this file.
puts "emmlox_core: writing [file join $build emmlox_core.gds]"
load emmlox_core
gds write [file join $build emmlox_core.gds]
quit -noprompt
