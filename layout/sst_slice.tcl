set cell sst_slice

load $cell
snap internal

# GRID
# Every terminal leaves its device on Metal2 straight up or down into the channel between
# two rows, where each net has a Metal3 track. A net with tracks in more than one channel is
# joined by a vertical Metal4 spine over its column (one leg's nets) or at the right of the
# cell (nets common to all legs).
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }
proc um {value} { return [format "%.3fum" [snap $value]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# DEVICE TABLE
# Every leg (the base leg b and ZQ legs 0 to 4) is one column. Its predrivers sit in the
# middle, the pull-up FET and rppd above them and the pull-down FET and rppd below, mirrored,
# so both halves of a leg see the same wiring and each driver gate is one channel away from
# its predriver. The rppd bodies stand side by side in two rows, lined up on the pad net's
# side to keep its stubs short. The static gating logic sits at the bottom.
#
# Rows are listed from top to bottom with the side their gate contacts face. The two
# predriver rows stand in pairs, each PMOS over the NMOS with the same gate net, so one track
# serves both.
set columns {b 0 1 2 3 4}
set rows {
    {rppd_p     high}
    {driver_p   down}
    {predrv_p   down pair}
    {predrv_n   up   pair}
    {driver_n   up}
    {rppd_n     low}
    {gating_p   down}
    {gating_n   up}
}
set globals {vdd vss out in fu fd fub fdb}

# Each device: name kind row column, then W and ng (FET) or w and l (rppd), then its nets:
# gate drain source for a FET, top and bottom head for an rppd. Widths are the schematic's.
set devices {}
proc device {args} { lappend ::devices $args }

# Output legs: W from the ZQ weights, rppd for at least 75 % of R.
device MPb pmos driver_p b 25.6 13 gpb dpb vdd
device RPb rppd rppd_p b 2.0 3.322 out dpb
device RNb rppd rppd_n b 2.0 3.322 dnb out
device MNb nmos driver_n b 10.24 6 gnb dnb vss
set leg_sizes {
    0 0.8  1 0.32 0.5 28.73
    1 1.6  1 0.64 0.5 14.23
    2 3.2  2 1.28 0.5 6.977
    3 6.4  4 2.56 1.0 6.936
    4 12.8 7 5.12 1.0 3.332
}
foreach {k wp ngp wn rw rl} $leg_sizes {
    set ngn [expr {$k == 4 ? 3 : ($k == 3 ? 2 : 1)}]
    device MP$k pmos driver_p $k $wp $ngp gp$k dp$k vdd
    device RP$k rppd rppd_p $k $rw $rl out dp$k
    device RN$k rppd rppd_n $k $rw $rl dn$k out
    device MN$k nmos driver_n $k $wn $ngn gn$k dn$k vss
}

# Base leg predrivers and the force inverters.
device MAba nmos predrv_n b 5.31  3 in  gpb axb
device MAbb nmos predrv_n b 0.15  1 fu  gpb axb
device MAbc nmos predrv_n b 10.62 6 fdb axb vss
device MBba nmos predrv_n b 4.38  3 in  gnb bxb
device MBbb nmos predrv_n b 8.75  5 fdb bxb vss
device MBbc nmos predrv_n b 0.15  1 fu  gnb vss
device MAbd pmos predrv_p b 13.8  6 in  gpb ayb
device MAbe pmos predrv_p b 27.61 11 fu  ayb vdd
device MAbf pmos predrv_p b 0.3   1 fdb gpb vdd
device MBbd pmos predrv_p b 9.08  4 in  gnb byb
device MBbe pmos predrv_p b 0.3   1 fdb gnb byb
device MBbf pmos predrv_p b 18.13 7 fu  byb vdd
device MFU1 pmos gating_p b 0.3  1 fu fub vdd
device MFD1 pmos gating_p b 0.3  1 fd fdb vdd
device MFU2 nmos gating_n b 0.15 1 fu fub vss
device MFD2 nmos gating_n b 0.15 1 fd fdb vss

# ZQ legs: predriver sizes follow the leg, gating is the same in every leg. A finger is at most
# 2 um (NMOS) or 2.7 um (PMOS), the predriver rows' height.
set predrv_sizes {
    0 0.67  1.35  1.41  2.82  0.9   1.8   1.65  3.3
    1 0.67  1.35  1.55  3.1   0.9   1.8   1.65  3.3
    2 1.18  2.36  3.08  6.15  0.99  1.98  2.03  4.06
    3 2.36  4.74  6.15  12.3  1.94  3.88  4.06  8.1
    4 4.74  9.45  12.3  24.6  3.92  7.84  8.1   16.2
}
proc fingers {kind w} {
    set most [expr {$kind eq "nmos" ? 2.0 : 2.7}]
    return [expr {max(1, int(ceil($w / $most - 1e-6)))}]
}
foreach {k wa wc wd we wba wbb wbd wbf} $predrv_sizes {
    device MA${k}a nmos predrv_n $k $wa [fingers nmos $wa] in gp$k ax$k
    device MA${k}b nmos predrv_n $k 0.15 1 fu gp$k ax$k
    device MA${k}c nmos predrv_n $k $wc [fingers nmos $wc] enp$k ax$k vss
    device MB${k}a nmos predrv_n $k $wba [fingers nmos $wba] in gn$k bx$k
    device MB${k}b nmos predrv_n $k $wbb [fingers nmos $wbb] fdb bx$k vss
    device MB${k}c nmos predrv_n $k 0.15 1 ennb$k gn$k vss
    device MA${k}d pmos predrv_p $k $wd [fingers pmos $wd] in gp$k ay$k
    device MA${k}e pmos predrv_p $k $we [fingers pmos $we] fu ay$k vdd
    device MA${k}f pmos predrv_p $k 0.3 1 enp$k gp$k vdd
    device MB${k}d pmos predrv_p $k $wbd [fingers pmos $wbd] in gn$k by$k
    device MB${k}e pmos predrv_p $k 0.3 1 fdb gn$k by$k
    device MB${k}f pmos predrv_p $k $wbf [fingers pmos $wbf] ennb$k by$k vdd

    device MZP$k  pmos gating_p $k 0.3 1 zqp$k zqpb$k vdd
    device MEP${k}a pmos gating_p $k 0.3 1 zqpb$k enpx$k vdd
    device MEP${k}b pmos gating_p $k 0.3 1 fd enp$k enpx$k
    device MEN${k}a pmos gating_p $k 0.3 1 zqn$k ennb$k vdd
    device MEN${k}b pmos gating_p $k 0.3 1 fub ennb$k vdd
    device MZN$k  nmos gating_n $k 0.15 1 zqp$k zqpb$k vss
    device MEP${k}c nmos gating_n $k 0.15 1 zqpb$k enp$k vss
    device MEP${k}d nmos gating_n $k 0.15 1 fd enp$k vss
    device MEN${k}c nmos gating_n $k 0.15 1 zqn$k ennb$k ennx$k
    device MEN${k}d nmos gating_n $k 0.15 1 fub ennx$k vss
}

# GENERATE
# The generator's w is one finger's width. Fingers are rounded to 10 nm, because a finger
# under 0.3 um that is no multiple of 10 nm is drawn without contacts; the largest change
# (MNb, 10.24 to 10.26 um) is 0.2 %. FETs carry Metal1 only and no guard ring: the generator's
# vias crowd narrow fingers and its ring cuts into the gate's implant, so taps run along
# each row instead.
proc finger {w ng} { return [expr {round($w / $ng * 100.0) / 100.0}] }

# An rppd over 7 um long is drawn as an odd number of bars in series, joined on Metal2 at
# alternate ends, so the rppd rows stay as short as the 7 um bars and the pad net's spine
# short with them. The extra heads add about 4 % of contact resistance to the two weakest
# legs, which the ZQ code takes up.
proc bars {l} { return [expr {$l > 20.0 ? 5 : ($l > 7.0 ? 3 : 1)}] }
set bar_gap 1.0

# Identical devices share one generated cell, which Magic will not place twice on one spot,
# so every device starts at a spot of its own far to the right.
set scratch 0
array set info {}
foreach entry $devices {
    lassign $entry name kind row col a b
    set side [lindex [lsearch -index 0 -inline $rows $row] 1]
    if {$kind eq "rppd"} {
        set generator rppd
        set nf [bars $b]
        set params "w $a l [snap [expr {$b / $nf}]] bar 0 guard 0"
    } else {
        set generator sg13_lv_$kind
        set nf $b
        set top [expr {$side eq "up" ? 1 : 0}]
        set params "w [finger $a $b] l 0.13 nf $nf guard 0 topc $top botc [expr {1 - $top}]\
            conn_gates 1 viasrc 0 viadrn 0 viagate 0"
    }
    set cells $name
    if {$kind eq "rppd" && $nf > 1} {
        set cells {}
        for {set i 0} {$i < $nf} {incr i} { lappend cells $name$i }
    }
    foreach instance $cells {
        incr scratch
        set x [um [expr {1000.0 + 40.0 * $scratch}]]
        box $x 0 $x 0
        eval magic::gencell sg13g2::$generator $instance $params
        select cell $instance
        lassign [select bbox] x1 y1 x2 y2
    }
    set width [expr {$x2 - $x1}]
    if {$kind eq "rppd"} { set width [expr {$nf * $width + ($nf - 1) * $bar_gap}] }
    set info($name) [list $kind $row $col $side $nf $width [expr {$y2 - $y1}] $a \
        [lrange $entry 6 end] $cells]
}

# TERMINAL NETS
# {net direction} for every terminal: a FET's stripes alternate drain and source from the
# left and leave away from its gate side; an rppd's heads leave up and down.
proc terminal_nets {name} {
    lassign $::info($name) kind row col side nf width height w nets
    if {$kind eq "rppd"} {
        return [list [list [lindex $nets 0] up] [list [lindex $nets 1] down]]
    }
    lassign $nets gate drain source
    set away [expr {$side eq "up" ? "down" : "up"}]
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [list [expr {$i % 2 ? $source : $drain}] $away]
    }
    lappend list [list $gate $side]
    return $list
}

# CHANNELS
# Channel c lies above row c. Its upper zone takes the terminals that leave row c-1
# downwards, its lower zone those that leave row c upwards, so no stub crosses another.
# Between the predriver pairs each net keeps one track for both zones, because the stubs of a
# pair meet on one line and carry one net.
set nrows [llength $rows]
array set zone_nets {}
foreach name [array names info] {
    set r [lsearch -index 0 $rows [lindex $info($name) 1]]
    foreach t [terminal_nets $name] {
        lassign $t net dir
        if {$dir eq "up"} {
            lappend zone_nets($r,lower) $net
        } else {
            lappend zone_nets([expr {$r + 1}],upper) $net
        }
    }
}

proc is_global {net} { return [expr {[lsearch $::globals $net] >= 0}] }
proc column_of {net} { return [string index $net end] }

for {set c 0} {$c <= $nrows} {incr c} {
    foreach z {upper lower} {
        if {![info exists zone_nets($c,$z)]} { set zone_nets($c,$z) {} }
        set zone_nets($c,$z) [lsort -unique $zone_nets($c,$z)]
    }
    set both {}
    foreach net $zone_nets($c,upper) {
        if {[lsearch $zone_nets($c,lower) $net] >= 0} { lappend both $net }
    }
    set shared [expr {[lsearch $both out] >= 0 ? "out" : ""}]
    if {$c > 0 && $c < $nrows && [lindex $rows $c-1 2] eq "pair" && [lindex $rows $c 2] eq "pair"} {
        set shared $both
    }
    set zone_nets($c,shared) $shared
    foreach z {upper lower} {
        set rest {}
        foreach net $zone_nets($c,$z) {
            if {[lsearch $shared $net] < 0} { lappend rest $net }
        }
        set zone_nets($c,$z) $rest
    }
}

# The pad path and the leg nodes carry the slice current, up to 3 mA.
proc wire_width {net} {
    if {$net eq "vdd" || $net eq "vss"} { return 0.8 }
    if {$net eq "out"} { return 0.5 }
    if {[regexp {^d[pn].$} $net]} { return 0.4 }
    return 0.3
}

# Room beside a track. The data input and the driver gates switch every bit, and each
# femtofarad on them is paid ten times over in the driver.
proc clearance {net} {
    if {$net eq "in"} { return 1.2 }
    if {$net eq "out" || [regexp {^g[pn].$} $net]} { return 0.7 }
    return 0.35
}
proc spine_width {net} { return [expr {max(0.4, [wire_width $net])}] }

# Slots of a zone: a global net has its own; a leg's nets reuse slots across columns.
proc zone_slots {nets} {
    set slots {}
    foreach net $nets {
        if {[is_global $net]} { lappend slots [list $net] }
    }
    array set count {}
    set locals {}
    foreach net $nets {
        if {[is_global $net]} { continue }
        set col [column_of $net]
        if {![info exists count($col)]} { set count($col) 0 }
        lappend locals [list $count($col) $net]
        incr count($col)
    }
    set n 0
    foreach {col k} [array get count] { set n [expr {max($n, $k)}] }
    for {set i 0} {$i < $n} {incr i} {
        set slot {}
        foreach entry $locals {
            if {[lindex $entry 0] == $i} { lappend slot [lindex $entry 1] }
        }
        lappend slots $slot
    }
    return $slots
}

# A net with tracks in more than one place gets a spine; so do the supplies, which also
# take the row taps.
array set tracks_of {}
for {set c 0} {$c <= $nrows} {incr c} {
    foreach z {upper shared lower} {
        foreach net $zone_nets($c,$z) { lappend tracks_of($net) $c,$z }
    }
}
set spines {vdd vss}
foreach net [lsort [array names tracks_of]] {
    if {[llength $tracks_of($net)] > 1 && [lsearch $spines $net] < 0} { lappend spines $net }
}

# FLOORPLAN
# Rows are built downwards from y = 0 with the channels between them. A FET row lines its
# devices up on the gate side, beyond which its tap runs.
set spacing 0.35
set margin 0.5
set tap_gap 0.6
set tap_height 0.5
array set track_y {}
array set row_edge {}
array set row_height {}
array set tap_y {}
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set y [expr {$y - $margin}]
    set room 0.0
    foreach z {upper shared lower} {
        foreach slot [zone_slots $zone_nets($c,$z)] {
            set w 0.0
            set gap $spacing
            foreach net $slot {
                set w [expr {max($w, [wire_width $net])}]
                set gap [expr {max($gap, [clearance $net])}]
            }
            set y [expr {$y - max(0.0, $gap - $room)}]
            set centre [snap [expr {$y - $w / 2.0}]]
            foreach net $slot { set track_y($c,$z,$net) $centre }
            set y [expr {$y - $w - $gap}]
            set room $gap
        }
    }
    set y [expr {$y - $margin}]
    if {$c == $nrows} { break }

    lassign [lindex $rows $c] row side
    set height 0.0
    foreach name [array names info] {
        if {[lindex $info($name) 1] eq $row} { set height [expr {max($height, [lindex $info($name) 6])}] }
    }
    set via_room 0.6
    if {$side eq "up"} {
        set tap_y($c) [snap [expr {$y - $tap_height / 2.0}]]
        set y [expr {$y - $tap_height - $tap_gap}]
        set row_edge($c) [snap $y]
        set y [expr {$y - $height - $via_room}]
    } elseif {$side eq "down"} {
        set y [expr {$y - $via_room}]
        set row_edge($c) [snap [expr {$y - $height}]]
        set y [expr {$y - $height - $tap_gap}]
        set tap_y($c) [snap [expr {$y - $tap_height / 2.0}]]
        set y [expr {$y - $tap_height}]
    } else {
        set row_edge($c) [snap $y]
        set y [expr {$y - $height}]
    }
    set row_height($c) $height
}

