# ==============================================================================
# afe.tcl                                    drawn TIA pair and limiting amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Widths are of one finger, as the kit's generators take them. A cover is the
# percentage of each strip of a common-centroid row that its contacts take.

set tia_nmos_w      1.5
set tia_nmos_l      0.13
set tia_nmos_nf     8
set tia_nmos_cover  40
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
set pair2_w         3.5
set pair2_l         0.25
set pair2_nf        8
set pair2_cover     50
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
set dummies         2
set input_gap       2.2
set input_pitch     1.2
set narrow_width    0.2

# The split tail needs an even count, the sink strings a multiple of four in
# four rows, and the common-centroid rows a multiple of eight, in pairs
# A B B A B A A B.
if {$tail1_nf % 2} { error "tail1_nf must be even for the layout" }
if {$sink_nf % 4} { error "sink_nf must be a multiple of four for the layout" }
foreach count {tia_nmos_nf tia_pmos_nf pair1_nf pair2_nf} {
    if {[set $count] % 8} { error "$count must be a multiple of eight for the layout" }
}

# Pairs of one rail by rail, the first half A B B A repeated and the second
# its mirror image with the rails exchanged. Every finger then has a partner
# of the other rail at the same distance from the other diffusion end, so
# both rails see the same end stress and share one centroid.
proc balanced_order {nf} {
    set half [lrepeat [expr {$nf / 8}] 0 1 1 0]
    set half [concat {*}$half]
    set order $half
    foreach rail [lreverse $half] { lappend order [expr {1 - $rail}] }
    return $order
}

# Tracks painted inside narrow take the minimum width. This keeps the two
# outputs over the narrow NMOS diffusion apart and the TIA nodes light.
proc narrow {script} {
    set wide $::track_width
    set ::track_width $::narrow_width
    uplevel 1 $script
    set ::track_width $wide
}

# ------------------------------------------------------------------------------
# TIA inverter rows
# ------------------------------------------------------------------------------
# Pairs A B B A B A A B on one diffusion per row. The gates of both rails are
# contacted between the rows, and each pair's heads in the two rows are one
# Metal1 column. The input tracks run on Metal2 between the rows, inp above inn
# on the left and below it on the right, so each input lies half its length
# beside each row. inn changes tracks through the Metal1 column of the first
# rail-n pair right of the axis, and inp passes over it on Metal3. The drains
# run on Metal2 over the diffusions, near the ends of the contacts but at least
# 0.4 um from the centre, so the NMOS drain tracks stay 0.6 um apart.

proc tia_inverters {y_pmos y_nmos strap_vdd strap_vss} {
    global tia_pmos_w tia_pmos_l tia_pmos_nf tia_pmos_cover
    global tia_nmos_w tia_nmos_l tia_nmos_nf tia_nmos_cover
    set y_mid   [expr {($y_pmos + $tia_pmos_w / 2.0 + $y_nmos - $tia_nmos_w / 2.0) / 2.0}]
    set y_upper [expr {$y_mid + $::input_pitch / 2.0}]
    set y_lower [expr {$y_mid - $::input_pitch / 2.0}]
    foreach {row type w l nf cover y strap strap_y rail} [list \
            pmos pmos $tia_pmos_w $tia_pmos_l $tia_pmos_nf $tia_pmos_cover $y_pmos -1 $strap_vdd vdd \
            nmos nmos $tia_nmos_w $tia_nmos_l $tia_nmos_nf $tia_nmos_cover $y_nmos  1 $strap_vss vss] {
        set drain_dy [expr {max(0.4, min(1.0, $w * $cover / 200.0 - 0.15))}]
        cc_row $row $type $w $l $cover 0 $y [balanced_order $nf] $rail {tiap tian} {inp inn} \
            [list [expr {-$strap}] [expr {-$strap}]] \
            [list tiap [expr {$strap * $drain_dy}] tian [expr {-$strap * $drain_dy}]] \
            [list inp $y_upper metal2 inn $y_lower metal2] $strap $strap_y $::dummies 1
    }
    set width [expr {$::track(pmos,width) + 0.8}]
    rect nwell [expr {-$width / 2.0}] $strap_vdd \
        [expr {$width / 2.0}] [expr {$y_pmos + $tia_pmos_w / 2.0 + 0.31}]

    # Crossing at the axis
    set x_inn [lindex $::track(pmos,inn,right) 1]
    set x_inp [lindex $::track(pmos,inp) 2]
    set x_far [lindex $::track(pmos,inp,right) 1]
    hwire metal2 $y_lower [lindex $::track(pmos,inn) 2] $x_inn
    via1 $x_inn $y_lower
    via2 $x_inp $y_upper
    via2 $x_far $y_lower
    vwire metal3 $x_inp $y_upper $y_mid
    hwire metal3 $y_mid $x_inp $x_far
    vwire metal3 $x_far $y_mid $y_lower
}

