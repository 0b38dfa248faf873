cellname rename (UNNAMED) slicer
drc off

# Every device is the kit's own PCell with Metal1 only. Wiring follows one pattern: drains and
# sources drop to Metal2 below their row and gates rise to Metal2 above it, each reaching its
# net's own Metal3 track in the channel beside the row, and Metal4 trunks join a net's tracks
# across rows. The cell is mirrored about x = 0, a-side nets on the left.

# GEOMETRY
# Tracks and trunks are spaced wider than the rules ask, so that coupling stays off the
# latch's dynamic nodes and the pair's sources.
set pitch 0.8
set trunk_pitch 1.0
set gap 0.6

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stub {layer x y0 y1} {
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    rect $layer [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
}

# Metal1 to Metal4 at one point, with pads large enough for the minimum areas
proc stack {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
}

proc label_point {name} {
    findlabel $name
    set b [box values]
    return [lrange $b 0 1]
}

# PLACEMENT
# A row is a list of mirrored pairs, from the axis outwards. The right device is the left one
# flipped, so its drain and source columns are the mirror image of the left one's.
array set track_y {}
array set mirror {}
array set trunk_x {}
array set crossings {}
set terminals {}
set rows {}

# Trunk columns in mirrored pairs from the axis outwards; "-" leaves a column empty
proc trunk_columns {pairs first} {
    global trunk_pitch mirror trunk_x
    set k 0
    foreach pair $pairs {
        lassign $pair left right
        set x [expr {$first + $k * $trunk_pitch}]
        lappend trunk_x($left) [expr {-$x}]
        lappend trunk_x($right) $x
        if {$left ne $right} {
            set mirror($left) $right
            set mirror($right) $left
        }
        incr k
    }
}

proc trunks_of {net} {
    global trunk_x
    if {[info exists trunk_x($net)]} { return $trunk_x($net) }
    return {}
}

# Extent of a Metal3 track over its points, at least long enough for the minimum area
proc extent {xs} {
    set x0 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 0.5) - 0.15}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 0.65) + 0.15}]
    return [list $x0 $x1]
}

# Tracks of one channel. Nets that are their own mirror come first, then a spare track, then
# the mirrored pairs, which share one track where the a-side net stays left of the b-side
# one, so both see the same neighbours.
proc assign_tracks {nets points} {
    global mirror crossings
    array set xs $points
    set own {}
    set paired {}
    foreach net $nets {
        if {[info exists mirror($net)]} { lappend paired $net } else { lappend own $net }
    }
    set slot 0
    foreach net $own { set index($net) $slot; incr slot }
    if {[llength $own] && [llength $paired]} { incr slot }
    foreach net $paired {
        if {[info exists index($net)]} continue
        set index($net) $slot
        set other $mirror($net)
        if {[info exists xs($other)] && ![info exists index($other)]} {
            lassign [extent [concat $xs($net) [trunks_of $net]]] a0 a1
            lassign [extent [concat $xs($other) [trunks_of $other]]] b0 b1
            if {$a1 + 0.3 > $b0 && $b1 + 0.3 > $a0} {
                # a pair that crosses takes two tracks, in the opposite order each time
                set key [lsort [list $net $other]]
                if {[incr crossings($key)] % 2 == 0} {
                    set index($other) $slot
                    incr slot
                    set index($net) $slot
                    incr slot
                    continue
                }
                incr slot
            }
            set index($other) $slot
        }
        incr slot
    }
    return [list [array get index] $slot]
}

proc place {name type params x y flip} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {[string match *mos $type]} {
        eval magic::gencell sg13g2::$type $name $params topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    } else {
        eval magic::gencell sg13g2::$type $name $params
    }
    select cell $name
    if {$flip} { sideways }
    select cell $name
    return [box values]
}

proc move_cell {name x y} {
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    return [box values]
}

