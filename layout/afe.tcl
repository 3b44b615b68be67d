# ==============================================================================
# afe.tcl                                    drawn TIA pair and limiting amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Widths are of one finger, as the kit's generators take them. A cover is the
# percentage of each strip of a common-centroid row that its contacts take.

set tia_nmos_w      3.0
set tia_nmos_l      0.13
set tia_nmos_nf     4
set tia_nmos_cover  50
set tia_pmos_w      4.5
set tia_pmos_l      0.13
set tia_pmos_nf     8
set tia_pmos_cover  30
set sink_w          2.0
set sink_l          1.0
set sink_nf         12
set rf_w            1.0
set rf_l            14.0
set pair1_w         6.25
set pair1_l         0.35
set pair1_nf        8
set pair1_cover     30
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
# Shared painting
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

set resistor_pitch  2.5
set sink_gap        1.1

# The split tail and the sink strings need even counts, and the
# common-centroid rows a multiple of four, in pairs A B B A.
foreach count {sink_nf tail1_nf} {
    if {[set $count] % 2} { error "$count must be even for the layout" }
}
foreach count {tia_nmos_nf tia_pmos_nf pair1_nf} {
    if {[set $count] % 4} { error "$count must be a multiple of four for the layout" }
}

# ------------------------------------------------------------------------------
# TIA inverter rows
# ------------------------------------------------------------------------------
# Common centroid A B B A in pairs, on one diffusion per row. The gates of rail
# p are contacted between the rows and share one Metal1 track, and those of
# rail n on the outer sides, on Metal2 tracks that the sources cross in Metal1
# on their way to the straps. The drains run on Metal2 over the diffusions,
# each on the side of the other rail's gates.

proc tia_inverters {y_pmos y_nmos strap_vdd strap_vss} {
    global tia_pmos_w tia_pmos_l tia_pmos_nf tia_pmos_cover
    global tia_nmos_w tia_nmos_l tia_nmos_nf tia_nmos_cover
    set y_inp [expr {($y_pmos + $tia_pmos_w / 2.0 + $y_nmos - $tia_nmos_w / 2.0) / 2.0}]
    foreach {row type w l nf cover y strap strap_y rail} [list \
            pmos pmos $tia_pmos_w $tia_pmos_l $tia_pmos_nf $tia_pmos_cover $y_pmos -1 $strap_vdd vdd \
            nmos nmos $tia_nmos_w $tia_nmos_l $tia_nmos_nf $tia_nmos_cover $y_nmos  1 $strap_vss vss] {
        set quarter [expr {$nf / 4}]
        set order [concat [lrepeat $quarter 0] [lrepeat [expr {2 * $quarter}] 1] \
                       [lrepeat $quarter 0]]
        set drain_dy [expr {min(1.0, $w * $cover / 200.0 - 0.3)}]
        set y_inn [expr {$y + $strap * ($w / 2.0 + 0.45)}]
        cc_row $row $type $w $l $cover 0 $y $order $rail {tiap tian} {inp inn} \
            [list [expr {-$strap}] $strap] \
            [list tiap [expr {$strap * $drain_dy}] tian [expr {-$strap * $drain_dy}]] \
            [list inp $y_inp metal1 inn $y_inn metal2] $strap $strap_y
    }
    set width [expr {$::track(pmos,width) + 0.8}]
    rect nwell [expr {-$width / 2.0}] $strap_vdd \
        [expr {$width / 2.0}] [expr {$y_pmos + $tia_pmos_w / 2.0 + 0.31}]
}

# ------------------------------------------------------------------------------
# Common-mode sinks
# ------------------------------------------------------------------------------
# Each group holds two strings of two units in series, vss sink in sink vss,
# so the input strip is shared. The groups of a row lie on one diffusion and
# share their vss strips, with a dummy finger at each end. Groups of the two
# rails alternate in two rows, A B A B A B under B A B A B A, so both rails
# share one centroid, and the rows face each other with their joined gates. The inputs run over the diffusion on Metal4
# beside the strap and Metal3 beside the gates, which take less of the gates
# and strips below than Metal2 and keep the two inputs a layer apart, and the
# inner nodes of the strings run on tracks beside the straps. The input order
# turns over from one row to the other, so each input lies once beside the
# gates and once beside the inner nodes.