# Columns: FETs stand 0.5 um apart, the rppd 1 um. A leg's spines run on Metal4 over its
# own devices, and the spines of nets common to all legs at the right.
array set corner {}
array set spine_x {}
set x 0.0
foreach col $columns {
    set left $x
    set widest 0.0
    # slot widths of the predriver pairs
    set pair_rows {}
    foreach entry $rows { if {[lindex $entry 2] eq "pair"} { lappend pair_rows [lindex $entry 0] } }
    set slots {}
    foreach row $pair_rows {
        set i 0
        foreach entry $devices {
            lassign $entry name kind drow dcol
            if {$dcol ne $col || $drow ne $row} { continue }
            set width [lindex $info($name) 5]
            if {$i < [llength $slots]} {
                lset slots $i [expr {max([lindex $slots $i], $width)}]
            } else {
                lappend slots $width
            }
            incr i
        }
    }
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] row side pair
        set cursor $x
        set i 0
        foreach entry $devices {
            lassign $entry name kind drow dcol
            if {$dcol ne $col || $drow ne $row} { continue }
            set width [lindex $info($name) 5]
            set height [lindex $info($name) 6]
            set slot $width
            if {$pair eq "pair"} {
                set slot [lindex $slots $i]
                set cursor [expr {$cursor + ($slot - $width) / 2.0}]
            }
            incr i
            switch $side {
                up { set y0 [expr {$row_edge($r) - $height}] }
                down { set y0 $row_edge($r) }
                low { set y0 [expr {$row_edge($r) - $row_height($r)}] }
                high { set y0 [expr {$row_edge($r) - $height}] }
            }
            set corner($name) [list [snap $cursor] [snap $y0]]
            set cursor [expr {$cursor + $width + ($slot - $width) / 2.0 + ($kind eq "rppd" ? 1.0 : 0.5)}]
        }
        set widest [expr {max($widest, $cursor - $x)}]
    }
    set cursor [expr {$left + 0.3}]
    foreach net $spines {
        if {![is_global $net] && [column_of $net] eq $col} {
            set w [spine_width $net]
            set spine_x($net) [snap [expr {$cursor + $w / 2.0}]]
            set cursor [expr {$cursor + $w + 0.4}]
        }
    }
    set x [expr {max($left + $widest, $cursor) + 1.0}]
}
# The pad net's spine runs alone at the left edge, clear of every other track.
if {[lsearch $spines out] >= 0} { set spine_x(out) [snap [expr {-1.5 - [spine_width out] / 2.0}]] }
foreach net $spines {
    if {[is_global $net] && $net ne "out"} {
        set w [spine_width $net]
        set spine_x($net) [snap [expr {$x + $w / 2.0}]]
        set x [expr {$x + $w + 0.4}]
    }
}