# Terminals of a placed MOSFET: one entry per drain or source column and per gate
proc mos_terminals {name params nets} {
    set nf [dict get $params nf]
    global terminals
    lassign $nets drain gate source
    if {$nf == 1} {
        lappend terminals [list sd $drain {*}[label_point $name/D] $name]
        lappend terminals [list sd $source {*}[label_point $name/S] $name]
        lappend terminals [list g $gate {*}[label_point $name/G] $name]
        return
    }
    set first [label_point $name/D0]
    set second [label_point $name/S1]
    set step [expr {[lindex $second 0] - [lindex $first 0]}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        lappend terminals [list sd $net [expr {[lindex $first 0] + $i * $step}] [lindex $first 1] $name]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set point [label_point $name/G$i]
        lappend gates $point
        lappend terminals [list g $gate {*}$point $name]
    }

    # Short gates: pads joined in Metal1, which also clears their spacing
    if {[dict get $params l] > 0.5} return
    set x0 [lindex [lindex $gates 0] 0]
    set x1 [lindex [lindex $gates end] 0]
    lappend terminals [list bar $gate [expr {min($x0, $x1)}] [lindex [lindex $gates 0] 1] $name [expr {max($x0, $x1)}]]
}

proc res_terminals {name nets} {
    global terminals
    lassign $nets top bottom
    lappend terminals [list g $top {*}[label_point $name/R1] $name]
    lappend terminals [list sd $bottom {*}[label_point $name/R2] $name]
}

# One row: its rail, the drain and source channel below, the devices, the gate channel above.
# kind is n, p or r; base is the bottom of the row's rail. Returns the next row's base.
proc row {row_name kind base pairs} {
    global gap pitch terminals rows
    set first [llength $terminals]

    # place at a parking height, then move once the channel heights are known
    set park [expr {$base + 200.0}]
    set x [expr {$gap / 2.0}]
    set height 0
    set placed {}
    foreach pair $pairs {
        lassign $pair left right type params nets_left nets_right
        set bbox [place $left $type $params 0 $park 0]
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        move_cell $left [expr {-$x - $width}] $park
        if {$right ne ""} {
            place $right $type $params $x $park 1
            move_cell $right $x $park
        }
        lappend placed [list $left $right $type $params $nets_left $nets_right]
        set x [expr {$x + $width + $gap}]
    }
    set half [expr {$x - $gap / 2.0}]

    foreach item $placed {
        lassign $item left right type params nets_left nets_right
        foreach name [list $left $right] nets [list $nets_left $nets_right] {
            if {$name eq ""} continue
            if {$type eq "rppd"} {
                res_terminals $name $nets
            } else {
                mos_terminals $name $params $nets
            }
        }
    }

    # terminal columns of each channel, in order of appearance
    set rail [dict get {n vss p vdd r {}} $kind]
    set sd_nets {}
    set g_nets {}
    array set sd_points {}
    array set g_points {}
    foreach terminal [lrange $terminals $first end] {
        lassign $terminal side net x
        if {$side eq "bar"} continue
        if {$side eq "sd"} {
            if {$net eq $rail} continue
            if {![info exists sd_points($net)]} { lappend sd_nets $net }
            lappend sd_points($net) $x
        } else {
            if {![info exists g_points($net)]} { lappend g_nets $net }
            lappend g_points($net) $x
        }
    }
    lassign [assign_tracks $sd_nets [array get sd_points]] sd_index sd_count
    lassign [assign_tracks $g_nets [array get g_points]] g_index g_count

    # vertical plan
    set rail_y [expr {$base + 0.25}]
    set sd_first [expr {$base + 1.1}]
    set via_y [expr {$sd_first + $sd_count * $pitch + 0.2}]
    set bottom [expr {$via_y + 0.45}]
    set top [expr {$bottom + $height}]
    set g_first [expr {$top + 0.7}]
    set next [expr {$g_first + $g_count * $pitch + 0.5}]

    set shift [expr {$bottom - $park}]
    foreach item $placed {
        lassign $item left right
        foreach name [list $left $right] {
            if {$name eq ""} continue
            select cell $name
            move_cell $name [lindex [box values] 0] $bottom
        }
    }
    set moved {}
    foreach terminal [lrange $terminals $first end] {
        lset terminal 3 [expr {[lindex $terminal 3] + $shift}]
        lappend moved $terminal
    }
    set terminals [lreplace $terminals $first end {*}$moved]

    # rail with its substrate or well tap
    if {$kind eq "n"} {
        rect psd [expr {-$half - 0.1}] [expr {$base + 0.1}] [expr {$half + 0.1}] [expr {$base + 0.4}]
        rect psc [expr {-$half}] [expr {$base + 0.1}] $half [expr {$base + 0.4}]
        rect m1 [expr {-$half}] $base $half [expr {$base + 0.5}]
    } elseif {$kind eq "p"} {
        rect nsd [expr {-$half - 0.1}] [expr {$base + 0.1}] [expr {$half + 0.1}] [expr {$base + 0.4}]
        rect nsc [expr {-$half}] [expr {$base + 0.1}] $half [expr {$base + 0.4}]
        rect m1 [expr {-$half}] $base $half [expr {$base + 0.5}]
        rect nwell [expr {-$half - 0.4}] [expr {$base - 0.35}] [expr {$half + 0.4}] [expr {$top + 0.35}]
    }

    lappend rows [list $row_name $kind $rail $rail_y $half $first [llength $terminals] \
        $sd_index $sd_first $g_index $g_first $via_y]
    return $next
}

