load ref_net
drc off
snap internal

# DRAWING HELPERS
# Coordinates in um. A kit device is placed by its origin, the centre of its cell.
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut of each via from metal level a up to level b, with pads that meet
# the enclosure and minimum-area rules.
proc stack {x y a b} {
    set metals {0 metal1 metal2 metal3 metal4 metal5 metal6}
    for {set level $a} {$level < $b} {incr level} {
        if {$level < 5} {
            square [lindex $metals $level] $x $y 0.2
            square [lindex $metals [expr {$level + 1}]] $x $y 0.2
            square via$level $x $y 0.1
        } else {
            square metal5 $x $y 0.32
            square metal6 $x $y 0.82
            square via5 $x $y 0.31
        }
    }
}

# Places a kit device with its origin at (x, y): the generator's instance is
# replaced by one placed by its origin.
proc place {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set cell [instance list celldef]
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    port make
}

# MOS GEOMETRY
# Offsets from the origin of the generator's drawing (no guard ring, gate
# contacts on top): S/D strip bottom and top, gate bar bottom on metal2, active
# bottom, half the strip pitch of a single finger. Narrow devices get dogbone
# contacts and metal1 strips only, so their figures are tabulated.
proc mos_geometry {w} {
    switch -- $w {
        0.15 { return {-0.215 -0.055 0.135 -0.285 0.285} }
        0.3 { return {-0.175 -0.015 0.175 -0.245 0.255} }
        0.35 { return {-0.2 0.01 0.2 -0.27 0.255} }
        default {
            set h [expr {$w / 2.0}]
            return [list [expr {-$h + 0.04}] [expr {$h - 0.23}] [expr {$h + 0.025}] [expr {-$h - 0.095}] 0.255]
        }
    }
}

# FLOORPLAN
# Rows from the bottom: vss and vdd rails (metal3), ten code lines (metal4), the
# switches, the resistors, the ref bus (TopMetal1), the MIMs.
set vss_y {0 1.6}
set vdd_y {2.2 3.8}
proc line_y {index} { return [expr {4.8 + 0.8 * $index}] }
set inverter_tap_y 14.6
set bus_y {73.6 75.24}
set gap 2.0

