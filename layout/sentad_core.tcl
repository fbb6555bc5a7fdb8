# draws sentad_core from the kit's device generators and writes its GDS
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sentad_core.tcl
# the output folder is LAYOUT_DIR (default build/layout)

# stage table: MIM unit counts, filter mirror ratio, R_G segment length (um)
set stages {
    {ncc 24 ndiv 1  ncf 1 n 1 lrg 68}
    {ncc 14 ndiv 7  ncf 2 n 1 lrg 88}
    {ncc 12 ndiv 16 ncf 1 n 2 lrg 58}
    {ncc 12 ndiv 32 ncf 1 n 2 lrg 17}
}

# device sizes {w l} in um, and finger counts of the m=10 legs
array set size {
    mn {0.5 4}     mr {0.5 4}     md {2 1}       mo {2 1}
    pr {1 4}       pf {2 8}       po {2 8}       pk {1 4}
    pb {0.42 0.75}    na {0.42 0.15} nb {0.6 0.3} cl {1 0.5}
    nc {0.84 0.15} pq1 {0.84 0.15} nq1 {0.42 0.15} pq2 {2 0.15}
    nq2 {1 0.15}   sw {0.84 0.15} py {0.42 0.15} ny {0.42 0.15}
    dum {0.42 0.15} npr {0.42 0.5} npb {0.42 0.5} ppd {0.42 0.15}
    npd {0.42 0.15} pau {0.42 0.15}
}
set pmos_roles {pr pf po pk pb cl pq1 pq2 py ppd pau}
# short devices on the latch nodes, drawn flush with the top of the pmos row
set top_roles {pb cl pau pq1}
set pr_fingers 10
set pk_fingers 10
set lrsh 66
set mim_side 3


set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# routing grid (um)
set track_pitch 0.6
set track_width 0.3
set trunk_pitch 1.2
set trunk_width 0.4
set finger_gap 0.3
set global_nets {vdd vbp vss pdi byp clri}
set trunk_order {g f b a vbp vr vb q qb bypb pdb vdd vss clri byp pdi}
set near_nets {a b g f}
set latch_nets {a b}
set latch_gap 3.6
set quiet_nets {vbp}
set noisy_nets {clri byp}
set quiet_gap 8.0

proc on_grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc setbox {x0 y0 x1 y1} {
    box values [expr {round($x0 / 0.005)}] [expr {round($y0 / 0.005)}] \
        [expr {round($x1 / 0.005)}] [expr {round($y1 / 0.005)}]
}