# WIRING
# Each terminal reaches its net's track: drains and sources by Metal1 down to a via below the
# row (or straight into the rail), gates by a via on their pad and Metal2 up.
proc wire_rows {} {
    global rows terminals pitch track_y track_x
    foreach row $rows {
        lassign $row row_name kind rail rail_y half first last sd_index sd_first g_index g_first via_y
        foreach terminal [lrange $terminals $first [expr {$last - 1}]] {
            lassign $terminal side net x y device x1
            if {$side eq "bar"} {
                rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x1 + 0.15}] [expr {$y + 0.105}]
                continue
            }
            if {$side eq "sd"} {
                if {$net eq $rail} {
                    rect m1 [expr {$x - 0.125}] $rail_y [expr {$x + 0.125}] $y
                    continue
                }
                set track [expr {$sd_first + [dict get $sd_index $net] * $pitch}]
                if {$kind eq "r"} {
                    stub m2 $x $y $track
                } else {
                    rect m1 [expr {$x - 0.125}] [expr {$via_y - 0.175}] [expr {$x + 0.125}] $y
                    via via1 $x $via_y
                    stub m2 $x $via_y $track
                }
                set key "$row_name.sd.$net"
                set track_y($key) $track
            } else {
                set track [expr {$g_first + [dict get $g_index $net] * $pitch}]
                if {$kind ne "r"} {
                    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.215}]
                    via via1 $x $y
                }
                stub m2 $x $y $track
                set key "$row_name.g.$net"
                set track_y($key) $track
            }
            via via2 $x $track
            lappend track_x($key) $x
        }
    }
}

# Metal3 tracks, each long enough for its trunks, and the Metal4 trunks with their vias
proc wire_trunks {supply_x} {
    global rows pitch track_y track_x trunk_x
    array set trunks [array get trunk_x]
    foreach {net x} $supply_x { lappend trunks($net) [expr {-$x}] $x }

    foreach key [array names track_y] {
        set net [lindex [split $key .] end]
        set xs $track_x($key)
        if {[info exists trunks($net)]} { lappend xs {*}$trunks($net) }
        lassign [extent $xs] x0 x1
        set y $track_y($key)
        rect m3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
        if {[info exists trunks($net)]} {
            foreach x $trunks($net) { via via3 $x $y }
        }
    }

    # supply rails run out to their trunks
    foreach row $rows {
        lassign $row row_name kind rail rail_y half
        if {$rail eq ""} continue
        foreach x $trunks($rail) {
            set edge [expr {$x < 0 ? $x - 0.15 : $x + 0.15}]
            rect m1 [expr {min($edge, -$half)}] [expr {$rail_y - 0.25}] [expr {max($edge, $half)}] [expr {$rail_y + 0.25}]
            stack $x $rail_y
        }
        lappend ys($rail) $rail_y
    }

    foreach net [array names trunks] {
        foreach key [array names track_y *.$net] { lappend ys($net) $track_y($key) }
        if {![info exists ys($net)]} continue
        set y0 [tcl::mathfunc::min {*}$ys($net)]
        set y1 [tcl::mathfunc::max {*}$ys($net)]
        set y1 [expr {max($y1, $y0 + 0.5)}]
        foreach x $trunks($net) { stub m4 $x $y0 $y1 }
        set trunk_at($net) [list [lindex $trunks($net) 0] [expr {($y0 + $y1) / 2.0}]]
    }
    return [array get trunk_at]
}