# PLACE
foreach name [array names corner] {
    lassign $corner($name) x y
    set cells [lindex $info($name) 9]
    foreach instance $cells {
        select cell $instance
        move to [um $x] [um $y]
        lassign [select bbox] x1 y1 x2 y2
        set x [expr {$x2 + $bar_gap}]
    }
}

# WIRING
proc via {type x y wx wy} {
    set a [expr {max(0.1, $wx / 2.0 - 0.05)}]
    set b [expr {max(0.1, $wy / 2.0 - 0.05)}]
    rect $type [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# findlabel leaves a 5 nm box whose lower-left corner is the label.
proc label_at {path} {
    findlabel $path
    return [lrange [box values] 0 1]
}

# Metal2 from y0 into the net's track, with its via2.
array set track_span {}
proc stub {net c z x y0 w} {
    if {[lsearch $::zone_nets($c,shared) $net] >= 0} { set z shared }
    set key $c,$z,$net
    set yt $::track_y($key)
    set tw [wire_width $net]
    if {$yt > $y0} {
        rect metal2 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] [expr {$yt + $tw / 2.0}]
    } else {
        rect metal2 [expr {$x - $w / 2.0}] [expr {$yt - $tw / 2.0}] [expr {$x + $w / 2.0}] $y0
    }
    via via2 $x $yt $w $tw
    lappend ::track_span($key) [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}]
}