proc sink_row {row y strap strap_y order} {
    global sink_w sink_l
    set rails  {{inp sink_p} {inn sink_n}}
    set pitch  [expr {$sink_l + $::finger_space}]
    set nf     [expr {4 * [llength $order] + 2}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $row w $sink_w l $sink_l nf $nf guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    select cell $row
    lassign [box values] x1 y1 x2 y2
    move to [expr {-($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear

    # Gates of the units joined by one Metal1 bar, dummies shorted to vss
    set gate_edge  [expr {$y - $strap * $sink_w / 2.0}]
    set strap_edge [expr {$y + $strap * $sink_w / 2.0}]
    for {set j 0} {$j < $nf} {incr j} {
        set fx [expr {($j + 0.5 - $nf / 2.0) * $pitch}]
        set x1 [expr {$fx - $sink_l / 2.0}]
        set x2 [expr {$fx + $sink_l / 2.0}]
        if {$j == 0 || $j == $nf - 1} {
            set cy [poly_head $x1 $x2 $strap_edge $strap]
            rect metal1 [expr {$fx - $pitch / 2.0 - 0.13}] $y [expr {$fx + $pitch / 2.0 + 0.13}] $strap_y
        } else {
            set bar [poly_head $x1 $x2 $gate_edge [expr {-$strap}]]
        }
    }
    set ends [expr {($nf / 2.0 - 1.5) * $pitch + 0.13}]
    rect metal1 -$ends [expr {$bar - 0.08}] $ends [expr {$bar + 0.08}]

    set inputs {}
    set sinks  {}
    foreach rail $order {
        lassign [lindex $rails $rail] input sink
        if {$input ni $inputs} {
            lappend inputs $input
            lappend sinks $sink
        }
    }
    foreach input $inputs sink $sinks j {0 1} layer_j {metal4 metal3} {
        set layer($input)   $layer_j
        set track_y($input) [expr {$y - $strap * ($j - 0.5) * ($sink_w - 0.5)}]
        set track_y($sink)  [expr {$y + $strap * ($sink_w / 2.0 + $::sink_gap + $j * $::track_pitch)}]
    }

    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip_x 0 $sink_l $nf $i]
        set k  [expr {($i - 1) % 4}]
        if {$i < 2 || $i > $nf - 2 || $k == 0} {
            rect metal1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] $strap_y
            continue
        }
        lassign [lindex $rails [lindex $order [expr {($i - 1) / 4}]]] input sink
        if {$k == 2} {
            via1 $sx $track_y($input)
            rect metal2 [expr {$sx - 0.15}] [expr {$track_y($input) - 0.25}] \
                [expr {$sx + 0.15}] [expr {$track_y($input) + 0.25}]
            via2 $sx $track_y($input)
            if {$layer($input) eq "metal4"} { via3 $sx $track_y($input) }
            lappend reach($input) $sx
        } else {
            rect metal1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] $track_y($sink)
            via1 $sx $track_y($sink)
            lappend reach($sink) $sx
        }
    }
    foreach net [array names reach] {
        set track_layer [expr {$net in $inputs ? $layer($net) : "metal2"}]
        set xs [lsort -real $reach($net)]
        hwire $track_layer $track_y($net) [lindex $xs 0] [lindex $xs end]
        set ::track($row,$net) [list $track_y($net) [lindex $xs 0] [lindex $xs end] $track_layer]
    }

    # nbias takes the gate bar at the axis
    set tap [expr {$bar - $strap * 0.3}]
    rect metal1 -0.15 $bar 0.15 [expr {$bar - $strap * 0.45}]
    via1 0 $tap
    set ::track($row,nbias) [list $tap -0.5 0.5]
    set ::track($row,width) [expr {$nf * $pitch + 0.3}]
}