# Port labels on Metal4 trunks, or on the Metal3 track where a net has no trunk
proc label_ports {ports trunk_list} {
    global track_y track_x
    array set trunk_at $trunk_list
    foreach port $ports {
        if {[info exists trunk_at($port)]} {
            lassign $trunk_at($port) x y
            rect m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            label $port c m4
            continue
        }
        set keys [array names track_y *.$port]
        if {[llength $keys] == 0} { error "port $port has no wire" }
        set key [lindex $keys 0]
        set x [lindex $track_x($key) 0]
        set y $track_y($key)
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $port c m3
    }
}

# DEVICES
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
set resistor {w 0.5 l 5.6 bar 0}

# TRUNK COLUMNS
# The inputs' trunks have empty columns beside them.
trunk_columns {
    {inp inn} {- -} {oa ob} {- -} {q qb} {- -} {oai obi} {t2 t2} {ina inb} {dna dnb} {dpa dpb} {ha hb}
    {clk clk} {clkb clkb} {sna snb} {sn sn} {spa spb} {sp sp} {iref iref} {vbp vbp}
    {xna5 xnb5} {xna4 xnb4} {xpa5 xpb5} {xpa4 xpb4}
    {nbar0 trim_n0} {nbar1 trim_n1} {nbar2 trim_n2} {nbar3 trim_n3} {nbar4 trim_n4} {nbar5 trim_n5}
    {pbar0 trim_p0} {pbar1 trim_p1} {pbar2 trim_p2} {pbar3 trim_p3} {pbar4 trim_p4} {pbar5 trim_p5}
} 0.5

# TRIM DACS
# Each DAC row holds the a-side units and switches on the left and their b-side mirror on the
# right. A unit is one finger, so every bit is built of identical fingers; bits above 8 units
# take several rows, joined by trunks on their middle node.
set unit_n {w 0.3 l 2}
set switch_n {w 0.3 l 0.13}
set unit_p {w 0.6 l 2}
set switch_p {w 0.5 l 0.13}

proc dac_pairs {side pieces} {
    global nmos pmos unit_n switch_n unit_p switch_p
    set pairs {}
    foreach piece $pieces {
        lassign $piece bit nf index
        if {$side eq "n"} {
            set unit [list Mnua$bit$index Mnub$bit$index $nmos [list {*}$unit_n nf $nf] \
                [list sna iref xna$bit] [list snb iref xnb$bit]]
            set switch [list Mnsa$bit$index Mnsb$bit$index $nmos [list {*}$switch_n nf $nf] \
                [list xna$bit nbar$bit vss] [list xnb$bit trim_n$bit vss]]
            if {$bit eq "f"} {
                set unit [list Mnuf Mnud $nmos [list {*}$unit_n nf 1] {sna iref xnf} {snb iref xnd}]
                set switch [list Mnsf Mnsd $nmos [list {*}$switch_n nf 1] {xnf vdd vss} {xnd vss vss}]
            }
        } else {
            set unit [list Mpua$bit$index Mpub$bit$index $pmos [list {*}$unit_p nf $nf] \
                [list spa vbp xpa$bit] [list spb vbp xpb$bit]]
            set switch [list Mpsa$bit$index Mpsb$bit$index $pmos [list {*}$switch_p nf $nf] \
                [list xpa$bit pbar$bit vdd] [list xpb$bit trim_p$bit vdd]]
            if {$bit eq "f"} {
                set unit [list Mpud Mpuf $pmos [list {*}$unit_p nf 1] {spa vbp xpd} {spb vbp xpf}]
                set switch [list Mpsd Mpsf $pmos [list {*}$switch_p nf 1] {xpd vdd vdd} {xpf vss vdd}]
            }
        }
        lappend pairs $switch $unit
    }
    return $pairs
}

