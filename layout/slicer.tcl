# ==============================================================================
# slicer.tcl                          drawn StrongARM latch and SR latch
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Widths are of one finger, as the kit's generators take them.

set tail_w          2.0
set tail_l          0.13
set tail_nf         4
set pair_w          1.0
set pair_l          0.25
set pair_nf         8
set latch_n_w       1.0
set latch_n_l       0.25
set latch_p_w       1.0
set reset_w         0.75
set buffer1_p_w     2.1
set buffer1_n_w     1.4
set buffer2_w       1.5
set set_p_w         1.0
set hold_p_w        0.3
set stack_w         1.0
set pull_w          1.0
set digital_l       0.13

# ------------------------------------------------------------------------------
# Shared painting
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

# The pair order below is written for eight fingers a rail.
if {$pair_nf != 8} { error "pair_nf must be 8 for the pair order of the layout" }

# ------------------------------------------------------------------------------
# Fingers, columns and tracks
# ------------------------------------------------------------------------------
# Every device is one generated cell with separate gates and no gate contacts.
# Each strip and each gate head leaves the device as a Metal1 column at its
# own x and ends on a horizontal Metal2 track with a via. Columns of one net
# that face each other across a channel meet there, and every track is drawn
# at the end from the points that reached it. An exit is {net y}, or
# {net y far} with the column run on to far past its via, so that both halves
# of a mirrored pair carry the same Metal1. An exit to vss or vdd runs to the
# strap with no via, and {net over} takes a via on a track over the diffusion.
# {net y far metal3 line} rises to Metal3 at y and runs to a Metal3 track at
# line. {net y far landing} and {net y far landing4} end on a landing for a
# Metal3 or Metal4 line.

proc reach {net y x {layer metal2}} {
    lappend ::reach($net,$y,$layer) $x
}

proc landing {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via2 $x $y
}

proc leave {exit x start} {
    lassign $exit net y far kind line
    if {$far eq ""} { set far $y }
    set end [expr {abs($far - $start) > abs($y - $start) ? $far : $y}]
    rect metal1 [expr {$x - 0.13}] [expr {min($start, $end)}] \
        [expr {$x + 0.13}] [expr {max($start, $end)}]
    if {$kind eq "landing"} {
        landing $x $y
    } elseif {$kind eq "landing4"} {
        via14 $x $y
    } elseif {$kind eq "metal3"} {
        via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via2 $x $y
        if {$line eq ""} { set line $y }
        vwire metal3 $x $y $line
        reach $net $line $x metal3
    } elseif {$net ni {vss vdd}} {
        via1 $x $y
        reach $net $y $x
    }
}

# A head joins the gates of fingers first to last on its side (-1 below, +1
# above) and takes its contact at x, over a strip that leaves on the other
# side.
proc fingers {name type w l nf x y strips heads} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear

    set pitch [expr {$l + $::finger_space}]
    for {set i 0} {$i <= $nf} {incr i} {
        set exit [lindex $strips $i]
        set sx [strip_x $x $l $nf $i]
        if {[lindex $exit 1] eq "over"} {
            via1 $sx $y
            reach [lindex $exit 0] $y $sx
        } elseif {$exit ne ""} {
            leave $exit $sx $y
        }
    }
    foreach head $heads {
        lassign $head first last side cx exit
        set edge  [expr {$y + $side * $w / 2.0}]
        set left  [expr {min([strip_x $x $l $nf $first] + 0.19, $cx - 0.15)}]
        set right [expr {max([strip_x $x $l $nf $last] + $pitch - 0.19, $cx + 0.15)}]
        set cy    [expr {$edge + $side * 0.22}]
        rect poly $left [expr {$edge + $side * 0.07}] $right [expr {$edge + $side * 0.37}]
        rect pc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
        rect metal1 [expr {$cx - 0.13}] [expr {min($cy - $side * 0.08, $cy + $side * 0.13)}] \
            [expr {$cx + 0.13}] [expr {max($cy - $side * 0.08, $cy + $side * 0.13)}]
        leave $exit $cx [expr {$cy - $side * 0.08}]
    }
}

# One list of strips in order away from the axis, turned for the left half.
proc outward {side strips} {
    expr {$side < 0 ? [lreverse $strips] : $strips}
}

# Metal3 and Metal4 lines from a Metal2 track at y1 to a landing at y2
proc riser4 {x y1 y2 {far ""}} {
    via2 $x $y1
    via3 $x $y1
    if {$far eq ""} { set far $y2 }
    set end [expr {abs($far - $y1) > abs($y2 - $y1) ? $far : $y2}]
    vwire metal4 $x $y1 $end
}