proc rect {layer x0 y0 x1 y1} {
    setbox [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via cuts with their own enclosure; the wires around them give the rest
proc via1 {x y} { square via1 $x $y 0.26 }
proc via2 {x y} { square via2 $x $y 0.28 }
proc via3 {x y} {
    square via3 $x $y 0.32
    square m4 $x $y 0.42
}

# device cells

# bounding box of one layer inside a box of a cell, in um, or {} if empty
proc measure {cell layer x0 y0 x1 y1} {
    load $cell
    setbox $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set found [select bbox]
    set empty [expr {[lindex [what -list] 0] eq {}}]
    select clear
    if {$empty} {
        return {}
    }
    return [lmap v $found {expr {$v * 0.005}}]
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set b [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    return $b
}

# geometry of a generated cell, cached by its parameters
proc device {dev params} {
    global devcache topcell
    set key "$dev $params"
    if {[info exists devcache($key)]} {
        return $devcache($key)
    }
    set cell [magic::gencell_makecell sky130::$dev {*}$params]
    lassign [cell_bbox $cell] bx0 by0 bx1 by1
    set geom [dict create cell $cell bbox [list $bx0 $by0 $bx1 $by1]]
    switch -glob $dev {
        *fet* {
            set gtype [expr {[string match *nfet* $dev] ? "nfet" : "pfet"}]
            lassign [measure $cell $gtype $bx0 $by0 $bx1 $by1] gx0 gy0 gx1 gy1
            if {[dict get $params nf] == 1} {
                dict set geom drain [measure $cell m1 $bx0 $gy0 $gx0 $gy1]
                dict set geom source [measure $cell m1 $gx1 $gy0 $bx1 $gy1]
                if {[dict get $params topc]} {
                    dict set geom gate [measure $cell m1 $bx0 $gy1 $bx1 $by1]
                } else {
                    dict set geom gate [measure $cell m1 $bx0 $by0 $bx1 $gy0]
                }
            } else {
                # two fingers sharing the middle column, repeated m times upwards
                set xm [expr {($gx0 + $gx1) / 2.0}]
                set left [measure $cell $gtype $gx0 $gy0 $xm $gy1]
                set right [measure $cell $gtype $xm $gy0 $gx1 $gy1]
                set rows [dict get $params m]
                set w [dict get $params w]
                dict set geom pitch [expr {$rows > 1 ? ($gy1 - $gy0 - $w) / ($rows - 1) : 0}]
                dict set geom channel [list $gy0 [expr {$gy0 + $w}]]
                dict set geom columns [list \
                    [measure $cell m1 $bx0 $gy0 [lindex $left 0] $gy1] \
                    [measure $cell m1 [lindex $left 2] $gy0 [lindex $right 0] $gy1] \
                    [measure $cell m1 [lindex $right 2] $gy0 $bx1 $gy1]]
                dict set geom pads [list \
                    [measure $cell m1 [lindex $left 0] [expr {$gy0 - 1.0}] [lindex $left 2] $gy0] \
                    [measure $cell m1 [lindex $right 0] [expr {$gy0 - 1.0}] [lindex $right 2] $gy0]]
            }
        }
        *res* {
            dict set geom top [measure $cell m1 $bx0 0 $bx1 $by1]
            dict set geom bottom [measure $cell m1 $bx0 $by0 $bx1 0]
        }
        *cap* {
            set capm [measure $cell mimcap $bx0 $by0 $bx1 $by1]
            dict set geom capm $capm
            dict set geom plate [measure $cell m4 {*}$capm]
        }
    }
    load $topcell
    set devcache($key) $geom
    return $geom
}

# place a generated cell so that its bounding box starts at x0 y0
proc place {dev name params x0 y0} {
    setbox $x0 $y0 $x0 $y0
    magic::gencell sky130::$dev $name {*}$params
}

# flip puts the gate contact on top, so the gate leaves upwards and the diffusions downwards
proc mos_params {w l {nf 1} {m 1} {flip 0}} {
    return [list w $w l $l nf $nf m $m guard 0 topc $flip botc [expr {!$flip}]]
}

proc res_params {l} {
    return [list w 0.35 l $l nx 1 m 1 guard 0]
}

# rows of one stage

proc finger {role d g s {dev {}}} {
    global size pmos_roles
    lassign $size($role) w l
    if {$dev eq {}} {
        set dev [expr {$role in $pmos_roles ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    }
    return [dict create role $role dev $dev w $w l $l nets [list $d $g $s] rows 0 flip 0 via {}]
}

proc flipped {f {flip 1}} {
    dict set f flip $flip
    return $f
}

# the net leaves this finger through a via stack straight into its trunk
proc to_trunk {f net} {
    dict set f via $net
    return $f
}

# a leg of many units drawn as pairs of fingers stacked upwards
proc stack {role d g s count} {
    if {$count % 2} {
        error "$role needs an even finger count"
    }
    set f [finger $role $d $g $s]
    dict set f rows [expr {$count / 2}]
    return $f
}

proc dummy {role} {
    return [finger $role vss vss vss sky130_fd_pr__nfet_01v8]
}

proc stage_rows {stage} {
    global pr_fingers pk_fingers
    set n [dict get $stage n]
    set half [expr {$n / 2}]

    # nmos: sense pair with the latch between its two fingers, then switches and
    # the filter mirror. Every finger but xnb and xnc is flipped, so every pin of
    # a lands in the channel below the row and every pin of b in the channel above.
    # The sense fingers face the latch with their drains and stay interdigitated
    # with the replica about one centre.
    set latch [list [finger na a b vss] [flipped [finger nb b a vss] 0] \
        [flipped [finger nc b clri vss] 0] [finger nq1 qb b vss]]
    set nrow [list [dummy mr] [finger mr vr vr vss] [finger mn vss g a] {*}$latch \
        [finger mn a g vss] [finger mr vss vr vr] [dummy mr]]
    lappend nrow [finger nq2 q qb vss] [finger sw g byp vb] \
        [finger ny bypb byp vss] [finger dum g bypb g] [finger npr vr pdi vss] \
        [finger npb vb pdi vss] [finger npd pdb pdi vss]
    set outputs {}
    for {set k 0} {$k < $n} {incr k} {
        lappend outputs [finger mo g f vss]
    }
    lappend nrow [dummy md] {*}[lrange $outputs 0 [expr {$half - 1}]] \
        [finger md f f vss] {*}[lrange $outputs $half end] [dummy md]
    set nrow [lmap f $nrow {expr {[dict get $f role] in {nb nc} ? $f : [flipped $f]}}]

    # pmos: replica, then the buffer and latch devices and the keeper over the
    # sense pair, then the filter and return legs. xpb and xpq1 are turned so that
    # a and b leave upwards, and the b trunk comes down onto the xpb drain instead
    # of crossing the row to a channel below it.
    set prow [list [stack pr vr vbp vdd $pr_fingers] [finger pq2 q qb vdd] \
        [flipped [finger pq1 qb b vdd]] [to_trunk [flipped [finger pb b a vdd]] b] \
        [finger cl vss pdi a] [finger pau a pdb vdd] [stack pk a vbp vdd $pk_fingers] \
        [finger ppd pdb pdi vdd] [finger py bypb byp vdd]]
    set returns {}
    for {set k 0} {$k < $n} {incr k} {
        lappend returns [finger po g vbp vdd]
    }
    lappend prow {*}[lrange $returns 0 [expr {$half - 1}]] [finger pf f vbp vdd] \
        {*}[lrange $returns $half end]

    # the resistor row is tallest, so it sits furthest from the array
    return [list [list res {}] [list pmos $prow] [list nmos $nrow]]
}

# resistor chain g - R_G - vb - R_sh - vr, one bar a segment with the bottoms aligned.
# Splitting a segment would add the kit model's head resistance once a bar.
proc chain_bars {stage} {
    global lrsh
    set lrg [dict get $stage lrg]
    return [list $lrg $lrg $lrg $lrsh $lrsh]
}

proc finger_params {f} {
    set rows [dict get $f rows]
    if {$rows > 0} {
        return [mos_params [dict get $f w] [dict get $f l] 2 $rows]
    }
    return [mos_params [dict get $f w] [dict get $f l] 1 1 [dict get $f flip]]
}

# horizontal placement of one row, with its pins relative to the row base
proc lay_row {kind fingers stage x0 prefix} {
    global finger_gap top_roles
    set items {}
    set pins {}
    set x $x0
    set height 0
    if {$kind eq "res"} {
        foreach length [chain_bars $stage] role {rg3 rg2 rg1 rsh2 rsh1} {
            set params [res_params $length]
            set geom [device sky130_fd_pr__res_high_po_0p35 $params]
            lassign [dict get $geom bbox] bx0 by0 bx1 by1
            set height [expr {max($height, $by1 - $by0)}]
            lappend items [list sky130_fd_pr__res_high_po_0p35 ${prefix}_$role $params $x $geom 0]
            set x [expr {$x + $bx1 - $bx0 + $finger_gap}]
        }
        return [list $items $pins $x $height]
    }
    foreach f $fingers {
        lassign [dict get [device [dict get $f dev] [finger_params $f]] bbox] bx0 by0 bx1 by1
        set height [expr {max($height, $by1 - $by0)}]
    }
    foreach f $fingers {
        set rows [dict get $f rows]
        set params [finger_params $f]
        set geom [device [dict get $f dev] $params]
        lassign [dict get $geom bbox] bx0 by0 bx1 by1
        set lift [expr {[dict get $f role] in $top_roles ? $height - ($by1 - $by0) : 0}]
        set ox [expr {$x - $bx0}]
        lassign [dict get $f nets] d g s
        if {$rows > 0} {
            # the middle column is d, the outer ones s; every row reaches the
            # pins through met2 straps, so only the end rows have stubs
            lassign [dict get $geom columns] left middle right
            lassign [dict get $geom pads] pad_left pad_right
            set terms [list $s $left up $d $middle up $s $right up $g $pad_left down $g $pad_right down]
        } elseif {[dict get $f flip]} {
            set terms [list $d [dict get $geom drain] down $s [dict get $geom source] down \
                $g [dict get $geom gate] up]
        } else {
            set terms [list $d [dict get $geom drain] up $s [dict get $geom source] up \
                $g [dict get $geom gate] down]
        }
        foreach {net box dir} $terms {
            lassign $box tx0 ty0 tx1 ty1
            set y [expr {$lift + ($dir eq "up" ? $ty1 - $by0 : $ty0 - $by0)}]
            if {$net eq [dict get $f via]} {
                set dir via
                set y [expr {$lift + ($ty0 + $ty1) / 2.0 - $by0}]
            }
            lappend pins [list $net [expr {$ox + ($tx0 + $tx1) / 2.0}] \
                [expr {max(0.26, min(0.3, $tx1 - $tx0))}] $y $dir]
        }
        lappend items [list [dict get $f dev] ${prefix}_[dict get $f role][llength $items] $params $x $geom $lift]
        set x [expr {$x + $bx1 - $bx0 + $finger_gap}]
    }
    return [list $items $pins $x $height]
}

# pins of the resistor chain once the bars are known: straps and end terminals.
# The junction after bar j is at the bottom for even j and at the top for odd j,
# so the one joint between unequal bars (vb, after bar 2) is on the aligned side.
proc chain_pins {items} {
    set pins {}
    set straps {}
    set tops {}
    set bottoms {}
    set height 0
    foreach item $items {
        lassign $item dev name params x geom
        lassign [dict get $geom bbox] bx0 by0 bx1 by1
        set height [expr {max($height, $by1 - $by0)}]
        set ox [expr {$x - $bx0}]
        foreach side {top bottom} {
            lassign [dict get $geom $side] tx0 ty0 tx1 ty1
            lappend ${side}s [list [expr {$ox + ($tx0 + $tx1) / 2.0}] \
                [expr {$ty0 - $by0}] [expr {$ty1 - $by0}]]
        }
    }
    for {set j 0} {$j < [llength $items] - 1} {incr j} {
        set side [expr {$j % 2 == 0 ? "bottoms" : "tops"}]
        lappend straps [list [lindex [set $side] $j] [lindex [set $side] [expr {$j + 1}]]]
    }
    lassign [lindex $tops 0] x y0 y1
    lappend pins [list g $x 0.26 $y1 up]
    lassign [lindex $bottoms 2] x y0 y1
    lappend pins [list vb $x 0.26 $y0 down]
    lassign [lindex $bottoms end] x y0 y1
    lappend pins [list vr $x 0.26 $y0 down]
    return [list $pins $straps $height]
}

# Track assignment: the latch nodes and the gate nets take the tracks nearest the
# row, so their stubs are shortest; vbp sits between empty tracks, because a step
# coupled into the bias line moves every weak-inversion leg; the rest are packed
# left-edge. Returns net -> track index and the track count.
proc assign_tracks {intervals} {
    global near_nets quiet_nets
    set result {}
    set count 0
    foreach net $near_nets {
        if {[lsearch -index 0 $intervals $net] >= 0} {
            dict set result $net $count
            incr count
        }
    }
    set ends {}
    foreach iv [lsort -real -index 1 $intervals] {
        lassign $iv net lo hi
        if {$net in $near_nets || $net in $quiet_nets} continue
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.5 < $lo} {
                set placed $t
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $hi
        } else {
            lset ends $placed $hi
        }
        dict set result $net [expr {$count + $placed}]
    }
    incr count [llength $ends]
    foreach net $quiet_nets {
        if {[lsearch -index 0 $intervals $net] >= 0} {
            dict set result $net [expr {$count + 1}]
            incr count 3
        }
    }
    return [list $result $count]
}

# met2 straps joining the rows of a stacked leg: three columns and two gates
proc stack_straps {geom ox oy rows} {
    set pitch [dict get $geom pitch]
    lassign [dict get $geom channel] cy0 cy1
    set spots {}
    foreach column [dict get $geom columns] {
        lassign $column x0 y0 x1 y1
        lappend spots [expr {($x0 + $x1) / 2.0}] [expr {($cy0 + $cy1) / 2.0}]
    }
    foreach pad [dict get $geom pads] {
        lassign $pad x0 y0 x1 y1
        lappend spots [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    }
    foreach {x y} $spots {
        set x [expr {$ox + $x}]
        for {set r 0} {$r < $rows} {incr r} {
            set yr [expr {$oy + $y + $r * $pitch}]
            square m1 $x $yr 0.32
            via1 $x $yr
        }
        rect m2 [expr {$x - 0.16}] [expr {$oy + $y - 0.2}] [expr {$x + 0.16}] \
            [expr {$oy + $y + ($rows - 1) * $pitch + 0.2}]
    }
}

proc tap_strip {kind x0 x1 yc} {
    set diff [expr {$kind eq "nmos" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "nmos" ? "psc" : "nsc"}]
    rect $diff $x0 [expr {$yc - 0.205}] $x1 [expr {$yc + 0.205}]
    rect $cont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
    square mcon [expr {$x0 + 0.4}] $yc 0.17
    rect m1 [expr {$x0 + 0.255}] [expr {$yc - 0.115}] [expr {$x0 + 0.545}] [expr {$yc + 0.115}]
}

set topcell sentad_core
load $topcell

# first pass: rows of every stage, placed from the slice's left edge

set row_x0 2.0
set slice_need 0
set all_rows {}
foreach stage $stages {
    set rows {}
    set index 0
    foreach row [stage_rows $stage] {
        lassign $row kind fingers
        set prefix "s[expr {[llength $all_rows] + 1}]_$index"
        lassign [lay_row $kind $fingers $stage $row_x0 $prefix] items pins x_end height
        set straps {}
        if {$kind eq "res"} {
            lassign [chain_pins $items] pins straps height
        } else {
            lappend pins [list [expr {$kind eq "nmos" ? "vss" : "vdd"}] \
                [expr {$row_x0 - 0.8}] 0.26 0 tap]
        }
        lappend rows [dict create kind $kind items $items pins $pins x_end $x_end \
            height $height straps $straps]
        set slice_need [expr {max($slice_need, $x_end + 1.0)}]
        incr index
    }
    lappend all_rows $rows
}

# MIM unit pitch and column count of each stage's band

set unit_params [list w $mim_side l $mim_side nx 1 ny 1]
set unit [device sky130_fd_pr__cap_mim_m3_1 $unit_params]
lassign [dict get $unit bbox] ux0 uy0 ux1 uy1
lassign [dict get $unit plate] px0 py0 px1 py1
set pitch_x [on_grid [expr {$ux1 - $ux0 + 1.2}]]
set pitch_y [on_grid [expr {$uy1 - $uy0 + 1.2}]]
set plate_dx [expr {($px0 + $px1) / 2.0}]
set columns [expr {int(ceil($slice_need / $pitch_x))}]
set slice_width [expr {$columns * $pitch_x}]
set vmon_rows 0
set div_rows 0
foreach stage $stages {
    dict with stage {
        set vmon_rows [expr {max($vmon_rows, int(ceil(double($ncc + $ncf) / $columns)))}]
        set div_rows [expr {max($div_rows, int(ceil(double($ndiv) / $columns)))}]
    }
}
proc column_x {c} {
    global pitch_x
    return [expr {($c + 0.5) * $pitch_x}]
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# nearest free place to x on the trunk grid, clear of the trunks already placed
# and of every place in avoid by the gap given with it
proc free_x {x taken limit {avoid {}}} {
    global trunk_pitch
    for {set k 0} {$k < 400} {incr k} {
        set step [expr {($k + 1) / 2 * ($k % 2 ? 1 : -1) * 0.2}]
        set candidate [on_grid [expr {$x + $step}]]
        if {$candidate < 0.6 || $candidate > $limit - 0.6} continue
        set clear 1
        foreach t $taken {
            if {abs($candidate - $t) < $trunk_pitch} {
                set clear 0
                break
            }
        }
        foreach {t gap} $avoid {
            if {abs($candidate - $t) < $gap} {
                set clear 0
            }
        }
        if {$clear} {
            return $candidate
        }
    }
    error "no room for a trunk near $x"
}

# trunks and channel tracks of each slice

set global_y0 1.0
set slice_y0 [expr {$global_y0 + [llength $global_nets] * $track_pitch + 1.0}]
set slices {}
foreach stage $stages rows $all_rows {
    set ncf [dict get $stage ncf]

    # channels a net touches; every net in more than one gets a trunk
    set seen [dict create]
    set where [dict create]
    set via_x [dict create]
    set r 0
    foreach row $rows {
        foreach pin [dict get $row pins] {
            lassign $pin net x w y dir
            set channel "$r [expr {$dir in {up via} ? $dir : "down"}]"
            dict lappend seen $net $channel
            dict lappend where $net $x
            if {$dir eq "via"} {
                dict set via_x $net $x
            }
        }
        incr r
    }

    # pins of noisy nets in a channel that also carries a quiet net
    set beside_quiet [dict create]
    set r 0
    foreach row $rows {
        foreach side {up down} {
            set nets {}
            foreach pin [dict get $row pins] {
                lassign $pin net x w y dir
                if {$dir ne "via" && ($dir eq "up") == ($side eq "up")} {
                    lappend nets $net
                }
            }
            set shared 0
            foreach net $quiet_nets {
                if {$net in $nets} {
                    set shared 1
                }
            }
            if {!$shared} continue
            foreach pin [dict get $row pins] {
                lassign $pin net x w y dir
                if {$net in $noisy_nets && ($dir eq "up") == ($side eq "up")} {
                    dict lappend beside_quiet $net $x
                }
            }
        }
        incr r
    }
    set trunks {}
    foreach net $trunk_order {
        if {[dict exists $seen $net]} {
            lappend trunks $net
        }
    }
    dict for {net channels} $seen {
        if {[llength [lsort -unique $channels]] > 1 && $net ni $trunk_order} {
            error "net $net needs a trunk"
        }
    }

    # Cf units and the G exit sit in the columns nearest their pins, so F and G
    # need no long tracks; the other trunks go near their own pins
    set cf_first [expr {round([median [dict get $where f]] / $pitch_x - 0.5)}]
    set cf_first [expr {max(0, min($columns - $ncf, $cf_first))}]
    set cf_columns {}
    for {set k 0} {$k < $ncf} {incr k} {
        lappend cf_columns [expr {$cf_first + $k}]
    }
    set g_column -1
    set best 1e9
    for {set c 0} {$c < $columns} {incr c} {
        set distance [expr {abs([column_x $c] + $plate_dx - [median [dict get $where g]])}]
        if {$c ni $cf_columns && $distance < $best} {
            set g_column $c
            set best $distance
        }
    }
    set trunk_x [dict create]
    dict set trunk_x g [expr {[column_x $g_column] + $plate_dx}]
    dict set trunk_x f [expr {[column_x $cf_first] + $plate_dx}]
    # A noisy trunk sits over its own pins beside the bias line, so its track
    # there stays short. The global trunks also run past the resistor row with
    # nothing between them, so noisy trunks keep quiet_gap from the bias trunk.
    # A latch trunk keeps latch_gap from every other trunk to keep its load down.
    foreach net $trunks {
        if {$net in {g f}} continue
        set target [median [dict get $where $net]]
        set avoid {}
        if {$net in $noisy_nets} {
            if {[dict exists $beside_quiet $net]} {
                set target [median [dict get $beside_quiet $net]]
            }
            foreach quiet $quiet_nets {
                if {[dict exists $trunk_x $quiet]} {
                    lappend avoid [dict get $trunk_x $quiet] $quiet_gap
                }
            }
        }
        dict for {other place} $trunk_x {
            if {$net in $latch_nets || $other in $latch_nets} {
                lappend avoid $place $latch_gap
            }
        }
        if {[dict exists $via_x $net]} {
            set target [dict get $via_x $net]
        }
        set x [free_x $target [dict values $trunk_x] $slice_width $avoid]
        if {[dict exists $via_x $net] && abs($x - $target) > 0.01} {
            error "trunk of $net cannot reach its via at $target"
        }
        dict set trunk_x $net $x
    }

    set tracks [dict create]
    set counts [dict create]
    set r 0
    foreach row $rows {
        foreach side {up down} {
            set spans [dict create]
            foreach pin [dict get $row pins] {
                lassign $pin net x w y dir
                if {$dir eq "via" || ($dir eq "up") != ($side eq "up")} continue
                set lo [expr {$x - $w / 2.0 - 0.3}]
                set hi [expr {$x + $w / 2.0 + 0.3}]
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] a b
                    set lo [expr {min($lo, $a)}]
                    set hi [expr {max($hi, $b)}]
                }
                dict set spans $net [list $lo $hi]
            }
            set intervals {}
            dict for {net span} $spans {
                lassign $span lo hi
                if {$net in $trunks} {
                    set tx [dict get $trunk_x $net]
                    set lo [expr {min($lo, $tx - 0.5)}]
                    set hi [expr {max($hi, $tx + 0.5)}]
                }
                lappend intervals [list $net $lo $hi]
            }
            lassign [assign_tracks $intervals] assigned count
            dict set tracks "$r $side" [list $assigned $intervals]
            dict set counts "$r $side" $count
        }
        incr r
    }
    lappend slices [dict create trunk_x $trunk_x trunks $trunks tracks $tracks counts $counts \
        cf_columns $cf_columns g_column $g_column]
}

# vertical stack of each slice: channel below, tap, devices, channel above

set stack {}
set top_y 0
foreach rows $all_rows slice $slices {
    set counts [dict get $slice counts]
    set y $slice_y0
    set levels {}
    set r 0
    foreach row $rows {
        set down [dict get $counts "$r down"]
        set up [dict get $counts "$r up"]
        set down_y {}
        for {set k 0} {$k < $down} {incr k} {
            lappend down_y [expr {$y + 0.5 + ($down - 1 - $k) * $track_pitch}]
        }
        set y [expr {$y + $down * $track_pitch + 0.4}]
        if {[dict get $row kind] eq "res"} {
            set tap_y {}
            set base [expr {$y + 1.0}]
        } else {
            set tap_y [expr {$y + 0.705}]
            set base [expr {$tap_y + 0.805}]
        }
        set top [expr {$base + [dict get $row height]}]
        set up_y {}
        for {set k 0} {$k < $up} {incr k} {
            lappend up_y [expr {$top + 0.75 + $k * $track_pitch}]
        }
        lappend levels [dict create base $base tap $tap_y down $down_y up $up_y]
        set y [expr {$top + 0.6 + $up * $track_pitch + 1.4}]
        incr r
    }
    lappend stack $levels
    set top_y [expr {max($top_y, $y)}]
}
set array_y0 [on_grid [expr {$top_y + 6.0}]]
set drop_y [expr {$array_y0 - 5.0}]
set shield_y0 [expr {$array_y0 - 3.0}]

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    setbox $x0 $y0 $x1 $y1
    label $name center $layer
    port make
}

# devices, taps, wells and local wiring of each slice

set core_width [expr {[llength $stages] * $slice_width}]
set s 0
foreach stage $stages rows $all_rows slice $slices levels $stack {
    set sx0 [expr {$s * $slice_width}]
    set trunk_x [dict get $slice trunk_x]
    set tracks [dict get $slice tracks]
    set via_y [dict create]
    set r 0
    foreach row $rows level $levels {
        set kind [dict get $row kind]
        set base [dict get $level base]
        set height [dict get $row height]
        foreach item [dict get $row items] {
            lassign $item dev name params x geom lift
            lassign [dict get $geom bbox] bx0 by0 bx1 by1
            place $dev $name $params [expr {$sx0 + $x}] [expr {$base + $lift}]
            if {[dict exists $geom pitch]} {
                stack_straps $geom [expr {$sx0 + $x - $bx0}] [expr {$base - $by0}] [dict get $params m]
            }
        }
        set x_end [expr {$sx0 + [dict get $row x_end] - $finger_gap}]
        set tap_y [dict get $level tap]
        if {$kind ne "res"} {
            tap_strip $kind [expr {$sx0 + $row_x0 - 1.2}] $x_end $tap_y
        }
        if {$kind eq "pmos"} {
            rect nwell [expr {$sx0 + $row_x0 - 1.6}] [expr {$tap_y - 0.6}] \
                [expr {$x_end + 0.4}] [expr {$base + $height}]
        }
        foreach strap [dict get $row straps] {
            lassign $strap one two
            lassign $one x1 y1a y1b
            lassign $two x2 y2a y2b
            set ym [expr {$base + ($y1a + $y1b) / 2.0}]
            rect m1 [expr {$sx0 + $x1 - 0.125}] [expr {$ym - 0.2}] \
                [expr {$sx0 + $x2 + 0.125}] [expr {$ym + 0.2}]
        }

        # stubs from each pin to its track
        foreach pin [dict get $row pins] {
            lassign $pin net x w y dir
            if {$dir eq "via"} {
                set xv [expr {$sx0 + $x}]
                set yv [expr {$base + $y}]
                rect m1 [expr {$xv - 0.13}] [expr {$yv - 0.21}] [expr {$xv + 0.13}] [expr {$yv + 0.21}]
                rect m2 [expr {$xv - 0.14}] [expr {$yv - 0.28}] [expr {$xv + 0.14}] [expr {$yv + 0.28}]
                via1 $xv $yv
                dict lappend via_y $net $yv
                continue
            }
            set side [expr {$dir eq "up" ? "up" : "down"}]
            set assigned [lindex [dict get $tracks "$r $side"] 0]
            set track_y [lindex [dict get $level $side] [dict get $assigned $net]]
            set xa [expr {$sx0 + $x - $w / 2.0}]
            set xb [expr {$sx0 + $x + $w / 2.0}]
            if {$dir eq "up"} {
                rect m1 $xa [expr {$base + $y - 0.1}] $xb [expr {$track_y + 0.2}]
            } elseif {$dir eq "tap"} {
                rect m1 $xa [expr {$track_y - 0.2}] $xb [expr {$tap_y + 0.1}]
            } else {
                rect m1 $xa [expr {$track_y - 0.2}] $xb [expr {$base + $y + 0.1}]
            }
            via1 [expr {$sx0 + $x}] $track_y
        }

        # tracks, and where each trunk meets them
        foreach side {up down} {
            lassign [dict get $tracks "$r $side"] assigned intervals
            foreach iv $intervals {
                lassign $iv net lo hi
                set track_y [lindex [dict get $level $side] [dict get $assigned $net]]
                rect m2 [expr {$sx0 + $lo}] [expr {$track_y - $track_width / 2.0}] \
                    [expr {$sx0 + $hi}] [expr {$track_y + $track_width / 2.0}]
                if {$net in [dict get $slice trunks]} {
                    dict lappend via_y $net $track_y
                }
            }
        }
        incr r
    }

    # trunks
    set stage_number [expr {$s + 1}]
    foreach net [dict get $slice trunks] {
        set x [expr {$sx0 + [dict get $trunk_x $net]}]
        set ys [dict get $via_y $net]
        foreach y $ys {
            via2 $x $y
        }
        if {$net in $global_nets} {
            set y [expr {$global_y0 + [lsearch $global_nets $net] * $track_pitch}]
            via2 $x $y
            lappend ys $y
        }
        if {$net eq "vss"} {
            set y [expr {$shield_y0 + 0.4}]
            via2 $x $y
            lappend ys $y
        }
        if {$net in {g f}} {
            via3 $x $drop_y
            lappend ys $drop_y
        }
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in {q vr vb}} {
            set name [expr {$net eq "q" ? "q$s" : "$net$stage_number"}]
            set ya 0
            port_label $name m3 [expr {$x - $trunk_width / 2.0}] 0 \
                [expr {$x + $trunk_width / 2.0}] 0.4
        }
        rect m3 [expr {$x - $trunk_width / 2.0}] $ya [expr {$x + $trunk_width / 2.0}] $yb
    }
    incr s
}

# rails shared by the stages
set k 0
foreach net $global_nets {
    set y [expr {$global_y0 + $k * $track_pitch}]
    rect m2 0 [expr {$y - $track_width / 2.0}] $core_width [expr {$y + $track_width / 2.0}]
    port_label $net m2 0 [expr {$y - $track_width / 2.0}] 0.6 [expr {$y + $track_width / 2.0}]
    incr k
}

# MIM array: Cf on the bottom row under its own pins, Cc filled from the bottom, Cdiv on top

proc row_y {r} {
    global array_y0 uy0 pitch_y
    return [expr {$array_y0 - $uy0 + $r * $pitch_y}]
}
set all_rows_count [expr {$vmon_rows + $div_rows}]
set s 0
foreach stage $stages slice $slices {
    set sx0 [expr {$s * $slice_width}]
    set ncc [dict get $stage ncc]
    set ndiv [dict get $stage ndiv]
    set ncf [dict get $stage ncf]
    set cf_columns [dict get $slice cf_columns]
    set exit_column [dict get $slice g_column]
    set units {}
    foreach c $cf_columns {
        lappend units [list cf $c 0]
    }
    set placed 0
    for {set r 0} {$r < $vmon_rows && $placed < $ncc} {incr r} {
        for {set c 0} {$c < $columns && $placed < $ncc} {incr c} {
            if {$r == 0 && $c in $cf_columns} continue
            lappend units [list cc $c $r]
            incr placed
        }
    }
    set placed 0
    for {set r $vmon_rows} {$r < $all_rows_count && $placed < $ndiv} {incr r} {
        for {set c 0} {$c < $columns && $placed < $ndiv} {incr c} {
            lappend units [list cdiv $c $r]
            incr placed
        }
    }
    foreach u $units {
        lassign $u role c r
        place sky130_fd_pr__cap_mim_m3_1 s[expr {$s + 1}]_${role}_${c}_$r $unit_params \
            [expr {$sx0 + [column_x $c] + $ux0}] [expr {[row_y $r] + $uy0}]
    }

    # top plates: a strip down each column that holds a G unit, joined in the gap above
    # the bottom row, where the link lies over the VMON sheet rather than the shield;
    # Cf plates drop straight out of the array
    set link_y [expr {[row_y 0] + $uy1 + 0.6}]
    set g_rows [dict create]
    foreach u $units {
        lassign $u role c r
        if {$role ne "cf"} {
            dict lappend g_rows $c $r
        }
    }
    dict lappend g_rows $exit_column
    set strips {}
    dict for {c rows} $g_rows {
        set x [expr {$sx0 + [column_x $c] + $plate_dx}]
        lappend strips $x
        set bottom [expr {$link_y - 0.2}]
        set top [expr {$link_y + 0.2}]
        foreach r $rows {
            set bottom [expr {min($bottom, [row_y $r] + $py0)}]
            set top [expr {max($top, [row_y $r] + $py1)}]
        }
        if {$c == $exit_column} {
            set bottom [expr {$drop_y - 0.21}]
        }
        rect m4 [expr {$x - 0.26}] $bottom [expr {$x + 0.26}] $top
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$strips] - 0.26}] [expr {$link_y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$strips] + 0.26}] [expr {$link_y + 0.2}]
    foreach c $cf_columns {
        set x [expr {$sx0 + [column_x $c] + $plate_dx}]
        rect m4 [expr {$x - 0.26}] [expr {$drop_y - 0.21}] [expr {$x + 0.26}] \
            [expr {[row_y 0] + $py0 + 0.1}]
    }
    if {$ncf > 1} {
        rect m4 [expr {$sx0 + [column_x [lindex $cf_columns 0]] + $plate_dx - 0.26}] \
            [expr {$drop_y - 0.21}] \
            [expr {$sx0 + [column_x [lindex $cf_columns end]] + $plate_dx + 0.26}] [expr {$drop_y + 0.21}]
    }
    incr s
}