# ------------------------------------------------------------------------------
# Common-mode sinks
# ------------------------------------------------------------------------------
# Each group holds two strings of two units in series, vss sink in sink vss,
# so the input strip is shared. The groups of a row lie on one diffusion and
# share their vss strips, with a dummy finger at each end. The sinks stand in
# two blocks beside the TIA rows, each of two rows that face each other with
# their joined gates, A B A under B A B on the left and its mirror image with
# the rails exchanged on the right, so both rails share one centroid. The
# inputs run over the diffusion on Metal4 beside the strap and Metal3 beside
# the gates, which keeps the two inputs a layer apart, and the inner nodes of
# the strings run on tracks beside the straps. The input order turns over from
# one row to the other, so each input lies once beside the gates and once
# beside the inner nodes.

proc sink_row {row x y strap strap_y order} {
    global sink_w sink_l
    set rails  {{inp sink_p} {inn sink_n}}
    set pitch  [expr {$sink_l + $::finger_space}]
    set nf     [expr {4 * [llength $order] + 2}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $row w $sink_w l $sink_l nf $nf guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    select cell $row
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear

    # Gates of the units joined by one Metal1 bar, dummies shorted to vss
    set gate_edge  [expr {$y - $strap * $sink_w / 2.0}]
    set strap_edge [expr {$y + $strap * $sink_w / 2.0}]
    for {set j 0} {$j < $nf} {incr j} {
        set fx [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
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
    rect metal1 [expr {$x - $ends}] [expr {$bar - 0.08}] [expr {$x + $ends}] [expr {$bar + 0.08}]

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
        set sx [strip_x $x $sink_l $nf $i]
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
        set x1 [expr {min([lindex $xs 0], [lindex $xs end] - 0.5)}]
        set x2 [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}]
        hwire $track_layer $track_y($net) $x1 $x2
        set ::track($row,$net) [list $track_y($net) $x1 $x2 $track_layer]
    }

    # nbias takes the gate bar at the centre of the row
    set tap [expr {$bar - $strap * 0.3}]
    rect metal1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [expr {$bar - $strap * 0.45}]
    via1 $x $tap
    set ::track($row,nbias) [list $tap [expr {$x - 0.5}] [expr {$x + 0.5}]]
    set ::track($row,width) [expr {$nf * $pitch + 0.3}]
}

# Blocks centred at -x and x, rows named sink_low_left and so on
proc cm_sinks {x y_low y_high strap_low strap_high} {
    global sink_nf
    foreach {side name} {-1 left 1 right} {
        foreach {row y strap strap_y first} [list \
                low  $y_low  -1 $strap_low  [expr {$side < 0 ? 0 : 1}] \
                high $y_high  1 $strap_high [expr {$side < 0 ? 1 : 0}]] {
            set order {}
            for {set i 0} {$i < $sink_nf / 4} {incr i} {
                lappend order [expr {($i + $first) % 2}]
            }
            sink_row sink_${row}_$name [expr {$side * $x}] $y $strap $strap_y $order
        }
    }
}

# ------------------------------------------------------------------------------
# Feedback resistors
# ------------------------------------------------------------------------------
# Rf of rail p left of the axis and of rail n right of it, with a dummy strip
# on each side whose ends are both on vss. Each Rf is one strip, since the
# stability bench breaks the loop at the one rppd between inp and tiap.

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
# tracks. The input pair is A B B A B A A B in pairs on one diffusion, with its
# gates below it, towards the TIA, and its dummies above it. The heads of rail
# n cross the tiap track, so tiap runs on Metal2 and tian on Metal1.

proc la_stage1 {y_tail_low strap_low y_tail_high strap_high y_pair y_gates} {
    global tail1_w tail1_l tail1_nf pair1_w pair1_l pair1_nf pair1_cover
    set half [expr {$tail1_nf / 2}]
    mos_row tail1_low nmos $tail1_w $tail1_l 0 $y_tail_low -1 $strap_low \
        [list [list $half nbias tail1]] vss {tail1} {nbias}
    mos_row tail1_high nmos $tail1_w $tail1_l 0 $y_tail_high 1 $strap_high \
        [list [list $half nbias tail1]] vss {tail1} {nbias}
    set dy [expr {$pair1_w * $pair1_cover / 200.0 - 0.3}]
    narrow {
        cc_row pair1 nmos $pair1_w $pair1_l $pair1_cover 0 $y_pair [balanced_order $pair1_nf] tail1 \
            {stage1_n stage1_p} {tiap tian} {-1 -1} [list stage1_n $dy tail1 0 stage1_p -$dy] \
            [list tiap [lindex $y_gates 0] metal2 tian [lindex $y_gates 1] metal1] 1 0 $::dummies
    }
}

# Each load lies beside the pair, its lower end at the height of the pair's
# centre, and takes the stage-1 output on Metal3.
proc la_loads1 {x y} {
    global load1_w load1_l
    set ends {}
    foreach {name side} {load1_n -1 load1_p 1} {
        lappend ends [resistor $name $load1_w $load1_l [expr {$side * $x}] \
                          [expr {$y + $load1_l / 2.0 + 0.28}]]
    }
    return $ends
}

# ------------------------------------------------------------------------------
# LA stage 2
# ------------------------------------------------------------------------------
# The pair is A B B A B A A B in pairs on one diffusion on the axis, above the
# stage-1 pair, with its gates below it and its dummies above it. Its tail is
# one row across both halves, with the other tails. Each load stands beside
# the stage-1 pair with its upper end at the height of its output track, and
# its lower end takes vdd from the edge line.

proc la_stage2 {y_tail strap_tail y_pair y_gates} {
    global tail2_w tail2_l tail2_nf pair2_w pair2_l pair2_nf pair2_cover
    mos_row tail2 nmos $tail2_w $tail2_l 0 $y_tail -1 $strap_tail \
        [list [list $tail2_nf nbias tail2]] vss {tail2} {nbias}
    set dy [expr {$pair2_w * $pair2_cover / 200.0 - 0.3}]
    cc_row pair2 nmos $pair2_w $pair2_l $pair2_cover 0 $y_pair [balanced_order $pair2_nf] tail2 \
        {outn outp} {stage1_p stage1_n} {-1 -1} [list outn $dy tail2 0 outp -$dy] \
        [list stage1_p [lindex $y_gates 0] metal2 stage1_n [lindex $y_gates 1] metal1] 1 0 $::dummies
}

proc la_loads2 {x} {
    global load2_w load2_l
    set ends {}
    foreach {name side net} {load2_n -1 outn load2_p 1 outp} {
        set top [lindex $::track(pair2,$net) 0]
        lappend ends [resistor $name $load2_w $load2_l [expr {$side * $x}] \
                          [expr {$top - $load2_l / 2.0 - 0.28}]]
    }
    return $ends
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# Rows from the bottom: three tail rows, which take nbias, then Rf, the PMOS
# and NMOS rows with the sink blocks beside them, the two pairs and the loads.
# The LA pairs sit next to the TIA rows, so the TIA outputs stay short, and the
# sinks beside them, so the inputs do. Lines on Metal5 cross Rf: nbias from
# the axis and the inner nodes of the sinks from block to block, each below the
# other's verticals, and the LA tails pass outside them to their pairs. Each
# input reaches both sink blocks from its two tracks between the TIA rows and
# Rf from the track on its own side, and enters from the edge on its outer sink
# track. Each rail keeps its verticals on its own side of the axis.

proc core {} {
    global tia_pmos_w tia_nmos_w sink_w tail1_w tail2_w pair1_w pair2_w
    global rf_l resistor_pitch

    set strap_tail   0.0
    set y_tail_low   [expr {$strap_tail + 0.95 + $tail1_w / 2.0}]
    set y_tail_high  [expr {$y_tail_low + $tail1_w + 1.7}]
    set strap_tail2  [expr {$y_tail_high + $tail1_w / 2.0 + 0.95}]
    set y_tail2      [expr {$strap_tail2 + 0.95 + $tail2_w / 2.0}]
    set strap_rf     [expr {$y_tail2 + $tail2_w / 2.0 + 1.7}]
    set y_rf         [expr {$strap_rf + 1.0 + $rf_l / 2.0 + 0.53}]
    set strap_vdd    [expr {$y_rf + $rf_l / 2.0 + 0.53 + 1.2}]
    set strap_sink   [expr {$strap_vdd + 1.25}]
    set y_sink_low   [expr {$strap_sink + $sink_w / 2.0 + $::sink_gap + 1.75}]
    set y_sink_high  [expr {$y_sink_low + $sink_w + 2.0}]
    set y_pmos       [expr {$strap_vdd + 2.5 + $tia_pmos_w / 2.0}]
    set y_nmos       [expr {$y_pmos + ($tia_pmos_w + $tia_nmos_w) / 2.0 + $::input_gap}]
    set strap_pair   [expr {max($y_nmos + $tia_nmos_w / 2.0 + 2.5,
                                $y_sink_high + $sink_w / 2.0 + $::sink_gap + 1.75)}]
    set y_pair1      [expr {$strap_pair + 3.85 + $pair1_w / 2.0}]
    set pair_edge    [expr {$y_pair1 - $pair1_w / 2.0}]
    set pair_top     [expr {$y_pair1 + $pair1_w / 2.0}]
    set y_pair2      [expr {$pair_top + 2.7 + $pair2_w / 2.0}]
    set strap_top    [expr {$y_pair2 + $pair2_w / 2.0 + 1.4}]

    # Devices
    la_stage1 $y_tail_low $strap_tail $y_tail_high $strap_tail2 $y_pair1 \
        [list [expr {$pair_edge - 0.6}] [expr {$pair_edge - 1.8}]]
    la_stage2 $y_tail2 $strap_tail2 $y_pair2 [list [expr {$pair_top + 2.1}] [expr {$pair_top + 0.9}]]
    set x_gap   [expr {$::track(pair1,width) / 2.0 + 0.75}]
    set x_load2 [expr {$x_gap + 1.5}]
    set x_load1 [expr {$x_load2 + 2.5}]
    set rf_ends [feedback_resistors $y_rf $strap_rf]
    narrow { tia_inverters $y_pmos $y_nmos $strap_vdd $strap_pair }
    set x_near  [expr {$::track(pmos,width) / 2.0 + 1.0}]
    set x_far   [expr {$x_near + 1.2}]
    set sink_width [expr {($::sink_nf + 2) * ($::sink_l + $::finger_space) + 0.3}]
    set x_sink  [expr {$x_far + 0.45 + $sink_width / 2.0}]
    narrow { cm_sinks $x_sink $y_sink_low $y_sink_high $strap_sink $strap_pair }
    set load1_ends [la_loads1 $x_load1 $y_pair1]
    set load2_ends [la_loads2 $x_load2]

    # Metal5 columns, from the axis outwards
    set x_sink_p [expr {$x_sink - $sink_width / 2.0 + 2.2}]
    set x_sink_n [expr {$x_sink_p + 2.5}]
    set x_nbias  [expr {$x_sink + 2.76}]
    set x_tail1  [expr {$x_sink + 4.4}]
    set x_tail2  [expr {$x_sink + 7.4}]

    # Straps
    set edge [expr {$x_sink + $sink_width / 2.0 + 2.0}]
    set inner [expr {$x_sink - $sink_width / 2.0 - 0.3}]
    strap vss $strap_tail  -$edge $edge p
    strap vss $strap_tail2 -$edge $edge p
    strap vss $strap_rf    -$edge $edge p
    strap vdd $strap_vdd   -$edge $edge n
    strap vss $strap_sink  -$edge -$inner p
    strap vss $strap_sink  $inner $edge p
    strap vss $strap_pair  -$edge $edge p
    strap vdd $strap_top   -$edge $edge none
    foreach side {-1 1} {
        set x [expr {$side * ($edge - 0.3)}]
        vwire metal3 $x $strap_tail $strap_pair
        foreach y [list $strap_tail $strap_tail2 $strap_rf $strap_sink $strap_pair] {
            via2 $x $y
        }
        set x [expr {$side * ($edge - 1.0)}]
        vwire metal3 $x $strap_vdd $strap_top
        foreach y [list $strap_vdd $strap_top] { via2 $x $y }
    }

    # TIA inputs
    # In each block an input runs the length of one row and takes one group of
    # the other, joined on Metal4 near the centre. The near line joins the input
    # of the side's rail to its track and Rf, the far line the other input.
    set x_rf [expr {0.5 * $resistor_pitch}]
    lassign $rf_ends rf_low rf_high
    foreach {side input other block} {-1 inp inn left 1 inn inp right} {
        set near [expr {$side * $x_near}]
        set far  [expr {$side * $x_far}]
        set low  sink_low_$block
        set high sink_high_$block
        foreach net [list $input $other] dx {-1.5 1.5} {
            set x  [expr {$side * ($x_sink - $dx)}]
            set ys {}
            foreach row [list $low $high] {
                set y [tap_track $row $net $x]
                if {[lindex $::track($row,$net) 3] eq "metal3"} { via3 $x $y }
                lappend ys $y
            }
            vwire metal4 $x {*}$ys
        }

        via2 [expr {$side * $x_rf}] $rf_low
        hwire metal3 $rf_low [expr {$side * $x_rf}] $near
        via3 $near $rf_low
        tap_track $low $input $near
        narrow { set y [tap_track pmos [expr {$input eq "inp" ? "inp" : "inn,right"}] $near] }
        via3 $near $y
        narrow { vwire metal4 $near $rf_low $y }

        set y_sink [tap_track $high $other $far]
        narrow { set y [tap_track pmos [expr {$other eq "inp" ? "inp,right" : "inn"}] $far] }
        via3 $far $y
        vwire metal4 $far $y $y_sink

        lassign $::track($low,$input) y x1 x2
        hwire metal4 $y [expr {$side < 0 ? $x1 : $x2}] [expr {$side * $edge}]
        name_net $input metal4 [expr {$side * ($edge - 0.2)}] $y
    }

    # TIA outputs, on Metal4 over the rows
    foreach {side output} {-1 tiap 1 tian} {
        set x [expr {$side * $x_rf}]
        via2 $x $rf_high
        via3 $x $rf_high
        foreach row {pmos nmos} {
            narrow { via3 $x [tap_track $row $output $x] }
        }
        narrow { set top [tap_track pair1 $output $x] }
        via3 $x $top
        narrow { vwire metal4 $x $rf_high $top }
        name_net $output metal4 $x [expr {($y_nmos + $strap_pair) / 2.0}]
    }

    # Inner nodes of the sink strings and bias, across Rf on Metal5
    set y_cross [expr {$y_rf + 2.0}]
    foreach {net x} [list sink_p $x_sink_p sink_n $x_sink_n nbias $x_nbias] {
        foreach side {-1 1} block {left right} {
            set xs [expr {$side * $x}]
            tap_track5 sink_low_$block $net $xs
            vwire metal5 $xs $y_cross [tap_track5 sink_high_$block $net $xs]
        }
        hwire metal5 $y_cross -$x $x
        set y_cross [expr {$y_cross - 2.0}]
    }
    set y_gates [tap_track5 tail1_low nbias 0]
    vwire metal3 0 $y_gates [tap_track tail1_high nbias 0]
    vwire metal5 0 $y_gates [expr {$y_cross + 2.0}]
    tap_track5 tail2 nbias 0
    name_net nbias metal5 0 $strap_tail2

    # LA tails
    foreach side {-1 1} {
        set x_pair [expr {$side * ($::track(pair1,width) / 2.0 - 1.2)}]
        set x_side [expr {$side * $x_tail1}]
        tap_track5 tail1_high tail1 $x_side
        set y_pair [tap_track5 pair1 tail1 $x_pair]
        vwire metal5 $x_side [tap_track5 tail1_low tail1 $x_side] $y_pair
        hwire metal5 $y_pair $x_side $x_pair
    }
    name_net xla_tail1 metal5 [expr {-$x_tail1}] $strap_tail2
    foreach side {-1 1} {
        set x_pair [expr {$side * ($::track(pair2,width) / 2.0 - 1.2)}]
        set x      [expr {$side * $x_tail2}]
        set y_pair [tap_track5 pair2 tail2 $x_pair]
        vwire metal5 $x [tap_track5 tail2 tail2 $x] $y_pair
        hwire metal5 $y_pair $x $x_pair
    }
    name_net xla_tail2 metal5 [expr {-$x_tail2}] $strap_rf

    # Stage-1 outputs to the loads and to stage 2
    foreach {side net} {-1 stage1_n 1 stage1_p} ends $load1_ends {
        lassign $ends low high
        set x    [expr {$side * $x_gap}]
        set load [expr {$side * $x_load1}]
        set y    [tap_track pair1 $net $x]
        vwire metal3 $x $y [tap_track pair2 $net $x]
        hwire metal3 $y $x $load
        vwire metal3 $load $y $low
        via2 $load $low
        vwire metal2 $load $high $strap_top
    }

    # Stage-2 outputs
    foreach {side net} {-1 outn 1 outp} ends $load2_ends {
        lassign $ends low high
        lassign $::track(pair2,$net) y x1 x2
        set x [expr {$side * $x_load2}]
        hwire metal2 $y $x [expr {$side < 0 ? $x1 : $x2}]
        name_net $net metal2 $x $y
        set x_vdd [expr {$side * ($edge - 1.0)}]
        hwire metal2 $low $x $x_vdd
        via2 $x_vdd $low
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
write_fingers brurx_afe_fingers.txt
write_views brurx_afe {inp inn tiap tian outp outn nbias vdd vss}
quit -noprompt