# Places a switch or inverter transistor above its own well or substrate tie.
# Sources (even strips) meet a metal2 bar under the tie and run down to the rail,
# drains (odd strips) meet a metal3 strap, the gate bar leaves to the right.
# Narrow devices have metal1 strips only, so they get their own via1 below the
# channel. Returns {drain strap y, strap x left, strap x right, gate x, gate y}.
proc transistor {device name x tap_y w nf rail} {
    global vss_y vdd_y
    set source_bar_y [list [expr {$tap_y - 1.9}] [expr {$tap_y - 1.5}]]
    set drain_low_y [expr {$tap_y - 0.85}]
    lassign [mos_geometry $w] strip_low strip_high gate_low active_low pitch_half
    set narrow [expr {$w < 0.5}]
    set y [expr {$tap_y + 1.1 - $active_low}]
    set options [expr {$narrow ? {viasrc 0 viadrn 0} : {}}]
    place $device $name $x $y w $w l 0.13 nf $nf guard 0 conn_gates 1 topc 1 botc 0 {*}$options
    if {$rail == "vdd"} { set rail_y $vdd_y } else { set rail_y $vss_y }
    set rail_mid [expr {([lindex $rail_y 0] + [lindex $rail_y 1]) / 2.0}]

    set sources {}
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$nf == 1} {
            set strip_x [expr {$x + ($i == 0 ? -$pitch_half : $pitch_half)}]
        } else {
            set strip_x [expr {$x + ($i - $nf / 2.0) * 0.51}]
        }
        if {$i % 2 == 0} { lappend sources $strip_x } else { lappend drains $strip_x }
    }
    set first [lindex $sources 0]
    set last [lindex $sources end]
    set outer_left [expr {min($first, [lindex $drains 0])}]
    set outer_right [expr {max($last, [lindex $drains end])}]

    # metal2 reach of every strip
    if {$narrow} {
        set via_y [expr {$y + $active_low - 0.5}]
        foreach strip_x [concat $sources $drains] {
            rect metal1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.15}] [expr {$strip_x + 0.13}] [expr {$y + $strip_low + 0.05}]
            rect metal2 [expr {$strip_x - 0.1}] [expr {$via_y - 0.15}] [expr {$strip_x + 0.1}] [expr {$via_y + 0.15}]
            square via1 $strip_x $via_y 0.1
        }
        set reach [expr {$via_y + 0.15}]
    } else {
        set reach [expr {$y + $strip_low + 0.1}]
    }

    # well or substrate tie under the device
    if {$device == "sg13_lv_pmos"} {
        rect nwell [expr {$outer_left - 0.75}] [expr {$tap_y - 0.6}] [expr {$outer_right + 0.75}] [expr {$y + $gate_low + 0.5}]
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    rect $diffusion [expr {$outer_left - 0.35}] [expr {$tap_y - 0.25}] [expr {$outer_right + 0.35}] [expr {$tap_y + 0.25}]
    rect metal1 [expr {$outer_left - 0.3}] [expr {$tap_y - 0.17}] [expr {$outer_right + 0.3}] [expr {$tap_y + 0.17}]
    rect $contact [expr {$outer_left - 0.2}] [expr {$tap_y - 0.12}] [expr {$outer_right + 0.2}] [expr {$tap_y + 0.12}]

    # sources to the rail, tied to the tap
    foreach strip_x $sources {
        rect metal2 [expr {$strip_x - 0.1}] [lindex $source_bar_y 0] [expr {$strip_x + 0.1}] $reach
    }
    rect metal2 [expr {$first - 0.1}] [lindex $source_bar_y 0] [expr {$last + 0.1}] [lindex $source_bar_y 1]
    rect metal2 [expr {$first - 0.15}] $rail_mid [expr {$first + 0.15}] [lindex $source_bar_y 1]
    stack $first $rail_mid 2 3
    square via1 $first $tap_y 0.1

    # drains to a metal3 strap
    if {$narrow} {
        set strap_y $drain_low_y
        foreach strip_x $drains {
            rect metal2 [expr {$strip_x - 0.1}] $strap_y [expr {$strip_x + 0.1}] $reach
            stack $strip_x $strap_y 2 3
        }
    } else {
        set strap_y [expr {$y + ($strip_low + $strip_high) / 2.0}]
        foreach strip_x $drains {
            rect metal2 [expr {$strip_x - 0.1}] [expr {$y + $strip_low - 0.35}] [expr {$strip_x + 0.1}] [expr {$y + $strip_high}]
            square via2 $strip_x $strap_y 0.1
        }
    }
    set left [expr {[lindex $drains 0] - 0.2}]
    set right [expr {[lindex $drains end] + 0.2}]
    rect metal3 $left [expr {$strap_y - 0.2}] $right [expr {$strap_y + 0.2}]

    # gate bar out to the right
    set gate_x [expr {$outer_right + 1.2}]
    set gate_y [expr {$y + $gate_low + 0.1}]
    rect metal2 $x [expr {$gate_y - 0.1}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.1}]
    return [list $strap_y $left $right $gate_x $gate_y]
}

# Gate or output drop on metal2 to a code line or a rail.
proc gate_drop {x y target} {
    global vss_y vdd_y
    switch -- $target {
        vss { set to [expr {([lindex $vss_y 0] + [lindex $vss_y 1]) / 2.0}]; set top 3 }
        vdd { set to [expr {([lindex $vdd_y 0] + [lindex $vdd_y 1]) / 2.0}]; set top 3 }
        default { set to [expr {[line_y $target] + 0.2}]; set top 4 }
    }
    rect metal2 [expr {$x - 0.15}] $to [expr {$x + 0.15}] [expr {$y + 0.1}]
    stack $x $to 2 $top
}