# bottom plates: VMON and the Cdiv plates are each one met3 sheet
set sheet_x0 [expr {[column_x 0] + $ux0}]
set sheet_x1 [expr {$core_width - [column_x 0] - $ux0}]
set vmon_top [expr {[row_y [expr {$vmon_rows - 1}]] + $uy1}]
rect m3 $sheet_x0 $array_y0 $sheet_x1 $vmon_top
port_label vmon m3 $sheet_x0 $array_y0 [expr {$sheet_x0 + 1.0}] [expr {$array_y0 + 1.0}]
set div_y0 [expr {[row_y $vmon_rows] + $uy0}]
set div_y1 [expr {[row_y [expr {$all_rows_count - 1}]] + $uy1}]
rect m3 -2.0 $div_y0 $sheet_x1 $div_y1

# grounded met2 shield under the array, tied to the Cdiv sheet at its left edge
rect m2 -2.5 $shield_y0 [expr {$core_width + 0.5}] [expr {$div_y1 + 1.0}]
for {set y [expr {$div_y0 + 0.5}]} {$y < $div_y1 - 0.4} {set y [expr {$y + 1.0}]} {
    via2 -1.2 $y
}

select top cell
file mkdir $outdir
gds write [file join $outdir sentad_core.gds]
quit -noprompt