set dac_rows {
    {{5 8 _0}} {{5 8 _1}} {{5 8 _2}} {{5 8 _3}} {{4 8 _0}} {{4 8 _1}} {{3 8 {}}}
    {{2 4 {}} {1 2 {}} {0 1 {}} {f 1 {}}}
}

# Inverters for the a-side switches, and the bias mirrors
set y 0.0
set y [row ninv_p p $y [list \
    [list Mni0 Mni1 $pmos {w 0.3 l 0.13 nf 1} {nbar0 trim_n0 vdd} {nbar1 trim_n1 vdd}] \
    [list Mni2 Mni3 $pmos {w 0.3 l 0.13 nf 1} {nbar2 trim_n2 vdd} {nbar3 trim_n3 vdd}] \
    [list Mni4 Mni5 $pmos {w 0.3 l 0.13 nf 1} {nbar4 trim_n4 vdd} {nbar5 trim_n5 vdd}] ]]
set y [row ninv_n n $y [list \
    [list Mnj0 Mnj1 $nmos {w 0.15 l 0.13 nf 1} {nbar0 trim_n0 vss} {nbar1 trim_n1 vss}] \
    [list Mnj2 Mnj3 $nmos {w 0.15 l 0.13 nf 1} {nbar2 trim_n2 vss} {nbar3 trim_n3 vss}] \
    [list Mnj4 Mnj5 $nmos {w 0.15 l 0.13 nf 1} {nbar4 trim_n4 vss} {nbar5 trim_n5 vss}] \
    [list Mbn_l Mbn_r $nmos [list {*}$unit_n nf 2] {vbp iref vss} {vbp iref vss}] ]]

# iref's diode is built of the same unit, 16 fingers a side
set y [row mdn0 n $y [list [list Mdn_l0 Mdn_r0 $nmos [list {*}$unit_n nf 8] {iref iref vss} {iref iref vss}]]]
set y [row mdn1 n $y [list [list Mdn_l1 Mdn_r1 $nmos [list {*}$unit_n nf 8] {iref iref vss} {iref iref vss}]]]

set k 0
foreach pieces [lreverse $dac_rows] {
    set y [row ndac$k n $y [dac_pairs n $pieces]]
    incr k
}

# CORE
# Input pairs are split in single fingers and placed ABBA about the axis, and the two pair
# rows are stacked: every fF on inn is counted four times on the ref node, so its wire is kept
# short. The drain resets and the first inverters sit beside the pairs, because dna and dpa
# lose the race against the latch at ss_hot once their wires run through the latch rows.
# Every other pair is a-side on the left and its b-side mirror on the right, and shared
# devices are halved.
set y [row rn r $y [list \
    [list Rn1 Rn2 rppd $resistor {sna sn} {snb sn}] ]]

set y [row a n $y [list \
    [list Mn2_l Mn2_r $nmos {w 1 l 0.13 nf 1} {dnb inn snb} {dnb inn snb}] \
    [list Mn1_l Mn1_r $nmos {w 1 l 0.13 nf 1} {dna inp sna} {dna inp sna}] \
    [list Mia2 Mib2 $nmos {w 0.15 l 0.13 nf 1} {ina dna vss} {inb dnb vss}] \
    [list Mrp1 Mrp2 $nmos {w 0.6 l 0.13 nf 1} {dpa clkb vss} {dpb clkb vss}] ]]

set y [row d p $y [list \
    [list Mp2_l Mp2_r $pmos {w 1.25 l 0.13 nf 1} {dpb inn spb} {dpb inn spb}] \
    [list Mp1_l Mp1_r $pmos {w 1.25 l 0.13 nf 1} {dpa inp spa} {dpa inp spa}] \
    [list Mia1 Mib1 $pmos {w 0.6 l 0.13 nf 1} {ina dna vdd} {inb dnb vdd}] \
    [list Mrn1 Mrn2 $pmos {w 1 l 0.13 nf 1} {dna clk vdd} {dnb clk vdd}] ]]