# LEGS
# Pull-up legs to the left of the middle, pull-down legs mirrored to the right, each
# half in order of weight from the centre out. The two base legs sit either side of
# the ref pin and the ref bus is symmetric about it.
# Per leg: weight, switch finger width and count, gate net, R_a w l, R_b w l, C_b side.
set pull_up {
    b  1.9 16 vss 2 3.289 2 2.467 14.36
    4  1.9 8  9   1 3.299 1 2.474 10.14
    3  1.9 4  8   1 6.868 1 5.22  7.15
    2  1.9 2  7   0.5 6.909 0.5 5.251 5.04
    1  1.9 1  6   0.5 14.09 0.5 10.77 3.55
    0  0.95 1 5   0.5 28.45 0.5 21.82 2.5
}
# 1.87 um fingers: 11.2 and 5.6 um in six and three fingers are off the 10 nm grid.
set pull_down {
    b  1.87 6 vdd 2 3.289 2 2.467 14.36
    4  1.87 3 4   1 3.299 1 2.474 10.14
    3  1.4  2 3   1 6.868 1 5.22  7.15
    2  1.4  1 2   0.5 6.909 0.5 5.251 5.04
    1  0.7  1 1   0.5 14.09 0.5 10.77 3.55
    0  0.35 1 0   0.5 28.45 0.5 21.82 2.5
}

proc leg {side key xc w nf gate ra_w ra_l rb_w rb_l c} {
    global bus_y gap
    set bus_low [lindex $bus_y 0]
    set outward [expr {$side == "p" ? -1 : 1}]
    set x_res [expr {$xc + $outward * ($c / 2.0 + 0.6 + $gap / 2.0)}]
    # The middle node climbs at the bottom plate's edge next to the resistors, because
    # its wiring reaches ref through C_b at the edge.
    set x_mid [expr {$x_res - $outward * 1.3}]

    # R_b hangs from the MIM row in the gap beside its C_b, R_a below it
    set rb_y [expr {$bus_low - 0.4 - ($rb_l / 2.0 + 0.43)}]
    set ra_y [expr {$rb_y - ($rb_l / 2.0 + 0.43) - 0.8 - ($ra_l / 2.0 + 0.43)}]
    place rppd RB$side$key $x_res $rb_y w $rb_w l $rb_l bar 0 guard 0
    place rppd RA$side$key $x_res $ra_y w $ra_w l $ra_l bar 0 guard 0
    set rb_top [expr {$rb_y + $rb_l / 2.0 + 0.24}]
    set rb_bottom [expr {$rb_y - $rb_l / 2.0 - 0.24}]
    set ra_top [expr {$ra_y + $ra_l / 2.0 + 0.24}]
    set ra_bottom [expr {$ra_y - $ra_l / 2.0 - 0.24}]

    # ref: R_b's head straight up into the bus between the bottom plates. The
    # heads carry their own via1.
    stack $x_res $rb_top 2 5
    set via_y [expr {$bus_low + 0.82}]
    rect metal5 [expr {$x_res - 0.32}] $rb_top [expr {$x_res + 0.32}] $via_y
    stack $x_res $via_y 5 6

    # middle node: heads joined, then up to the bottom plate on metal5
    rect metal1 [expr {$x_res - 0.15}] $ra_top [expr {$x_res + 0.15}] $rb_bottom
    rect metal2 [expr {$x_res - 0.15}] $ra_top [expr {$x_res + 0.15}] $rb_bottom
    set mid_y [expr {($ra_top + $rb_bottom) / 2.0}]
    rect metal1 $x_res [expr {$mid_y - 0.15}] $x_mid [expr {$mid_y + 0.15}]
    stack $x_mid $mid_y 1 5
    set cap_bottom [expr {$bus_low - 1.0}]
    rect metal5 [expr {$x_mid - 0.15}] $mid_y [expr {$x_mid + 0.15}] $cap_bottom

    # C_b with the ref bus across the foot of its top plate
    place cap_cmim CB$side$key $xc [expr {$cap_bottom + $c / 2.0 + 0.6}] w $c l $c

    # Switch right under R_a's foot, so the switch node stays short. Off legs hang
    # their switch node on ref through R_a, while the rail and gate wires are quiet.
    if {$side == "p"} { set device sg13_lv_pmos; set rail vdd } else { set device sg13_lv_nmos; set rail vss }
    lassign [mos_geometry $w] strip_low strip_high gate_low active_low
    set tap_y [expr {$ra_y - $ra_l / 2.0 - 0.43 - 1.0 - (1.6 - $active_low + $gate_low)}]
    set x_switch [expr {$x_res - $outward * ($nf * 0.255 + 0.6)}]
    lassign [transistor $device MS$side$key $x_switch $tap_y $w $nf $rail] strap_y left right gate_x gate_y
    rect metal3 [expr {min($x_res - 0.2, $left)}] [expr {$strap_y - 0.2}] [expr {max($x_res + 0.2, $right)}] [expr {$strap_y + 0.2}]
    stack $x_res $ra_bottom 2 4
    rect metal4 [expr {$x_res - 0.2}] $strap_y [expr {$x_res + 0.2}] $ra_bottom
    stack $x_res $strap_y 3 4
    gate_drop $gate_x $gate_y $gate
}

