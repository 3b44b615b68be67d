# ==============================================================================
# afe.tcl                                    drawn TIA pair and limiting amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Widths are of one finger, as the kit's generators take them.

set tia_nmos_w      3.0
set tia_nmos_l      0.13
set tia_nmos_nf     4
set tia_pmos_w      4.5
set tia_pmos_l      0.13
set tia_pmos_nf     8
set sink_w          2.0
set sink_l          1.0
set sink_nf         10
set rf_w            1.0
set rf_l            15.1
set pair1_w         6.25
set pair1_l         0.35
set pair1_nf        8
set tail1_w         2.0
set tail1_l         1.0
set tail1_nf        60
set load1_w         1.0
set load1_l         3.0
set pair2_w         4.0
set pair2_l         0.25
set pair2_nf        7
set tail2_w         2.0
set tail2_l         1.0
set tail2_nf        30
set load2_w         1.0
set load2_l         10.2

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set track_pitch     0.6
set track_width     0.3
set device_gap      0.6
set strap_height    0.8
set resistor_pitch  2.5
set finger_space    0.38

# Common-centroid groups, the split tail and the sink strings need even counts.
foreach count {tia_nmos_nf tia_pmos_nf sink_nf pair1_nf tail1_nf} {
    if {[set $count] % 2} { error "$count must be even for the layout" }
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# The Metal3 of a Via2 and Via3 stack alone is under Metal3's minimum area.
proc via3 {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc hwire {layer y x1 x2} {
    set half [expr {$::track_width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::track_width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc name_net {net layer x y} {
    box values $x $y $x $y
    label $net FreeSans 0.2 0 0 0 c $layer
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Each call generates the kit's device and centres it on (x, y). Every
# generated cell is symmetric about its own origin.

proc place {name generator x y args} {
    box values 0 0 0 0
    eval magic::gencell sg13g2::$generator $name $args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# A device with near set to -1 or 1 has no gate contacts on that side (below
# or above), so its source strips run straight to a strap there. Its cell is
# then placed by the contacted side, whose poly heads end 0.37 um past the
# diffusion, since the other side ends at the well or the poly end cap.
proc mos {name type w l nf x y {near 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 \
        topc [expr {$near != 1}] botc [expr {$near != -1}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    switch -- $near {
        -1      { set bottom [expr {$y + $w / 2.0 + 0.37 - $height}] }
        1       { set bottom [expr {$y - $w / 2.0 - 0.37}] }
        default { set bottom [expr {$y - $height / 2.0}] }
    }
    move to [expr {$x - ($x2 - $x1) / 2.0}] $bottom
    select clear
}

# Strips are counted from the left, and the generator's finger pitch is the
# gate length and finger_space.
proc strip_x {x l nf i} {
    expr {$x + ($i - $nf / 2.0) * ($l + $::finger_space)}
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is a list of finger groups {nf gate drain}, or {nf dummy}, placed left
# to right and centred on x. A group marked {nf gate drain mirror} has its
# sources on the odd strips, as the mirror image of an odd finger count, and a
# group {nf gate {net ...}} names the net of each of its nf + 1 strips. Sources
# and dummies face the strap on the side "strap" (-1 below, +1 above) and gates
# go to tracks on the other side. Drains run on Metal2 tracks over the
# diffusion, and the nets in "outer" on tracks between the diffusion and the
# strap. Sources on a rail go straight to its strap in Metal1, and other
# sources get a track of their own. A dummy is shorted to the strap by one
# piece of Metal1 over its strips and gate.

proc mos_row {row type w l x y strap strap_y groups source drains gates {outer {}}} {
    set pitch [expr {$l + $::finger_space}]
    set width 0.0
    foreach group $groups {
        set width [expr {$width + [lindex $group 0] * $pitch + 0.3 + $::device_gap}]
    }
    set left [expr {$x - ($width - $::device_gap) / 2.0}]

    set on_rail [expr {$source in {vss vdd}}]
    if {$on_rail} {
        set over $drains
        set spacing [expr {min(1.0, ($w - 0.6) / max(1, [llength $over] - 1))}]
        set near $strap
    } else {
        set over [concat [list $source] $drains]
        set spacing $::track_pitch
        set near 0
    }
    set count [llength $over]
    foreach net $over {
        set j [lsearch $over $net]
        set track_y($net) [expr {$y - $strap * ($j - ($count - 1) / 2.0) * $spacing}]
    }
    foreach net $gates {
        set j [lsearch $gates $net]
        set track_y($net) [expr {$y - $strap * ($w / 2.0 + 0.55 + $j * $::track_pitch)}]
    }
    foreach net $outer {
        set j [lsearch $outer $net]
        set track_y($net) [expr {$y + $strap * ($w / 2.0 + 0.45 + $j * $::track_pitch)}]
    }
    set bar_far [expr {$y - $strap * ($w / 2.0 + 0.29)}]

    set index 0
    foreach group $groups {
        lassign $group nf gate drain mirror
        set first [expr {$mirror eq "mirror"}]
        set size [expr {$nf * $pitch + 0.3}]
        set cx [expr {$left + $size / 2.0}]
        if {$gate eq "dummy"} {
            mos ${row}_[incr index] $type $w $l $nf $cx $y
            set half [expr {$nf * $pitch / 2.0 + 0.13}]
            rect metal1 [expr {$cx - $half}] $y [expr {$cx + $half}] $strap_y
            rect metal1 [expr {$cx - 0.255}] [expr {$bar_far - $strap * 0.2}] \
                [expr {$cx + 0.255}] [expr {$bar_far + $strap * 0.15}]
        } else {
            mos ${row}_[incr index] $type $w $l $nf $cx $y $near
            vwire metal1 $cx $bar_far $track_y($gate)
            via1 $cx $track_y($gate)
            lappend reach($gate) $cx
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [strip_x $cx $l $nf $i]
                if {[llength $drain] > 1} {
                    set net [lindex $drain $i]
                    set is_source [expr {$net eq $source}]
                } else {
                    set is_source [expr {($i + $first) % 2 == 0}]
                    set net [expr {$is_source ? $source : $drain}]
                }
                if {$is_source && $on_rail} {
                    rect metal1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] $strap_y
                } elseif {$net in $outer} {
                    rect metal1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] $track_y($net)
                    via1 $sx $track_y($net)
                    lappend reach($net) $sx
                } else {
                    via1 $sx $track_y($net)
                    lappend reach($net) $sx
                }
            }
        }
        set left [expr {$left + $size + $::device_gap}]
    }
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set x1 [expr {min([lindex $xs 0], [lindex $xs end] - 0.5)}]
        set x2 [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}]
        hwire metal2 $track_y($net) $x1 $x2
        set ::track($row,$net) [list $track_y($net) $x1 $x2]
    }
    set ::track($row,width) [expr {$width - $::device_gap}]
}

# A net's track in a row is stretched to x and joined to Metal3 there.
proc tap_track {row net x} {
    lassign $::track($row,$net) y x1 x2
    hwire metal2 $y [expr {min($x, $x1)}] [expr {max($x, $x2)}]
    via2 $x $y
    return $y
}

proc strap {net y x1 x2 tap} {
    set half [expr {$::strap_height / 2.0}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
    switch $tap {
        p {
            rect psd [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
            rect psc [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
        }
        n {
            rect nwell [expr {$x1 - 0.3}] [expr {$y - 0.7}] [expr {$x2 + 0.3}] [expr {$y + 0.7}]
            rect nsd [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
            rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
        }
    }
    name_net $net metal2 [expr {$x1 + 0.4}] $y
}

# The generator's Metal2 pads on the heads are under Metal2's minimum area.
proc resistor {name w l x y} {
    place $name rppd $x $y w $w l $l bar 0 guard 0
    set ends [list [expr {$y - $l / 2.0 - 0.28}] [expr {$y + $l / 2.0 + 0.28}]]
    foreach end $ends {
        rect metal2 [expr {$x - 0.18}] [expr {$end - 0.25}] [expr {$x + 0.18}] [expr {$end + 0.25}]
    }
    return $ends
}

# ------------------------------------------------------------------------------
# TIA inverter rows
# ------------------------------------------------------------------------------
# Common centroid A B B A in groups of half a rail's fingers, so every group
# starts and ends on a source. The gate tracks of both rows are shared.

proc tia_inverters {y_pmos y_nmos strap_vdd strap_vss} {
    global tia_pmos_w tia_pmos_l tia_pmos_nf tia_nmos_w tia_nmos_l tia_nmos_nf
    foreach {row type w l nf y strap strap_y rail gates} [list \
            pmos pmos $tia_pmos_w $tia_pmos_l $tia_pmos_nf $y_pmos -1 $strap_vdd vdd {inp inn} \
            nmos nmos $tia_nmos_w $tia_nmos_l $tia_nmos_nf $y_nmos  1 $strap_vss vss {inn inp}] {
        set half [expr {$nf / 2}]
        mos_row $row $type $w $l 0 $y $strap $strap_y \
            [list {1 dummy} [list $half inp tiap] [list $nf inn tian] \
                 [list $half inp tiap] {1 dummy}] \
            $rail {tiap tian} $gates
    }
    set width [expr {$::track(pmos,width) + 0.8}]
    rect nwell [expr {-$width / 2.0}] $strap_vdd \
        [expr {$width / 2.0}] [expr {$y_pmos + $tia_pmos_w / 2.0 + 0.45}]
}

# ------------------------------------------------------------------------------
# Common-mode sinks
# ------------------------------------------------------------------------------
# Each group holds two strings of two units in series, vss sink in sink vss,
# so the input strip is shared and the row ends on vss. Groups of the two
# rails alternate in two rows, A B A B A under B A B A B, with a dummy finger
# at each end. The gates face each other between the rows, and the inner
# nodes of the strings run on tracks beside the straps. The track order turns
# over from one row to the other, so each input lies once beside the gates
# and once beside its own inner node.

proc cm_sinks {y_low y_high strap_low strap_high} {
    global sink_w sink_l sink_nf
    set rails {{inp sink_p} {inn sink_n}}
    foreach {row y strap strap_y first} [list \
            sink_low  $y_low  -1 $strap_low  0 \
            sink_high $y_high  1 $strap_high 1] {
        set groups [list {1 dummy}]
        set inputs {}
        set sinks  {}
        for {set i 0} {$i < $sink_nf / 2} {incr i} {
            lassign [lindex $rails [expr {($i + $first) % 2}]] input sink
            lappend groups [list 4 nbias [list vss $sink $input $sink vss]]
            if {$input ni $inputs} {
                lappend inputs $input
                lappend sinks $sink
            }
        }
        lappend groups {1 dummy}
        mos_row $row nmos $sink_w $sink_l 0 $y $strap $strap_y $groups vss \
            $inputs {nbias} $sinks
    }
}

# ------------------------------------------------------------------------------
# Feedback resistors
# ------------------------------------------------------------------------------
# Rf of rail p left of the axis and of rail n right of it, with a dummy strip
# on each side whose ends are both on vss.

proc feedback_resistors {y strap_vss} {
    global rf_w rf_l resistor_pitch
    foreach {name x} [list rf_dummy_left -1.5 rfp -0.5 rfn 0.5 rf_dummy_right 1.5] {
        set ends [resistor $name $rf_w $rf_l [expr {$x * $resistor_pitch}] $y]
        if {[string match *dummy* $name]} {
            set xr [expr {$x * $resistor_pitch}]
            rect metal1 [expr {$xr - 0.23}] $strap_vss \
                [expr {$xr + 0.23}] [expr {[lindex $ends 1] + 0.14}]
        }
    }
    return $ends
}

# ------------------------------------------------------------------------------
# LA stage 1
# ------------------------------------------------------------------------------
# The tail is split over two rows that share a vss strap. The input pair is
# A B B A with a dummy finger at each end and its loads above it.

proc la_stage1 {y_tail_low y_tail_high strap_mid y_pair strap_pair} {
    global tail1_w tail1_l tail1_nf pair1_w pair1_l pair1_nf load1_w load1_l
    set half [expr {$tail1_nf / 2}]
    mos_row tail1_low nmos $tail1_w $tail1_l 0 $y_tail_low 1 $strap_mid \
        [list [list $half nbias tail1]] vss {tail1} {nbias}
    mos_row tail1_high nmos $tail1_w $tail1_l 0 $y_tail_high -1 $strap_mid \
        [list [list $half nbias tail1]] vss {tail1} {nbias}
    set group [expr {$pair1_nf / 2}]
    mos_row pair1 nmos $pair1_w $pair1_l 0 $y_pair -1 $strap_pair \
        [list {1 dummy} [list $group tiap stage1_n] [list $pair1_nf tian stage1_p] \
             [list $group tiap stage1_n] {1 dummy}] \
        tail1 {stage1_n stage1_p} {tiap tian}
}

proc la_loads1 {y} {
    global load1_w load1_l
    set x [expr {$::resistor_pitch / 2.0}]
    set ends [resistor load1_n $load1_w $load1_l -$x $y]
    resistor load1_p $load1_w $load1_l $x $y
    return $ends
}

# ------------------------------------------------------------------------------
# LA stage 2
# ------------------------------------------------------------------------------
# The pair is mirrored about the axis, and its tail is one row under both
# halves.

proc la_stage2 {y_tail strap_tail y_pair strap_pair x_pair} {
    global tail2_w tail2_l tail2_nf pair2_w pair2_l pair2_nf
    mos_row tail2 nmos $tail2_w $tail2_l 0 $y_tail 1 $strap_tail \
        [list [list $tail2_nf nbias tail2]] vss {tail2} {nbias}
    mos_row pair2_n nmos $pair2_w $pair2_l -$x_pair $y_pair -1 $strap_pair \
        [list [list $pair2_nf stage1_p outn]] tail2 {outn} {stage1_p}
    mos_row pair2_p nmos $pair2_w $pair2_l $x_pair $y_pair -1 $strap_pair \
        [list [list $pair2_nf stage1_n outp mirror]] tail2 {outp} {stage1_n}
}

proc la_loads2 {y x_n x_p} {
    global load2_w load2_l
    set ends [resistor load2_n $load2_w $load2_l $x_n $y]
    resistor load2_p $load2_w $load2_l $x_p $y
    return $ends
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# Rows from the bottom: Rf, PMOS, NMOS, two sink rows, three tail rows, the
# two pairs and the loads. Metal1 runs in the devices, Metal2 along the rows
# and Metal3 between them. The TIA outputs climb to the LA on Metal4, which
# couples less to the rows they pass. Each rail keeps its verticals on its own
# side of the axis. nbias runs on the axis from the gates between the sink
# rows to the tails, so each TIA input crosses it once, on Metal2 over the
# upper sink row, and reaches the sinks by a Metal3 line at the outer end of
# the rows, beyond the ends of the gate tracks.

proc core {} {
    global tia_pmos_w tia_nmos_w sink_w tail1_w tail2_w pair1_w pair2_w
    global rf_l load1_l load2_l resistor_pitch

    set strap_rf    0.0
    set y_rf        [expr {$strap_rf + 1.0 + $rf_l / 2.0 + 0.53}]
    set strap_vdd   [expr {$y_rf + $rf_l / 2.0 + 0.53 + 1.2}]
    set y_pmos      [expr {$strap_vdd + $tia_pmos_w / 2.0 + 0.95}]
    set y_nmos      [expr {$y_pmos + ($tia_pmos_w + $tia_nmos_w) / 2.0 + 1.7}]
    set strap_tia   [expr {$y_nmos + $tia_nmos_w / 2.0 + 0.95}]
    set y_sink_low  [expr {$strap_tia + $sink_w / 2.0 + 1.85}]
    set y_sink_high [expr {$y_sink_low + $sink_w + 1.7}]
    set strap_sink  [expr {$y_sink_high + $sink_w / 2.0 + 1.85}]
    set y_tail_low  [expr {$strap_sink + 0.8 + $tail1_w / 2.0 + 0.55}]
    set strap_tail  [expr {$y_tail_low + $tail1_w / 2.0 + 0.95}]
    set y_tail_high [expr {$strap_tail + $tail1_w / 2.0 + 0.95}]
    set y_nbias_top [expr {$y_tail_high + $tail1_w / 2.0 + 0.55}]
    set y_tail2     [expr {$y_nbias_top + $tail2_w / 2.0 + 0.55}]
    set strap_pair  [expr {$y_tail2 + $tail2_w / 2.0 + 0.95}]
    set y_pair1     [expr {$strap_pair + $pair1_w / 2.0 + 0.95}]
    set y_pair2     [expr {$strap_pair + $pair2_w / 2.0 + 0.95}]
    set y_load1     [expr {$y_pair1 + $pair1_w / 2.0 + 2.2 + $load1_l / 2.0}]
    set y_load2     [expr {$y_pair2 + $pair2_w / 2.0 + 1.6 + $load2_l / 2.0}]
    set strap_top   [expr {max($y_load1 + $load1_l / 2.0, $y_load2 + $load2_l / 2.0) + 1.5}]

    # Devices
    set rf_ends [feedback_resistors $y_rf $strap_rf]
    tia_inverters $y_pmos $y_nmos $strap_vdd $strap_tia
    cm_sinks $y_sink_low $y_sink_high $strap_tia $strap_sink
    la_stage1 $y_tail_low $y_tail_high $strap_tail $y_pair1 $strap_pair
    set x_gap   [expr {$::track(pair1,width) / 2.0 + 1.0}]
    set x_pair2 [expr {$x_gap + 1.0 + ($::pair2_nf * ($::pair2_l + $::finger_space) + 0.3) / 2.0}]
    la_stage2 $y_tail2 $strap_pair $y_pair2 $strap_pair $x_pair2
    set load1_ends [la_loads1 $y_load1]
    set strip [expr {($::pair2_l + $::finger_space) * 1.5}]
    set load2_ends [la_loads2 $y_load2 [expr {-$x_pair2 + $strip}] [expr {$x_pair2 - $strip}]]

    # Straps
    set edge [expr {$::track(tail1_low,width) / 2.0 + 0.6}]
    strap vss $strap_rf   -$edge $edge p
    strap vdd $strap_vdd  -$edge $edge n
    strap vss $strap_tia  -$edge $edge p
    strap vss $strap_sink -$edge $edge p
    strap vss $strap_tail -$edge $edge p
    strap vss $strap_pair -$edge $edge p
    strap vdd $strap_top  -$edge $edge none
    foreach side {-1 1} {
        set x [expr {$side * ($edge - 0.3)}]
        vwire metal3 $x $strap_rf $strap_pair
        foreach y [list $strap_rf $strap_tia $strap_sink $strap_tail $strap_pair] {
            via2 $x $y
        }
        set x [expr {$side * ($edge - 1.0)}]
        vwire metal3 $x $strap_vdd $strap_top
        foreach y [list $strap_vdd $strap_top] { via2 $x $y }
    }

    # TIA inputs and outputs
    set x_rf  [expr {0.5 * $resistor_pitch}]
    lassign $rf_ends rf_low rf_high
    set x_sink_end [expr {$::track(sink_low,width) / 2.0 - 0.84}]
    foreach {side input output} {-1 inp tiap 1 inn tian} {
        set x_in   [expr {$side * $x_rf}]
        set x_out  [expr {$side * ($x_rf + 1.0)}]
        set x_sink [expr {$side * $x_sink_end}]
        via2 $x_in $rf_high
        vwire metal3 $x_in $rf_high [tap_track pmos $input $x_in]
        hwire metal2 $rf_low $x_in $x_out
        via2 $x_out $rf_low
        via3 $x_out $rf_low
        foreach row {pmos nmos pair1} {
            set top [tap_track $row $output $x_out]
            via3 $x_out $top
        }
        vwire metal4 $x_out $rf_low $top
        name_net $output metal4 $x_out [expr {$y_sink_low + 1.5}]
        tap_track sink_low $input $x_sink
        vwire metal3 $x_sink [tap_track pmos $input $x_sink] \
            [tap_track sink_high $input $x_sink]
        set y_port [lindex $::track(pmos,$input) 0]
        hwire metal2 $y_port 0 [expr {$side * $edge}]
        name_net $input metal2 [expr {$side * ($edge - 0.2)}] $y_port
    }

    # Inner nodes of the sink strings
    foreach {side net} {-1 sink_p 1 sink_n} {
        set x [expr {$side * 9.0}]
        vwire metal3 $x [tap_track sink_low $net $x] [tap_track sink_high $net $x]
    }

    # Bias on the axis
    vwire metal3 0 [tap_track sink_low nbias 0] [tap_track tail1_high nbias 0]
    tap_track sink_high nbias 0
    tap_track tail1_low nbias 0
    name_net nbias metal3 0 $strap_tail

    # LA tails
    foreach side {-1 1} {
        set x [expr {$side * 3.6}]
        tap_track tail1_high tail1 $x
        vwire metal3 $x [tap_track tail1_low tail1 $x] [tap_track pair1 tail1 $x]
    }
    name_net xla_tail1 metal3 -3.6 $strap_tail
    foreach {side row} {-1 pair2_n 1 pair2_p} {
        set x [expr {$side * ($x_pair2 + $strip)}]
        vwire metal3 $x [tap_track tail2 tail2 $x] [tap_track $row tail2 $x]
    }
    name_net xla_tail2 metal3 [expr {-$x_pair2 - $strip}] $strap_pair

    # Stage-1 outputs to the loads and to stage 2
    foreach {side net row} {-1 stage1_n pair2_p 1 stage1_p pair2_n} {
        set x [expr {$side * $resistor_pitch / 2.0}]
        lassign $load1_ends low high
        via2 $x $low
        vwire metal3 $x $low [tap_track pair1 $net $x]
        vwire metal2 $x $high $strap_top
        set x [expr {-$side * $x_gap}]
        vwire metal3 $x [tap_track pair1 $net $x] [tap_track $row $net $x]
    }

    # Stage-2 outputs
    foreach {side net row} {-1 outn pair2_n 1 outp pair2_p} {
        set x [expr {$side * ($x_pair2 - $strip)}]
        lassign $load2_ends low high
        via2 $x $low
        vwire metal3 $x $low [tap_track $row $net $x]
        vwire metal2 $x $high $strap_top
        name_net $net metal3 $x [expr {$low - 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

units microns
snap internal
box values 0 0 0 0
load afe
core
select top cell
gds write afe_magic.gds
quit -noprompt