set y [row b n $y [list \
    [list Mt2_l Mt2_r $nmos {w 0.98 l 0.13 nf 1} {t2 clk vss} {t2 clk vss}] \
    [list Ml1 Ml2 $nmos {w 1.4 l 0.13 nf 2} {oa ob t2} {ob oa t2}] \
    [list Ms2 Ms4 $nmos {w 2 l 0.13 nf 1} {q obi vss} {qb oai vss}] \
    [list Mk2 Mk4 $nmos {w 0.3 l 0.13 nf 1} {q qb vss} {qb q vss}] \
    [list Ms1 Ms3 $nmos {w 1 l 0.13 nf 1} {vdd oai q} {vdd obi qb}] \
    [list Mo2 Mo4 $nmos {w 0.6 l 0.13 nf 1} {oai oa vss} {obi ob vss}] \
    [list Mtn_l Mtn_r $nmos {w 1.05 l 0.13 nf 1} {sn clk vss} {sn clk vss}] \
    [list Mck2_l Mck2_r $nmos {w 1 l 0.13 nf 1} {clkb clk vss} {clkb clk vss}] ]]

set y [row c p $y [list \
    [list Ml3 Ml4 $pmos {w 0.21 l 0.13 nf 1} {oa ob vdd} {ob oa vdd}] \
    [list Mk1 Mk3 $pmos {w 1 l 0.13 nf 1} {q qb vdd} {qb q vdd}] \
    [list Mo1 Mo3 $pmos {w 1.2 l 0.13 nf 1} {oai oa vdd} {obi ob vdd}] \
    [list Mh1 Mh3 $pmos {w 1.4 l 0.13 nf 1} {oa ina ha} {ob inb hb}] \
    [list Mh2 Mh4 $pmos {w 1.4 l 0.13 nf 1} {ha dpb vdd} {hb dpa vdd}] \
    [list Mtp_l Mtp_r $pmos {w 2.1 l 0.13 nf 1} {sp clkb vdd} {sp clkb vdd}] \
    [list Mck1_l Mck1_r $pmos {w 2 l 0.13 nf 1} {clkb clk vdd} {clkb clk vdd}] ]]

set y [row rp r $y [list \
    [list Rp1 Rp2 rppd $resistor {spa sp} {spb sp}] ]]

set k 0
foreach pieces $dac_rows {
    set y [row pdac$k p $y [dac_pairs p $pieces]]
    incr k
}

set y [row pinv_p p $y [list \
    [list Mpi0 Mpi1 $pmos {w 0.3 l 0.13 nf 1} {pbar0 trim_p0 vdd} {pbar1 trim_p1 vdd}] \
    [list Mpi2 Mpi3 $pmos {w 0.3 l 0.13 nf 1} {pbar2 trim_p2 vdd} {pbar3 trim_p3 vdd}] \
    [list Mpi4 Mpi5 $pmos {w 0.3 l 0.13 nf 1} {pbar4 trim_p4 vdd} {pbar5 trim_p5 vdd}] \
    [list Mbp_l Mbp_r $pmos [list {*}$unit_p nf 3] {vbp vbp vdd} {vbp vbp vdd}] ]]
set y [row pinv_n n $y [list \
    [list Mpj0 Mpj1 $nmos {w 0.15 l 0.13 nf 1} {pbar0 trim_p0 vss} {pbar1 trim_p1 vss}] \
    [list Mpj2 Mpj3 $nmos {w 0.15 l 0.13 nf 1} {pbar2 trim_p2 vss} {pbar3 trim_p3 vss}] \
    [list Mpj4 Mpj5 $nmos {w 0.15 l 0.13 nf 1} {pbar4 trim_p4 vss} {pbar5 trim_p5 vss}] ]]

# ROUTING
wire_rows
set half 0
foreach row $rows { set half [expr {max($half, [lindex $row 4])}] }
foreach net [array names trunk_x] { set half [expr {max($half, [tcl::mathfunc::max {*}$trunk_x($net)])}] }
set trunk_list [wire_trunks [list vss [expr {$half + 0.8}] vdd [expr {$half + 1.4}]]]

label_ports {inp inn clk trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
    trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 iref q qb vdd vss} $trunk_list

select top cell
save slicer
gds write slicer.gds
quit -noprompt