set x_edge -1.5
foreach {key w nf gate ra_w ra_l rb_w rb_l c} $pull_up {
    set width [expr {$c + 1.2}]
    set xc [expr {$x_edge - $width / 2.0}]
    leg p $key $xc $w $nf $gate $ra_w $ra_l $rb_w $rb_l $c
    set x_edge [expr {$x_edge - $width - $gap}]
}
set x_left $x_edge
set x_edge 1.5
foreach {key w nf gate ra_w ra_l rb_w rb_l c} $pull_down {
    set width [expr {$c + 1.2}]
    set xc [expr {$x_edge + $width / 2.0}]
    leg n $key $xc $w $nf $gate $ra_w $ra_l $rb_w $rb_l $c
    set x_edge [expr {$x_edge + $width + $gap}]
}
set x_right [expr {$x_edge - $gap}]

# CODE INVERTERS
# Outside the shortest pull-up leg, each drives its zqtb line for the pull-up gates.
set x_inv [expr {$x_left - 1.0}]
for {set k 0} {$k < 5} {incr k} {
    set xn [expr {$x_inv - 0.9}]
    set xp [expr {$xn - 3.0}]
    lassign [transistor sg13_lv_nmos MI${k}b $xn $inverter_tap_y 0.15 1 vss] strap_y n_left n_right n_gate_x n_gate_y
    lassign [transistor sg13_lv_pmos MI${k}a $xp $inverter_tap_y 0.3 1 vdd] strap_y p_left p_right p_gate_x p_gate_y
    rect metal3 $p_left [expr {$strap_y - 0.2}] $n_right [expr {$strap_y + 0.2}]
    gate_drop $n_gate_x $n_gate_y $k
    gate_drop $p_gate_x $p_gate_y $k
    set x_out [expr {$xn - 0.9}]
    set out_y [expr {[line_y [expr {5 + $k}]] + 0.2}]
    rect metal3 [expr {$x_out - 0.15}] $out_y [expr {$x_out + 0.15}] $strap_y
    stack $x_out $out_y 3 4
    set x_inv [expr {$xp - 2.2}]
}
set x_min [expr {$x_inv + 0.5}]

# RAILS, CODE LINES AND REF BUS
rect metal3 $x_min [lindex $vss_y 0] [expr {$x_right + 2.0}] [lindex $vss_y 1]
rect metal3 $x_min [lindex $vdd_y 0] [expr {$x_right + 2.0}] [lindex $vdd_y 1]
for {set k 0} {$k < 5} {incr k} {
    rect metal4 $x_min [line_y $k] [expr {$x_right + 2.0}] [expr {[line_y $k] + 0.4}]
    rect metal4 $x_min [line_y [expr {5 + $k}]] -1.5 [expr {[line_y [expr {5 + $k}]] + 0.4}]
}
rect metal6 [expr {$x_left + 0.5}] [lindex $bus_y 0] [expr {$x_right + 1.5}] [lindex $bus_y 1]

# PORTS
pin ref metal6 -1.0 [lindex $bus_y 0] 1.0 [lindex $bus_y 1]
for {set k 4} {$k >= 0} {incr k -1} {
    pin zqt$k metal4 $x_min [line_y $k] [expr {$x_min + 1.0}] [expr {[line_y $k] + 0.4}]
}
pin vdd metal3 $x_min [lindex $vdd_y 0] [expr {$x_min + 1.6}] [lindex $vdd_y 1]
pin vss metal3 $x_min [lindex $vss_y 0] [expr {$x_min + 1.6}] [lindex $vss_y 1]

select top cell
save ref_net
gds write ref_net.gds
quit -noprompt