proc riser {x y1 y2 {far ""}} {
    via2 $x $y1
    via2 $x $y2
    if {$far eq ""} { set far $y2 }
    set end [expr {abs($far - $y1) > abs($y2 - $y1) ? $far : $y2}]
    vwire metal3 $x $y1 $end
}

# A net that takes two lines at one height names each, as clk-left and
# clk-right.
proc draw_tracks {} {
    foreach key [array names ::reach] {
        lassign [split $key ,] net y layer
        set xs [lsort -real $::reach($key)]
        set x1 [expr {min([lindex $xs 0], [lindex $xs end] - 0.5)}]
        set x2 [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}]
        hwire $layer $y $x1 $x2
    }
}

# A substrate tap beside a row that no strap borders, on the vss line at the
# edge
proc tap {x y} {
    rect psd [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    rect psc [expr {$x - 0.4}] [expr {$y - 0.08}] [expr {$x + 0.4}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.5}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    landing $x $y
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The StrongARM latch lies below the vdd strap and the SR latch with its
# buffers above it, each mirrored about the axis. Rail p (inp, fall_p,
# latch_p, buf_p, set_n, q) lies left of the axis and rail n right of it.
# Rows and the tracks of the channels between them, from the bottom, then the
# strap ends, the vss lines at the edges and the clock lines.

set strap_low       0.0
set y_tail          1.95
set y_inn           3.65
set y_inp           4.25
set y_pair          5.25
set y_fall_n        6.35
set y_fall_p        7.25
set y_latch         8.2
set y_latch_p       9.3
set y_clock_high    10.2
set y_latch_n       11.1
set y_reset         12.2
set strap_vdd       13.65
set y_q_line        14.85
set y_digital_p     15.2
set y_landing       15.6
set y_buffer_top    16.4
set y_q             16.95
set y_buf_p         16.95
set y_set           16.95
set y_buf_n         17.6
set y_qb            17.6
set y_digital_n     18.7
set y_buffer_bottom 18.3
set y_qb_line       19.05
set y_mid           19.85
set strap_high      20.85
set x_edge          8.9
set x_ground        8.3
set x_clock         6.3

array set track [list fall_p $y_fall_p fall_n $y_fall_n latch_p $y_latch_p \
    latch_n $y_latch_n buf_p $y_buf_p buf_n $y_buf_n q $y_q qb $y_qb]
array set line [list q $y_q_line qb $y_qb_line]

# ------------------------------------------------------------------------------
# StrongARM latch
# ------------------------------------------------------------------------------
# Clocked tail on the axis, its sources on the strap below and its drains on a
# line over the diffusion. Its gates take the clock at both ends of the row,
# below the pair, so the clock lines keep away from the inputs.

proc tail_row {} {
    global tail_w tail_l tail_nf y_tail strap_low
    set strips {}
    for {set i 0} {$i <= $tail_nf} {incr i} {
        if {$i % 2} {
            lappend strips {tail over}
        } else {
            lappend strips [list vss $strap_low]
        }
    }
    set heads {}
    foreach side {left right} x {-1.53 1.53} {
        lappend heads [list 0 [expr {$tail_nf - 1}] 1 $x [list clk-$side $y_tail]]
    }
    fingers tail nmos $tail_w $tail_l $tail_nf 0 $y_tail $strips $heads
}

# Input pair on one diffusion, A B B A B A A B in pairs that share a drain
# strip, with two dummy fingers at each end on the tail. Gates leave below,
# drains above, and the tail strips take a line over the diffusion.
proc pair_row {} {
    global pair_w pair_l pair_nf y_pair y_inp y_inn y_fall_p y_fall_n
    set order {0 1 1 0 1 0 0 1}
    set nf    [expr {2 * $pair_nf + 4}]
    set pitch [expr {$pair_l + $::finger_space}]
    set rails [list [list inp fall_p $y_inp $y_fall_p] [list inn fall_n $y_inn $y_fall_n]]
    set strips [lrepeat [expr {$nf + 1}] {tail over}]
    set heads {}
    set pair 0
    foreach rail $order {
        lassign [lindex $rails $rail] gate drain y_gate y_drain
        set d [expr {3 + 2 * $pair}]
        lset strips $d [list $drain $y_drain $y_fall_p]
        lappend heads [list [expr {$d - 1}] $d -1 [strip_x 0 $pair_l $nf $d] \
                           [list $gate $y_gate $y_inn]]
        incr pair
    }
    fingers pair nmos $pair_w $pair_l $nf 0 $y_pair $strips $heads

    set head [expr {max($pair_l, 0.3) / 2.0}]
    set edge [expr {$y_pair + $pair_w / 2.0}]
    foreach middle [list 1 [expr {$nf - 1}]] {
        set sx [strip_x 0 $pair_l $nf $middle]
        set cy [poly_head [expr {$sx - $pitch / 2.0 - $head}] \
                    [expr {$sx + $pitch / 2.0 + $head}] $edge 1]
        rect metal1 [expr {$sx - $pitch - 0.13}] $y_pair [expr {$sx + $pitch + 0.13}] \
            [expr {$cy + 0.13}]
    }
}

# Latch NMOS, latch PMOS and the two reset PMOS of one half. The drain column
# of the latch NMOS runs on to the PMOS drain above it, and the gates of both
# take one column to the other latch node. The reset of the pair drain reaches
# its line below on Metal3.
proc latch_half {side fall latch other} {
    global latch_n_w latch_n_l latch_p_w reset_w digital_l track
    global y_latch y_reset y_latch_p y_fall_n y_clock_high strap_vdd
    set s $side
    set to_fall [list $fall $track($fall) $y_fall_n]
    fingers ${latch}_nmos nmos $latch_n_w $latch_n_l 2 [expr {$s * 1.89}] $y_latch \
        [list $to_fall [list $latch $track($latch)] $to_fall] \
        [list [list 0 1 1 [expr {$s * 1.26}] [list $other $track($other)]]]
    fingers ${latch}_pmos pmos $latch_p_w $digital_l 1 [expr {$s * 1.635}] $y_reset \
        [outward $s [list [list vdd $strap_vdd] [list $latch $track($latch)]]] \
        [list [list 0 0 -1 [expr {$s * 1.26}] [list $other $track($other)]]]

    set x [expr {$s * 3.30}]
    fingers ${latch}_reset pmos $reset_w $digital_l 2 $x $y_reset \
        [list [list vdd $strap_vdd] [list $latch $track($latch) $y_latch_p] [list vdd $strap_vdd]] \
        [list [list 0 1 -1 [expr {$x - $s * 0.51}] [list clk $y_clock_high]]]
    set x [expr {$s * 5.22}]
    fingers ${fall}_reset pmos $reset_w $digital_l 2 $x $y_reset \
        [list [list vdd $strap_vdd] [list $fall $y_latch_p {} landing] [list vdd $strap_vdd]] \
        [list [list 0 1 -1 [expr {$x - $s * 0.51}] [list clk $y_clock_high]]]
    riser $x $track($fall) $y_latch_p $y_fall_n
    reach $fall $track($fall) $x
}

# ------------------------------------------------------------------------------
# SR latch and buffers
# ------------------------------------------------------------------------------
# One half, PMOS above the vdd strap and NMOS below the upper vss strap, in
# columns away from the axis: the pull-down that a decision of the other half
# drives, the two buffers, the set stack and the holding pair. Gates and drains
# that the PMOS and NMOS of a column share take one Metal1 column across the
# channel, and the latch node rises to its column on Metal4. q and qb cross the
# axis on Metal3 lines over the PMOS and NMOS rows, far apart, since they swing
# against each other. The first buffer
# takes its gate a strip beyond its source, towards the axis, so the latch node
# runs a strip further from the buffer output that swings against it. The
# buffers keep their edge at the heads, so a wider one grows towards the strap.

proc digital_half {side latch buf other_buf set out outb mid} {
    global buffer1_p_w buffer1_n_w buffer2_w set_p_w hold_p_w stack_w pull_w digital_l
    global y_digital_p y_digital_n y_landing y_set y_mid y_buf_p y_latch_p y_qb line
    global y_buffer_top y_buffer_bottom
    global strap_vdd strap_high track
    set s $side
    set vdd  [list vdd $strap_vdd]
    set vss  [list vss $strap_high]
    set up   [list $mid $y_mid]

    fingers ${mid}_pull nmos $pull_w $digital_l 2 [expr {$s * 0.96}] $y_digital_n \
        [list $vss $up $vss] \
        [list [list 0 1 -1 [expr {$s * 0.45}] [list $other_buf $track($other_buf) $y_buf_p]]]

    set gate [list $latch $y_landing {} landing4]
    set x    [expr {$s * 2.625}]
    fingers ${buf}_pmos pmos $buffer1_p_w $digital_l 1 $x \
        [expr {$y_buffer_top - $buffer1_p_w / 2.0}] \
        [outward $s [list $vdd [list $buf $track($buf)]]] \
        [list [list 0 0 1 [expr {$s * 1.89}] $gate]]
    fingers ${buf}_nmos nmos $buffer1_n_w $digital_l 1 $x \
        [expr {$y_buffer_bottom + $buffer1_n_w / 2.0}] \
        [outward $s [list $vss [list $buf $track($buf)]]] \
        [list [list 0 0 -1 [expr {$s * 1.89}] $gate]]
    riser4 [expr {$s * 1.89}] $track($latch) $y_landing $y_latch_p
    reach $latch $track($latch) [expr {$s * 1.89}]

    set gate [list $buf $track($buf)]
    set x    [expr {$s * 4.035}]
    fingers ${set}_pmos pmos $buffer2_w $digital_l 1 $x \
        [expr {$y_buffer_top - $buffer2_w / 2.0}] \
        [outward $s [list $vdd [list $set $y_set]]] \
        [list [list 0 0 1 [expr {$s * 3.78}] $gate]]
    fingers ${set}_nmos nmos $buffer2_w $digital_l 1 $x \
        [expr {$y_buffer_bottom + $buffer2_w / 2.0}] \
        [outward $s [list $vss [list $set $y_set]]] \
        [list [list 0 0 -1 [expr {$s * 3.78}] $gate]]

    set gate [list $set $y_set]
    set drain [list $out $track($out) {} metal3 $line($out)]
    fingers ${out}_set pmos $set_p_w $digital_l 2 [expr {$s * 5.70}] $y_digital_p \
        [list $vdd $drain $vdd] \
        [list [list 0 1 1 [expr {$s * 5.19}] $gate]]
    fingers ${out}_stack nmos $stack_w $digital_l 1 [expr {$s * 5.445}] $y_digital_n \
        [outward $s [list $up $drain]] \
        [list [list 0 0 -1 [expr {$s * 5.19}] $gate]]

    set gate [list $outb $track($outb) {} metal3 $line($outb)]
    set x    [expr {$s * 7.365}]
    fingers ${out}_hold pmos $hold_p_w $digital_l 1 $x $y_digital_p \
        [outward $s [list [list $out $track($out) {} metal3 $line($out)] $vdd]] \
        [list [list 0 0 1 [expr {$s * 7.62}] $gate]]
    fingers ${mid}_hold nmos $pull_w $digital_l 1 $x $y_digital_n \
        [outward $s [list $up $vss]] \
        [list [list 0 0 -1 [expr {$s * 7.62}] $gate]]
}

# ------------------------------------------------------------------------------
# Slicer
# ------------------------------------------------------------------------------

proc slicer {} {
    global strap_low strap_vdd strap_high x_edge x_ground x_clock
    global y_tail y_pair y_latch y_reset y_buffer_top y_clock_high
    global y_inp y_inn y_q_line y_qb_line

    tail_row
    pair_row
    riser 0 $y_tail $y_pair
    reach tail $y_tail 0
    reach tail $y_pair 0
    foreach {side fall latch other} {-1 fall_p latch_p latch_n 1 fall_n latch_n latch_p} {
        latch_half $side $fall $latch $other
    }
    foreach {side latch buf other_buf set out outb mid} {
            -1 latch_p buf_p buf_n set_n   q  qb set_mid
             1 latch_n buf_n buf_p reset_n qb q  reset_mid} {
        digital_half $side $latch $buf $other_buf $set $out $outb $mid
    }

    # Clock from the tail gate to the reset gates, on both sides
    foreach side {-1 1} name {clk-left clk-right} {
        set x [expr {$side * $x_clock}]
        riser $x $y_tail $y_clock_high
        reach $name $y_tail $x
        reach clk $y_clock_high $x
    }
    draw_tracks

    # Straps, with the taps of the rows between them on the edge lines
    strap vss $strap_low  -$x_edge $x_edge p
    strap vdd $strap_vdd  -$x_edge $x_edge n
    strap vss $strap_high -$x_edge $x_edge p
    rect nwell [expr {-$x_edge - 0.3}] [expr {$y_reset - 0.81}] \
        [expr {$x_edge + 0.3}] [expr {$y_buffer_top + 0.31}]
    foreach side {-1 1} {
        set x [expr {$side * $x_ground}]
        riser $x $strap_low $strap_high
        foreach y [list $y_pair $y_latch] { tap $x $y }
    }

    name_net inp metal2 -2.0 $y_inp
    name_net inn metal2  2.0 $y_inn
    name_net clk metal2 -4.0 $y_tail
    name_net q   metal3  0.0 $y_q_line
    name_net qb  metal3  0.0 $y_qb_line
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

units microns
snap internal
box values 0 0 0 0
load brurx_slicer
slicer
write_views brurx_slicer {inp inn clk q qb vdd vss}
quit -noprompt
