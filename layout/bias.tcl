# ==============================================================================
# bias.tcl                                     drawn mirror diode and filter
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Widths are of one finger, as the kit's generators take them. The diode's
# fingers are the 2 um units that the sinks and tails of afe copy.

set diode_w         2.0
set diode_l         1.0
set diode_nf        2
set diode_cover     100
set filter_w        0.5
set filter_l        2.5

# ------------------------------------------------------------------------------
# Shared painting
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

set filter_gap      1.3

if {$diode_nf != 2} { error "diode_nf must be 2: one pair around the iref strip" }

# ------------------------------------------------------------------------------
# Diode
# ------------------------------------------------------------------------------
# One pair on one diffusion with a dummy finger at each end, both fingers on
# the shared iref strip and their sources on the strips beside it. The pair's
# gate head sits above the drain strip, and one piece of Metal1 joins the two,
# which makes the diode. The dummies and sources face the vss strap below.

proc diode {y strap_vss} {
    global diode_w diode_l diode_cover
    cc_row diode nmos $diode_w $diode_l $diode_cover 0 $y {0} vss {iref} {iref_gate} {1} \
        {iref 0} [list iref_gate [expr {$y + $diode_w / 2.0 + 0.22}] metal1] -1 $strap_vss
    rect metal1 -0.13 $y 0.13 [expr {$y + $diode_w / 2.0 + 0.3}]
}

# ------------------------------------------------------------------------------
# Filter resistor
# ------------------------------------------------------------------------------
# Its lower head lies on the iref track of the diode, and nbias leaves from
# its upper head.

proc filter {x y_iref} {
    global filter_w filter_l
    set y [expr {$y_iref + $filter_l / 2.0 + 0.28}]
    return [resistor filter $filter_w $filter_l $x $y]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
# vdd has no device here. Its strap carries the well tap, so the port exists
# and the level above can join it.

proc block {} {
    global diode_w filter_l filter_gap

    set strap_vss 0.0
    set y_diode   [expr {$strap_vss + 0.95 + $diode_w / 2.0}]

    diode $y_diode $strap_vss
    set x_filter  [expr {$::track(diode,width) / 2.0 + $filter_gap}]
    lassign [filter $x_filter $y_diode] low high
    set strap_vdd [expr {$high + 1.7}]

    set left  [expr {-$::track(diode,width) / 2.0 - 0.4}]
    set right [expr {$x_filter + 1.0}]
    strap vss $strap_vss $left $right p
    strap vdd $strap_vdd $left $right n

    hwire metal2 $y_diode 0 $x_filter
    name_net iref metal2 [expr {$x_filter / 2.0}] $y_diode
    vwire metal2 $x_filter $high [expr {$high + 0.6}]
    name_net nbias metal2 $x_filter [expr {$high + 0.4}]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

units microns
snap internal
box values 0 0 0 0
load brurx_bias
block
write_views brurx_bias {iref nbias vdd vss}
quit -noprompt
