# ==============================================================================
# injector.tcl                               drawn steered test-current sink
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Widths are of one finger, as the kit's generators take them. The sink keeps
# one finger of 1.58 um, since two of 0.79 um mirror about 11 % less current
# at ss_cold and leave the test current under its window. A cover is the
# percentage of each strip that its contacts take.

set sink_w          1.58
set sink_l          1.0
set sink_cover      70
set switch_w        1.0
set switch_l        0.13
set switch_nf       2
set switch_cover    30
set logic_l         0.13
set logic_nmos_w    0.3
set inverter_pmos_w 0.6
set nor_pmos_w      1.0

# ------------------------------------------------------------------------------
# Shared painting
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

set column_pitch    1.4
set output_offset   0.6

if {$switch_nf != 2} { error "switch_nf must be 2: one drain strip between two sources" }

# ------------------------------------------------------------------------------
# Sink
# ------------------------------------------------------------------------------
# Three fingers on one diffusion: a dummy on vss, the sink, and a dummy shorted
# to the sink's drain, so the sink sits at no diffusion end. Netgen drops a
# dummy only when all its terminals share one net, so the second dummy's gate
# is on the drain too, not on vss. The sink's drain strip is on the axis, and
# its gate head takes nbias out to the left edge.

proc sink_row {y strap_vss x_left} {
    global sink_w sink_l sink_cover
    set pitch [expr {$sink_l + $::finger_space}]
    set x     [expr {-$pitch / 2.0}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos sink w $sink_w l $sink_l nf 3 guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 diffcov $sink_cover
    select cell sink
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear

    set bottom [expr {$y - $sink_w / 2.0}]
    set top    [expr {$y + $sink_w / 2.0}]
    set half   [expr {$sink_l / 2.0}]

    # Dummy on vss
    set fx [expr {$x - $pitch}]
    poly_head [expr {$fx - $half}] [expr {$fx + $half}] $bottom -1
    rect metal1 [expr {$fx - $pitch / 2.0 - 0.13}] $y [expr {$fx + $pitch / 2.0 + 0.13}] $strap_vss

    # Sink
    set y_bias [poly_head [expr {$x - $half}] [expr {$x + $half}] $top 1]
    rect metal1 [expr {$x - 0.13}] [expr {$y_bias - 0.08}] [expr {$x + 0.13}] [expr {$y_bias + 0.08}]
    hwire metal1 $y_bias $x_left $x

    # Dummy on the drain
    set fx [expr {$x + $pitch}]
    set cy [poly_head [expr {$fx - $half}] [expr {$fx + $half}] $top 1]
    rect metal1 -0.13 $y [expr {$pitch + 0.13}] [expr {$cy + 0.13}]
    via1 0 $y
    rect metal2 -0.15 [expr {$y - 0.25}] 0.15 [expr {$y + 0.25}]
    via2 0 $y

    set ::track(sink,width) [expr {3 * $pitch + 0.3}]
    set ::track(sink,nbias) $y_bias
}

# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------
# One diffusion of eight fingers: a dummy, the switch to outp, the dump to
# vdd, the switch to outn and a dummy. Each switch is a pair on its own drain
# strip between two sink strips, so the three have one orientation and outp
# and outn lie mirrored about the axis. The gate heads sit below the row,
# towards the gate tracks, and the dummies are shorted to the sink there. The
# sink runs on Metal2 over the lower half of the row and the drains leave
# upwards.

proc switch_row {y gate_tracks} {
    global switch_w switch_l switch_cover
    set pitch [expr {$switch_l + $::finger_space}]
    set nf    8
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos switches w $switch_w l $switch_l nf $nf guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 diffcov $switch_cover
    select cell switches
    lassign [box values] x1 y1 x2 y2
    move to [expr {-($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear

    set edge    [expr {$y - $switch_w / 2.0}]
    set y_sink  [expr {$y - 0.26}]
    set y_drain [expr {$y + 0.26}]

    # Dummies
    foreach j [list 0 [expr {$nf - 1}]] {
        set fx [expr {($j + 0.5 - $nf / 2.0) * $pitch}]
        set cy [poly_head [expr {$fx - 0.15}] [expr {$fx + 0.15}] $edge -1]
        rect metal1 [expr {$fx - $pitch / 2.0 - 0.13}] $y \
            [expr {$fx + $pitch / 2.0 + 0.13}] [expr {$cy - 0.13}]
    }

    # Sink strips
    for {set i 1} {$i < $nf} {incr i 2} {
        via1 [strip_x 0 $switch_l $nf $i] $y_sink
    }
    hwire metal2 $y_sink [strip_x 0 $switch_l $nf 1] [strip_x 0 $switch_l $nf [expr {$nf - 1}]]

    # Pairs
    set pair 0
    foreach {gate track_y} $gate_tracks {
        set dx [strip_x 0 $switch_l $nf [expr {2 * $pair + 2}]]
        set cy [poly_head [expr {$dx - $pitch / 2.0 - $switch_l / 2.0}] \
                    [expr {$dx + $pitch / 2.0 + $switch_l / 2.0}] $edge -1]
        rect metal1 [expr {$dx - 0.13}] [expr {$cy + 0.08}] [expr {$dx + 0.13}] $track_y
        via1 $dx $track_y
        via1 $dx $y_drain
        set ::track(switch,$gate) $dx
        incr pair
    }
    set ::track(switch,width) [expr {$nf * $pitch + 0.3}]
    return [list $y_sink $y_drain]
}

# ------------------------------------------------------------------------------
# Steering logic
# ------------------------------------------------------------------------------
# Six columns, each a PMOS over an NMOS with their gates joined by a Metal1
# line through the channel between the rows. A column's drains meet on a
# Metal1 line beside it, except in the first column of each NOR, whose PMOS
# drain feeds the series PMOS of the next column directly. The inputs and
# outputs cross the channel on Metal2 tracks. Columns are {nmos pmos pmos_w
# gate nmos_drain pmos_source pmos_drain}, and a PMOS source of vdd goes to
# its strap.

proc logic {x y_nmos y_pmos strap_vss strap_vdd tracks} {
    global logic_l logic_nmos_w inverter_pmos_w nor_pmos_w column_pitch output_offset
    set columns [list \
        [list M6  M5  $inverter_pmos_w en     en_n    vdd    en_n   ] \
        [list M8  M7  $inverter_pmos_w data   data_n  vdd    data_n ] \
        [list M11 M9  $nor_pmos_w      en_n   steer_p vdd    nor_p  ] \
        [list M12 M10 $nor_pmos_w      data_n steer_p nor_p  steer_p] \
        [list M15 M13 $nor_pmos_w      en_n   steer_n vdd    nor_n  ] \
        [list M16 M14 $nor_pmos_w      data   steer_n nor_n  steer_n]]
    foreach {net y} $tracks { set track_y($net) $y }

    set xc $x
    foreach column $columns {
        lassign $column nmos pmos pmos_w gate nmos_drain pmos_source pmos_drain
        mos logic_$nmos nmos $logic_nmos_w $logic_l 1 $xc $y_nmos -1
        mos logic_$pmos pmos $pmos_w $logic_l 1 $xc $y_pmos 1
        set left   [strip_x $xc $logic_l 1 0]
        set right  [strip_x $xc $logic_l 1 1]
        set out_x  [expr {$xc + $output_offset}]
        set pad_n  [expr {$y_nmos + $logic_nmos_w / 2.0 + 0.22}]
        set pad_p  [expr {$y_pmos - $pmos_w / 2.0 - 0.22}]

        # Gate
        rect metal1 [expr {$xc - 0.13}] $pad_n [expr {$xc + 0.13}] $pad_p
        via1 $xc $track_y($gate)
        lappend reach($gate) $xc

        # NMOS
        rect metal1 [expr {$left - 0.13}] $y_nmos [expr {$left + 0.13}] $strap_vss
        rect metal1 [expr {$right - 0.13}] [expr {$y_nmos - 0.08}] \
            [expr {$out_x + 0.13}] [expr {$y_nmos + 0.08}]

        # PMOS
        if {$pmos_source eq "vdd"} {
            rect metal1 [expr {$left - 0.13}] $y_pmos [expr {$left + 0.13}] $strap_vdd
        }
        if {$pmos_drain eq $nmos_drain} {
            rect metal1 [expr {$right - 0.13}] [expr {$y_pmos - $pmos_w / 2.0 + 0.07}] \
                [expr {$out_x + 0.13}] [expr {$y_pmos + 0.13}]
            set top $y_pmos
        } else {
            set next_left [strip_x [expr {$xc + $column_pitch}] $logic_l 1 0]
            rect metal1 [expr {$right - 0.13}] [expr {$y_pmos - 0.13}] \
                [expr {$next_left + 0.13}] [expr {$y_pmos + 0.13}]
            set top $track_y($nmos_drain)
        }

        # Output
        rect metal1 [expr {$out_x - 0.13}] $y_nmos [expr {$out_x + 0.13}] $top
        via1 $out_x $track_y($nmos_drain)
        lappend reach($nmos_drain) $out_x

        set xc [expr {$xc + $column_pitch}]
    }

    rect nwell [expr {$x - 0.405 - 0.31}] [expr {$y_pmos - $nor_pmos_w / 2.0 - 0.55}] \
        [expr {$xc - $column_pitch + 0.405 + 0.31}] $strap_vdd
    foreach net [array names reach] {
        set ::logic($net) [lsort -real $reach($net)]
    }
    return [expr {$xc - $column_pitch + $output_offset}]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
# Rows from the bottom: the vss strap, the sink beside the logic NMOS, the
# channel of gate tracks, the switches beside the logic PMOS, and the vdd
# strap. outp and outn leave the switch drains upwards on mirrored Metal3
# lines to the top edge, and en and data enter at the right edge.
#
# The left side is kept open for the trim DAC of about 32 unit sources behind
# cascodes and its two sign switches: nbias leaves the sink's gate to the left
# edge, the straps end there, and the DAC's switches reach outp and outn on
# the Metal3 lines above the switch row.

proc block {} {
    global sink_w switch_w nor_pmos_w logic_nmos_w

    set strap_vss 0.0
    set y_sink    [expr {$strap_vss + 0.95 + $sink_w / 2.0}]
    set y_nmos    [expr {$strap_vss + 1.05 + $logic_nmos_w / 2.0}]
    set tracks    {en 2.15 data 2.75 data_n 3.35 steer_n 3.95 en_n 4.55 steer_p 5.15}
    set y_switch  [expr {[dict get $tracks steer_p] + 0.85 + $switch_w / 2.0}]
    set y_pmos    [expr {$y_switch + 0.2}]
    set strap_vdd [expr {$y_pmos + $nor_pmos_w / 2.0 + 0.95}]
    set top       [expr {$strap_vdd + 0.7}]
    set x_left    -3.3
    set x_logic   3.6

    sink_row $y_sink $strap_vss $x_left
    set gates     {}
    foreach net {steer_p en_n steer_n} { lappend gates $net [dict get $tracks $net] }
    lassign [switch_row $y_switch $gates] y_sink_track y_drain
    set x_right [expr {[logic $x_logic $y_nmos $y_pmos $strap_vss $strap_vdd $tracks] + 1.0}]

    strap vss $strap_vss $x_left $x_right p
    strap vdd $strap_vdd $x_left $x_right n

    # Sink to the switches on the axis
    vwire metal3 0 $y_sink $y_sink_track
    via2 0 $y_sink_track

    # Gate tracks
    foreach {net y} $tracks {
        set xs $::logic($net)
        if {[info exists ::track(switch,$net)]} { lappend xs $::track(switch,$net) }
        if {$net in {en data}} { lappend xs [expr {$x_right - 0.3}] }
        set xs [lsort -real $xs]
        hwire metal2 $y [lindex $xs 0] [lindex $xs end]
    }
    foreach net {en data} {
        name_net $net metal2 [expr {$x_right - 0.3}] [dict get $tracks $net]
    }

    # Drains
    # The Metal2 of a Via1 and Via2 stack alone is under Metal2's minimum area,
    # so each stack gets a short piece of Metal2, across the row here and
    # along the Metal3 line in the sink row.
    vwire metal2 0 $y_drain $strap_vdd
    foreach {net gate} {outp steer_p outn steer_n} {
        set x $::track(switch,$gate)
        rect metal2 [expr {$x - 0.25}] [expr {$y_drain - 0.15}] [expr {$x + 0.25}] [expr {$y_drain + 0.15}]
        via2 $x $y_drain
        vwire metal3 $x $y_drain $top
        name_net $net metal3 $x [expr {$top - 0.2}]
    }

    name_net nbias metal1 [expr {$x_left + 0.3}] $::track(sink,nbias)
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

units microns
snap internal
box values 0 0 0 0
load brurx_injector
block
write_views brurx_injector {outp outn data en nbias vdd vss}
quit -noprompt