foreach name [array names corner] {
    lassign $info($name) kind row col side nf width height w nets
    set r [lsearch -index 0 $rows $row]
    lassign $corner($name) x0 y0
    set nets_out [terminal_nets $name]

    # An rppd head is tied across its width on the pad net; the long way to the leg node
    # is narrower, to keep its capacitance down.
    if {$kind eq "rppd"} {
        set cells [lindex $info($name) 9]
        set pad [expr {$w - 0.14}]
        foreach label {R1 R2} t $nets_out c [list $r [expr {$r + 1}]] z {lower upper} \
            instance [list [lindex $cells 0] [lindex $cells end]] {
            set net [lindex $t 0]
            set stub_w [expr {$net eq "out" ? $pad : min($pad, 0.4)}]
            lassign [label_at $instance/$label] x yh
            stub $net $c $z $x $yh $stub_w
        }
        for {set i 1} {$i < [llength $cells]} {incr i} {
            set label [expr {$i % 2 ? "R2" : "R1"}]
            lassign [label_at [lindex $cells [expr {$i - 1}]]/$label] xa yh
            lassign [label_at [lindex $cells $i]/$label] xb yh
            rect metal2 [expr {$xa - $pad / 2.0}] [expr {$yh - 0.185}] [expr {$xb + $pad / 2.0}] [expr {$yh + 0.185}]
        }
        continue
    }

    # Stripes: Metal1 out past the device, via1, then Metal2.
    set suffix [expr {$nf == 1 ? "" : "0"}]
    lassign [label_at $name/D$suffix] xd yd
    lassign [label_at $name/S[expr {$nf == 1 ? "" : "1"}]] xs ys
    set p [expr {$xs - $xd}]
    if {$side eq "up"} {
        set yv [expr {$y0 - 0.25}]
        set c [expr {$r + 1}]
        set z upper
        set sign -1
    } else {
        set yv [expr {$y0 + $height + 0.25}]
        set c $r
        set z lower
        set sign 1
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [snap [expr {$xd + $i * $p}]]
        set net [lindex $nets_out $i 0]
        rect metal1 [expr {$x - 0.13}] [expr {min($yd, $yv - 0.15)}] [expr {$x + 0.13}] [expr {max($yd, $yv + 0.15)}]
        via via1 $x $yv 0.2 0.2
        stub $net $c $z $x [expr {$yv - 0.15 * $sign}] 0.2
    }

    # Gate: a Metal1 pad on the strap at the device's centre, grown away from the device for
    # via1's enclosure.
    lassign [label_at $name/G] xg yg
    set xg [snap [expr {$x0 + $width / 2.0}]]
    set gate [lindex $nets_out end 0]
    if {$side eq "up"} {
        set yv [expr {$yg + 0.05}]
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.08}] [expr {$xg + 0.15}] [expr {$yv + 0.15}]
        via via1 $xg $yv 0.2 0.2
        stub $gate $r lower $xg [expr {$yv - 0.15}] 0.2
    } else {
        set yv [expr {$yg - 0.05}]
        rect metal1 [expr {$xg - 0.15}] [expr {$yv - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.08}]
        via via1 $xg $yv 0.2 0.2
        stub $gate [expr {$r + 1}] upper $xg [expr {$yv + 0.15}] 0.2
    }
}