proc cm_sinks {y_low y_high strap_low strap_high} {
    global sink_nf
    foreach {row y strap strap_y first} [list \
            sink_low  $y_low  -1 $strap_low  0 \
            sink_high $y_high  1 $strap_high 1] {
        set order {}
        for {set i 0} {$i < $sink_nf / 2} {incr i} {
            lappend order [expr {($i + $first) % 2}]
        }
        sink_row $row $y $strap $strap_y $order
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
# The tail is split over two rows that face each other across their gate
# tracks. The input pair is A B B A in pairs on one diffusion, with its gates
# below it, towards the TIA, and its dummies above it. Rail n takes the outer
# pairs here, since rail p takes them in the TIA rows, so each TIA output has
# one long gate or drain track.

proc la_stage1 {y_tail_low strap_low y_tail_high strap_high y_pair y_gates} {
    global tail1_w tail1_l tail1_nf pair1_w pair1_l pair1_nf pair1_cover
    set half [expr {$tail1_nf / 2}]
    mos_row tail1_low nmos $tail1_w $tail1_l 0 $y_tail_low -1 $strap_low \
        [list [list $half nbias tail1]] vss {tail1} {nbias}
    mos_row tail1_high nmos $tail1_w $tail1_l 0 $y_tail_high 1 $strap_high \
        [list [list $half nbias tail1]] vss {tail1} {nbias}
    set quarter [expr {$pair1_nf / 4}]
    set order [concat [lrepeat $quarter 1] [lrepeat [expr {2 * $quarter}] 0] \
                   [lrepeat $quarter 1]]
    set dy [expr {$pair1_w * $pair1_cover / 200.0 - 0.3}]
    cc_row pair1 nmos $pair1_w $pair1_l $pair1_cover 0 $y_pair $order tail1 {stage1_n stage1_p} \
        {tiap tian} {-1 -1} [list stage1_n $dy tail1 0 stage1_p -$dy] \
        [list tiap [lindex $y_gates 0] metal1 tian [lindex $y_gates 1] metal1] 1 0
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
# The pair is mirrored about the axis, and its tail is one row across both
# halves, with the other tails.

proc la_stage2 {y_tail strap_tail y_pair strap_pair x_pair} {
    global tail2_w tail2_l tail2_nf pair2_w pair2_l pair2_nf
    mos_row tail2 nmos $tail2_w $tail2_l 0 $y_tail -1 $strap_tail \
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
# Rows from the bottom: three tail rows and two sink rows, which take nbias,
# then Rf, the PMOS and NMOS rows, the two pairs and the loads. The LA pairs
# sit next to the TIA rows, so the TIA outputs stay short, and the LA tails
# reach their pairs on Metal5. nbias runs on the axis in Metal5 from the tail
# gates to the gates between the sink rows and stops there, so each TIA input
# crosses it once, over the lower sink row. The two sink rows of an input are
# joined by a Metal3 line beyond the outer end of the rows and their gates,
# and the input enters there from the edge on Metal4. Each rail keeps its
# verticals on its own side of the axis.

proc core {} {
    global tia_pmos_w tia_nmos_w sink_w tail1_w tail2_w pair1_w pair2_w
    global rf_l load1_l load2_l resistor_pitch

    set strap_tail   0.0
    set y_tail_low   [expr {$strap_tail + 0.95 + $tail1_w / 2.0}]
    set y_tail_high  [expr {$y_tail_low + $tail1_w + 1.7}]
    set strap_tail2  [expr {$y_tail_high + $tail1_w / 2.0 + 0.95}]
    set y_tail2      [expr {$strap_tail2 + 0.95 + $tail2_w / 2.0}]
    set strap_sink   [expr {$y_tail2 + $tail2_w / 2.0 + 1.7}]
    set y_sink_low   [expr {$strap_sink + $sink_w / 2.0 + $::sink_gap + 1.75}]
    set y_sink_high  [expr {$y_sink_low + $sink_w + 2.0}]
    set strap_rf     [expr {$y_sink_high + $sink_w / 2.0 + $::sink_gap + 1.75}]
    set y_rf         [expr {$strap_rf + 1.0 + $rf_l / 2.0 + 0.53}]
    set strap_vdd    [expr {$y_rf + $rf_l / 2.0 + 0.53 + 1.2}]
    set y_pmos       [expr {$strap_vdd + 2.5 + $tia_pmos_w / 2.0}]
    set y_nmos       [expr {$y_pmos + ($tia_pmos_w + $tia_nmos_w) / 2.0 + 1.4}]
    set strap_pair   [expr {$y_nmos + $tia_nmos_w / 2.0 + 2.5}]
    set y_pair1      [expr {$strap_pair + 3.85 + $pair1_w / 2.0}]
    set y_pair2      [expr {$strap_pair + $pair2_w / 2.0 + 2.35}]
    set y_load1      [expr {$y_pair1 + $pair1_w / 2.0 + 1.6 + $load1_l / 2.0}]
    set y_load2      [expr {$y_pair2 + $pair2_w / 2.0 + 1.6 + $load2_l / 2.0}]
    set strap_top    [expr {max($y_load1 + $load1_l / 2.0, $y_load2 + $load2_l / 2.0) + 1.5}]
    set pair_edge    [expr {$y_pair1 - $pair1_w / 2.0}]

    # Devices
    la_stage1 $y_tail_low $strap_tail $y_tail_high $strap_tail2 $y_pair1 \
        [list [expr {$pair_edge - 0.6}] [expr {$pair_edge - 1.8}]]
    set x_gap   [expr {$::track(pair1,width) / 2.0 + 1.0}]
    set x_pair2 [expr {$x_gap + 1.0 + ($::pair2_nf * ($::pair2_l + $::finger_space) + 0.3) / 2.0}]
    la_stage2 $y_tail2 $strap_tail2 $y_pair2 $strap_pair $x_pair2
    cm_sinks $y_sink_low $y_sink_high $strap_sink $strap_rf
    set rf_ends [feedback_resistors $y_rf $strap_rf]
    tia_inverters $y_pmos $y_nmos $strap_vdd $strap_pair
    set load1_ends [la_loads1 $y_load1]
    set strip [expr {($::pair2_l + $::finger_space) * 1.5}]
    set load2_ends [la_loads2 $y_load2 [expr {-$x_pair2 + $strip}] [expr {$x_pair2 - $strip}]]

    # Straps
    set edge [expr {$::track(tail1_low,width) / 2.0 + 0.6}]
    strap vss $strap_tail  -$edge $edge p
    strap vss $strap_tail2 -$edge $edge p
    strap vss $strap_sink  -$edge $edge p
    strap vss $strap_rf    -$edge $edge p
    strap vdd $strap_vdd   -$edge $edge n
    strap vss $strap_pair  -$edge $edge p
    strap vdd $strap_top   -$edge $edge none
    foreach side {-1 1} {
        set x [expr {$side * ($edge - 0.3)}]
        vwire metal3 $x $strap_tail $strap_pair
        foreach y [list $strap_tail $strap_tail2 $strap_sink $strap_rf $strap_pair] {
            via2 $x $y
        }
        set x [expr {$side * ($edge - 1.0)}]
        vwire metal3 $x $strap_vdd $strap_top
        foreach y [list $strap_vdd $strap_top] { via2 $x $y }
    }

    # TIA inputs
    set x_rf   [expr {0.5 * $resistor_pitch}]
    set x_tia  [expr {$::track(pmos,width) / 2.0 + 0.8}]
    set x_sink [expr {$::track(sink_low,width) / 2.0 + 0.5}]
    lassign $rf_ends rf_low rf_high
    foreach {side input} {-1 inp 1 inn} {
        set x_in [expr {$side * $x_rf}]
        set x_up [expr {$side * $x_tia}]
        set x_end [expr {$side * $x_sink}]
        set y_low [tap_track sink_low $input $x_end]
        vwire metal3 $x_end $y_low [tap_track sink_high $input $x_end]
        set y_high [tap_track sink_high $input $x_up]
        via2 $x_in $rf_low
        hwire metal3 $rf_low $x_in $x_up
        if {$input eq "inp"} {
            set top [tap_track pmos inp $x_up]
        } else {
            tap_track pmos inn $x_up
            set top [tap_track nmos inn $x_up]
        }
        vwire metal3 $x_up $y_high $top
        if {[lindex $::track(sink_low,$input) 3] eq "metal3"} { via3 $x_end $y_low }
        hwire metal4 $y_low $x_end [expr {$side * $edge}]
        name_net $input metal4 [expr {$side * ($edge - 0.2)}] $y_low
    }

    # TIA outputs, on Metal4 over the rows
    foreach {side output} {-1 tiap 1 tian} {
        set x [expr {$side * $x_rf}]
        via2 $x $rf_high
        via3 $x $rf_high
        foreach row {pmos nmos pair1} {
            set top [tap_track $row $output $x]
            via3 $x $top
        }
        vwire metal4 $x $rf_high $top
        name_net $output metal4 $x [expr {($y_nmos + $strap_pair) / 2.0}]
    }

    # Inner nodes of the sink strings
    foreach {side net} {-1 sink_p 1 sink_n} {
        set x [expr {$side * 9.0}]
        vwire metal5 $x [tap_track5 sink_low $net $x] [tap_track5 sink_high $net $x]
    }

    # Bias on the axis
    set y_gates [tap_track5 tail1_low nbias 0]
    vwire metal3 0 $y_gates [tap_track tail1_high nbias 0]
    vwire metal5 0 $y_gates [tap_track5 sink_high nbias 0]
    foreach row {tail2 sink_low} { tap_track5 $row nbias 0 }
    name_net nbias metal5 0 $strap_tail2

    # LA tails
    # The stage-1 tail passes the TIA rows outside them and turns in at the end of
    # its pair.
    foreach side {-1 1} {
        set x_pair [expr {$side * ($::track(pair1,width) / 2.0 - 1.2)}]
        set x_side [expr {$side * ($x_tia + 1.5)}]
        tap_track5 tail1_high tail1 $x_side
        set y_pair [tap_track5 pair1 tail1 $x_pair]
        vwire metal5 $x_side [tap_track5 tail1_low tail1 $x_side] $y_pair
        hwire metal5 $y_pair $x_side $x_pair
    }
    name_net xla_tail1 metal5 [expr {-$x_tia - 1.5}] $strap_tail2
    foreach {side row} {-1 pair2_n 1 pair2_p} {
        set x [expr {$side * ($x_pair2 + $strip)}]
        vwire metal5 $x [tap_track5 tail2 tail2 $x] [tap_track5 $row tail2 $x]
    }
    name_net xla_tail2 metal5 [expr {-$x_pair2 - $strip}] $strap_sink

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
load brurx_afe
core
write_views brurx_afe {inp inn tiap tian outp outn nbias vdd vss}
quit -noprompt
