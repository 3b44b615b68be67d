# ==============================================================================
# paint.tcl                     painting and placement shared by the layouts
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set track_pitch     0.6
set track_width     0.3
set device_gap      0.6
set strap_height    0.8
set finger_space    0.38
set fingers         {}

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

proc via4 {x y} {
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via4   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Metal1 to Metal4 at one point
proc via14 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via2 $x $y
    via3 $x $y
}

proc hwire {layer y x1 x2} {
    set half [expr {$::track_width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# A short line keeps the minimum area of its layer.
proc vwire {layer x y1 y2} {
    set half [expr {$::track_width / 2.0}]
    set grow [expr {max($half, 0.25 - abs($y2 - $y1) / 2.0)}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $grow}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $grow}]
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

proc mos_row {row type w l x y strap strap_y groups source drains gates {outer {}} \
        {gate_gap 0.55} {outer_gap 0.45}} {
    set pitch [expr {$l + $::finger_space}]
    set width 0.0
    foreach group $groups {
        set width [expr {$width + [lindex $group 0] * $pitch + 0.3 + $::device_gap}]
    }
    set left [expr {$x - ($width - $::device_gap) / 2.0}]

    set on_rail [expr {$source in {vss vdd}}]
    if {$on_rail} {
        set over $drains
        set near $strap
    } else {
        set over [concat [list $source] $drains]
        set near 0
    }
    set spacing [expr {min(2.0, ($w - 0.6) / max(1, [llength $over] - 1))}]
    set count [llength $over]
    foreach net $over {
        set j [lsearch $over $net]
        set track_y($net) [expr {$y - $strap * ($j - ($count - 1) / 2.0) * $spacing}]
    }
    foreach net $gates {
        set j [lsearch $gates $net]
        set track_y($net) [expr {$y - $strap * ($w / 2.0 + $gate_gap + $j * $::track_pitch)}]
    }
    foreach net $outer {
        set j [lsearch $outer $net]
        set track_y($net) [expr {$y + $strap * ($w / 2.0 + $outer_gap + $j * $::track_pitch)}]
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

# ------------------------------------------------------------------------------
# Common-centroid rows
# ------------------------------------------------------------------------------
# One generated device of 2 n + 2 d fingers on one continuous diffusion. The
# d outer fingers at each end are dummies, and the n pairs between them are listed in
# "order" by rail (0 or 1). The two fingers of a pair share a drain strip, and
# every pair starts and ends on a shared source strip, so no active finger
# sits at a diffusion end. The generator draws no gate contacts: the poly of
# the two fingers of a pair is joined into one head over the drain strip, on
# the side that "sides" gives for the rail, since single heads at L = 0.13 um
# leave their pads 0.08 um apart. Heads run to the gate tracks in Metal1, and
# a gate track on Metal2 takes a via there. "over" lists the Metal2 tracks over
# the diffusion as net and offset. A dummy shorts its gate and both strips to
# the source, on the side "strap", and rail sources run there to strap_y.
# The contacts cover "cover" percent of each strip, which shortens the Metal1
# that runs beside the gates and the strips of the other net. With "swap" set,
# the heads of the right half take the other gate's track, so the two gate
# tracks change places at the centre, where the caller joins them, and the
# right half of a track is recorded as "net,right". Each active finger's gate
# edges and the ends of its diffusion are recorded in ::fingers.

proc poly_head {x1 x2 edge side} {
    rect poly $x1 [expr {$edge + $side * 0.07}] $x2 [expr {$edge + $side * 0.37}]
    set x  [expr {($x1 + $x2) / 2.0}]
    set cy [expr {$edge + $side * 0.22}]
    rect pc [expr {$x - 0.08}] [expr {$cy - 0.08}] [expr {$x + 0.08}] [expr {$cy + 0.08}]
    return $cy
}

proc cc_row {row type w l cover x y order source drains gates sides over gate_tracks strap strap_y
        {dummies 1} {swap 0}} {
    set pitch [expr {$l + $::finger_space}]
    set nf    [expr {2 * [llength $order] + 2 * $dummies}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $row w $w l $l nf $nf guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 \
        diffcov $cover
    select cell $row
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear

    foreach {net dy} $over {
        set track_y($net) [expr {$y + $dy}]
        set layer($net) metal2
    }
    foreach {net ty track_layer} $gate_tracks {
        set track_y($net) $ty
        set layer($net) $track_layer
    }
    set on_rail [expr {$source in {vss vdd}}]
    set head    [expr {max($l, 0.3) / 2.0}]

    # Dummies
    set edge [expr {$y + $strap * $w / 2.0}]
    foreach first [list 0 [expr {$nf - $dummies}]] {
        set left  [expr {$x + ($first + 0.5 - $nf / 2.0) * $pitch - $head}]
        set right [expr {$x + ($first + $dummies - 0.5 - $nf / 2.0) * $pitch + $head}]
        set cy    [poly_head $left $right $edge $strap]
        set far [expr {$on_rail ? $strap_y : $cy + $strap * 0.13}]
        rect metal1 [expr {[strip_x $x $l $nf $first] - 0.13}] $y \
            [expr {[strip_x $x $l $nf [expr {$first + $dummies}]] + 0.13}] $far
    }

    # Sources
    for {set i $dummies} {$i <= $nf - $dummies} {incr i 2} {
        set sx [strip_x $x $l $nf $i]
        if {$on_rail} {
            rect metal1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] $strap_y
        } else {
            via1 $sx $track_y($source)
            lappend reach($source) $sx
        }
    }

    # Drains and gates
    set diffusion [expr {($nf * $pitch + 0.3) / 2.0}]
    set pair 0
    foreach rail $order {
        set dx    [strip_x $x $l $nf [expr {$dummies + 2 * $pair + 1}]]
        set drain [lindex $drains $rail]
        set gate  [lindex $gates $rail]
        set side  [lindex $sides $rail]
        via1 $dx $track_y($drain)
        lappend reach($drain) $dx
        set key $gate
        if {$swap && $dx > $x} {
            set key "$gate,right"
            set track_y($key) $track_y([lindex $gates [expr {1 - $rail}]])
            set layer($key)   $layer($gate)
        }
        set edge [expr {$y + $side * $w / 2.0}]
        set cy   [poly_head [expr {$dx - $pitch / 2.0 - $l / 2.0}] \
                      [expr {$dx + $pitch / 2.0 + $l / 2.0}] $edge $side]
        rect metal1 [expr {$dx - 0.13}] [expr {$cy - $side * 0.08}] \
            [expr {$dx + 0.13}] $track_y($key)
        if {$layer($key) eq "metal2"} { via1 $dx $track_y($key) }
        lappend reach($key) $dx
        foreach finger {-1 1} {
            set gx [expr {$dx + $finger * $pitch / 2.0}]
            lappend ::fingers [list $row $gate [expr {$gx - $l / 2.0}] [expr {$gx + $l / 2.0}] \
                                   [expr {$x - $diffusion}] [expr {$x + $diffusion}]]
        }
        incr pair
    }

    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set x1 [expr {min([lindex $xs 0], [lindex $xs end] - 0.5)}]
        set x2 [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}]
        hwire $layer($net) $track_y($net) $x1 $x2
        set ::track($row,$net) [list $track_y($net) $x1 $x2 $layer($net)]
    }
    set ::track($row,width) [expr {$nf * $pitch + 0.3}]
}

# A net's track in a row is stretched to x and joined to Metal3 there. The
# Metal2 of a Via1 and Via2 stack alone is under Metal2's minimum area.
proc tap_track {row net x} {
    lassign $::track($row,$net) y x1 x2 layer
    if {$layer eq ""} { set layer metal2 }
    hwire $layer $y [expr {min($x, $x1)}] [expr {max($x, $x2)}]
    switch $layer {
        metal1 {
            via1 $x $y
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            via2 $x $y
        }
        metal2 { via2 $x $y }
        metal4 { via3 $x $y }
        metal3 {}
    }
    return $y
}

# A track joined to Metal5, for the tail lines that pass over the other rows.
proc tap_track5 {row net x} {
    set y [tap_track $row $net $x]
    via3 $x $y
    via4 $x $y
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

# One line a finger of the common-centroid rows: row, gate, gate edges and
# diffusion ends in um
proc write_fingers {file} {
    set out [open $file w]
    foreach finger $::fingers {
        puts $out [format "%-10s %-10s %9.3f %9.3f %9.3f %9.3f" {*}$finger]
    }
    close $out
}

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------
# Every label becomes a port first, so inner labels that benches probe are
# taken out again before the LEF is written. The GDS is written before the
# LEF, with the ports in place.

proc write_views {cell ports} {
    select top cell
    port makeall
    set index [port first]
    set inner {}
    while {$index >= 0} {
        set name [port $index name]
        if {$name ni $ports} { lappend inner $name }
        set index [port $index next]
    }
    foreach name [lsort -unique $inner] { port $name remove }
    foreach name $ports {
        if {![port $name exists]} { error "$cell has no label for its port $name" }
    }
    gds write ${cell}_magic.gds
    lef write ${cell}.lef -hide
}