# TAPS
# Each FET row has one tap along its gate side, substrate under the NMOS rows and the well
# under the PMOS rows, tied to its supply spine at the right. The PMOS rows share one well.
array set spine_span {}
for {set r 0} {$r < $nrows} {incr r} {
    if {![info exists tap_y($r)]} { continue }
    set row [lindex $rows $r 0]
    set kind [lindex $info([lindex [lsearch -index 2 -inline $devices $row] 0]) 0]
    set yt $tap_y($r)
    set x1 -0.5
    if {$kind eq "pmos"} {
        set supply vdd
        set diff nsd
        set cont nsc
    } else {
        set supply vss
        set diff psd
        set cont psc
    }
    set xs $spine_x($supply)
    set x2 [expr {$xs + 0.4}]
    rect $diff [expr {$x1 - 0.1}] [expr {$yt - 0.15}] [expr {$x2 + 0.1}] [expr {$yt + 0.15}]
    rect $cont $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
    rect metal1 $x1 [expr {$yt - $tap_height / 2.0}] $x2 [expr {$yt + $tap_height / 2.0}]
    rect metal2 [expr {$xs - 0.3}] [expr {$yt - 0.25}] [expr {$xs + 0.3}] [expr {$yt + 0.25}]
    rect metal3 [expr {$xs - 0.3}] [expr {$yt - 0.25}] [expr {$xs + 0.3}] [expr {$yt + 0.25}]
    via via1 $xs $yt 0.6 0.5
    via via2 $xs $yt 0.6 0.5
    via via3 $xs $yt 0.6 0.5
    lappend spine_span($supply) [expr {$yt - 0.25}] [expr {$yt + 0.25}]

    if {$kind eq "pmos"} {
        set ys {}
        foreach name [array names corner] {
            if {[lindex $info($name) 1] eq $row} {
                lappend ys [lindex $corner($name) 1] [expr {[lindex $corner($name) 1] + [lindex $info($name) 6]}]
            }
        }
        lappend ys [expr {$yt - 0.25}] [expr {$yt + 0.25}]
        set ys [lsort -real $ys]
        rect nwell [expr {$x1 - 0.5}] [expr {[lindex $ys 0] - 0.4}] [expr {$x2 + 0.5}] [expr {[lindex $ys end] + 0.4}]
    }
}

# TRACKS AND SPINES
foreach key [array names track_span] {
    lassign [split $key ,] c z net
    set yt $track_y($key)
    set tw [wire_width $net]
    set xs $track_span($key)
    if {[info exists spine_x($net)]} {
        set sw [spine_width $net]
        lappend xs [expr {$spine_x($net) - $sw / 2.0}] [expr {$spine_x($net) + $sw / 2.0}]
        via via3 $spine_x($net) $yt $sw $tw
        lappend spine_span($net) [expr {$yt - $tw / 2.0}] [expr {$yt + $tw / 2.0}]
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.1}]
    set x2 [expr {max([lindex $xs end] + 0.1, $x1 + 0.6)}]
    rect metal3 $x1 [expr {$yt - $tw / 2.0}] $x2 [expr {$yt + $tw / 2.0}]
}
foreach net [array names spine_span] {
    set ys [lsort -real $spine_span($net)]
    set sw [spine_width $net]
    rect metal4 [expr {$spine_x($net) - $sw / 2.0}] [expr {[lindex $ys 0] - 0.1}] \
        [expr {$spine_x($net) + $sw / 2.0}] [expr {[lindex $ys end] + 0.1}]
}

# PORTS
# Each port is labelled on Metal3 over its first track, in the schematic's order.
set ports {in fu fd zqp4 zqp3 zqp2 zqp1 zqp0 zqn4 zqn3 zqn2 zqn1 zqn0 out vdd vss}
foreach net $ports {
    set key [lindex [lsort [array names track_span "*,$net"]] 0]
    if {$key eq ""} { error "port $net has no track" }
    set yt $track_y($key)
    set tw [wire_width $net]
    set xs [lsort -real $track_span($key)]
    box [um [lindex $xs 0]] [um [expr {$yt - $tw / 2.0}]] [um [lindex $xs end]] [um [expr {$yt + $tw / 2.0}]]
    label $net c metal3
    port make
}

select clear
save $cell
gds write $cell.gds
quit -noprompt
