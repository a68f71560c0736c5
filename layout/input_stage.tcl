set out build/layout
file mkdir $out
drc off
units microns
cellname rename (UNNAMED) input_stage_placed

# Device cells carry no labels, so that only the nets named here reach the extraction.
set options {m 1 guard 1 doports 0}
set track_width 0.3
set trunk_width 0.3
set shapes {}
set tracks {}
set trunks {}

# GEOMETRY
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc centred {x y half_x half_y} {
    box values [snap [expr {$x - $half_x}]] [snap [expr {$y - $half_y}]] \
        [snap [expr {$x + $half_x}]] [snap [expr {$y + $half_y}]]
}

# The kit's via procedures read the box in internal units.
proc via {x y draw} {
    centred $x $y 0.1 0.1
    units internal
    eval $draw
    units microns
}

proc via1 {x y} {
    via $x $y {sg13g2::via1_draw vert}
}

proc via2 {x y} {
    via $x $y sg13g2::via2_draw
}

proc via3 {x y} {
    via $x $y sg13g2::via3_draw
}

# Generator geometry with a guard ring
proc pitch {l} {
    return [expr {$l + 0.38}] ;# gate to contact centre is 0.19 um
}

proc half_width {type l nf} {
    set edge [expr {$type eq "p" ? 1.28 : 0.97}] ;# ring, and well for p
    return [expr {$nf * [pitch $l] / 2.0 + $edge}]
}

proc half_height {type w} {
    set edge [expr {$type eq "p" ? 1.36 : 1.05}]
    return [expr {$w / 2.0 + $edge}]
}

# DEVICES
# The first device of a size makes its cell with the generator; the others
# are instances of that cell.
proc device {name type w l nf x y cols gate body} {
    global cell_of options device_list dev
    set generator [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set key "$generator $w $l $nf"
    if {![info exists cell_of($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$generator $name w $w l $l nf $nf {*}$options
        set cell_of($key) [instance list celldef $name]
        select cell $name
        delete
    }
    getcell $cell_of($key) child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
    set dev($name) [dict create type $type w $w l $l nf $nf x [snap $x] y [snap $y] \
        cols $cols gate $gate body $body]
    lappend device_list $name
}

proc column_x {name k} {
    global dev
    dict with dev($name) {
        return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
    }
}

proc finger_x {name i} {
    global dev
    dict with dev($name) {
        return [expr {$x + ($i + 0.5 - $nf / 2.0) * [pitch $l]}]
    }
}

proc gate_y {name side} {
    global dev
    dict with dev($name) {
        set offset [expr {$w / 2.0 + 0.22}] ;# poly contact centre
        return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
    }
}

proc ring_x {name side} {
    global dev
    dict with dev($name) {
        set offset [expr {$nf * [pitch $l] / 2.0 + 0.51}] ;# ring contact centre
        return [expr {$side eq "left" ? $x - $offset : $x + $offset}]
    }
}

# Devices abut left to right around xc. An item is
# "NAME TYPE W L NF COLUMN-NETS GATE", the column nets from left to right.
proc row {yc xc body items} {
    set total 0.0
    foreach item $items {
        lassign $item name type w l nf
        set total [expr {$total + 2.0 * [half_width $type $l $nf]}]
    }
    set left [expr {$xc - $total / 2.0}]
    foreach item $items {
        lassign $item name type w l nf cols gate
        set half [half_width $type $l $nf]
        device $name $type $w $l $nf [expr {$left + $half}] $yc $cols $gate $body
        set left [expr {$left + 2.0 * $half}]
    }
}

# Gate pads of one finger are too small for Metal2's minimum area, so each
# one grows away from the channel. A dummy's gate joins its left column.
proc gate_pads {name} {
    global dev
    dict with dev($name) {
        set half [expr {($l - 0.22) / 2.0}]
        set height [expr {max(0.29, 0.16 / (2.0 * $half))}]
        for {set i 0} {$i < $nf} {incr i} {
            set gx [finger_x $name $i]
            set top [gate_y $name top]
            set bottom [gate_y $name bottom]
            rect m2 [expr {$gx - $half}] [expr {$top - 0.145}] [expr {$gx + $half}] [expr {$top - 0.145 + $height}]
            rect m2 [expr {$gx - $half}] [expr {$bottom + 0.145 - $height}] [expr {$gx + $half}] [expr {$bottom + 0.145}]
        }
        if {$gate eq [lindex $cols 0]} {
            set cx [column_x $name 0]
            rect m2 [expr {$cx - 0.1}] [expr {$y + $w / 2.0 - 0.6}] [finger_x $name 0] [expr {[gate_y $name top] + 0.145}]
        }
    }
}

# WELLS
proc well {names} {
    global dev
    set boxes {}
    foreach name $names {
        dict with dev($name) {
            set hx [half_width $type $l $nf]
            set hy [half_height $type $w]
            lappend boxes [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
        }
    }
    set x0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    rect nwell $x0 $y0 $x1 $y1
}

# WIRING
# Metal3 runs across the rows over the devices and Metal4 runs down the
# block. Vias go wherever a wire crosses a terminal of its own net.
proc span {first last args} {
    set xs [list [expr {[ring_x $first left] - 0.3}] [expr {[ring_x $last right] + 0.3}]]
    foreach x $args {
        lappend xs [expr {$x - 0.3}] [expr {$x + 0.3}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc track {net y range} {
    global tracks shapes track_width
    lassign $range x0 x1
    set half [expr {$track_width / 2.0}]
    rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    lappend tracks [list $net [snap $y] $x0 $x1]
    lappend shapes [list m3 $net $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
}

proc trunk {net x y0 y1} {
    global trunks shapes trunk_width
    set half [expr {$trunk_width / 2.0}]
    set low [expr {min($y0, $y1) - 0.3}]
    set high [expr {max($y0, $y1) + 0.3}]
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    lappend trunks [list $net [snap $x] $low $high]
    lappend shapes [list m4 $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
}

# A short Metal3 rise from a gate pad to a track of its net
proc jog {net name y1} {
    global shapes
    set x [finger_x $name 0]
    set y0 [gate_y $name top]
    via2 $x $y0
    rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    lappend shapes [list m3 $net [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]]
}

# Guard ring to a rail track, with the vias side by side on a Metal2 strap
proc ring_tie {x y} {
    via1 $x [expr {$y - 0.4}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.545}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    via2 $x $y
}

proc inside {value low high} {
    return [expr {$value >= $low - 1e-6 && $value <= $high + 1e-6}]
}

proc drop_vias {} {
    global tracks trunks device_list dev
    set count 0
    foreach entry $tracks {
        lassign $entry net ty tx0 tx1
        foreach name $device_list {
            set d $dev($name)
            set w [dict get $d w]
            set offset [expr {abs($ty - [dict get $d y])}]
            if {$offset <= $w / 2.0 - 0.2} {
                set k 0
                foreach column [dict get $d cols] {
                    set cx [column_x $name $k]
                    if {$column eq $net && [inside $cx $tx0 $tx1]} {
                        via2 $cx $ty
                        incr count
                    }
                    incr k
                }
            }
            if {[dict get $d gate] eq $net} {
                foreach side {top bottom} {
                    if {abs([gate_y $name $side] - $ty) > 0.01} continue
                    for {set i 0} {$i < [dict get $d nf]} {incr i} {
                        set gx [finger_x $name $i]
                        if {[inside $gx $tx0 $tx1]} {
                            via2 $gx $ty
                            incr count
                        }
                    }
                }
            }
            if {[dict get $d body] eq $net && $offset <= $w / 2.0 + 0.2} {
                foreach side {left right} {
                    set rx [ring_x $name $side]
                    if {[inside $rx $tx0 $tx1]} {
                        ring_tie $rx $ty
                        incr count
                    }
                }
            }
        }
        foreach line $trunks {
            lassign $line trunk_net lx low high
            if {$trunk_net eq $net && [inside $lx $tx0 $tx1] && [inside $ty $low $high]} {
                via3 $lx $ty
                incr count
            }
        }
    }
    return $count
}

# Wires of two nets on one layer must keep 0.21 um apart.
proc check_shorts {} {
    global shapes
    set problems 0
    set total [llength $shapes]
    for {set a 0} {$a < $total} {incr a} {
        lassign [lindex $shapes $a] layer_a net_a ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $total} {incr b} {
            lassign [lindex $shapes $b] layer_b net_b bx0 by0 bx1 by1
            if {$layer_a ne $layer_b || $net_a eq $net_b} continue
            if {$ax0 < $bx1 + 0.21 && $bx0 < $ax1 + 0.21 && $ay0 < $by1 + 0.21 && $by0 < $ay1 + 0.21} {
                puts stderr "too close on $layer_a: $net_a and $net_b near [snap $ax0] [snap $ay0]"
                incr problems
            }
        }
    }
    if {$problems} {
        error "$problems wires of other nets touch or come too close"
    }
}

proc pin {net layer x y {port 1}} {
    centred $x $y 0.1 0.1
    label $net c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# FLOORPLAN
# Rows from the top edge (y = 0) down, each centred on x = 0.
set cursor -1.0
proc next_row {half gap} {
    global cursor
    set cursor [expr {$cursor - $gap}]
    set centre [expr {$cursor - $half}]
    set cursor [expr {$centre - $half}]
    return $centre
}

set y_chop_n [next_row [half_height n 10] 0.0]
set y_chop_p [next_row [half_height p 20] 2.0]
set y_tail [next_row [half_height p 50] 0.0]
set y_pair [next_row [half_height p 50] 3.0]
set y_sink1 [next_row [half_height n 26.17] 2.0]
set y_sink2 [next_row [half_height n 26.17] 0.0]
set y_steer_n [next_row [half_height n 10] 0.0]
set y_top [next_row [half_height p 40] 2.0]
set y_bottom [expr {$cursor - 1.0}]
set x_edge 44.0
set x_group 18.0

# INPUT AND FB CHOPPERS
# 10/0.45 n and 20/0.45 p give about 250 Ohm at vdda/2. Outputs go to ga, gb
# (and fa, fb) in ABBA order, so the injection of each output matches.
row $y_chop_n -$x_group vssa {
    {SI1N n 10 0.45 1 {inp ga} ca}
    {SI2N n 10 0.45 1 {inn gb} ca}
    {SI3N n 10 0.45 1 {inp gb} cb}
    {SI4N n 10 0.45 1 {inn ga} cb}
}
row $y_chop_n $x_group vssa {
    {SF1N n 10 0.45 1 {fbp fa} ca}
    {SF2N n 10 0.45 1 {fbn fb} ca}
    {SF3N n 10 0.45 1 {fbp fb} cb}
    {SF4N n 10 0.45 1 {fbn fa} cb}
}
row $y_chop_p -$x_group vdda {
    {SI1P p 20 0.45 1 {inp ga} ca_b}
    {SI2P p 20 0.45 1 {inn gb} ca_b}
    {SI3P p 20 0.45 1 {inp gb} cb_b}
    {SI4P p 20 0.45 1 {inn ga} cb_b}
}
row $y_chop_p $x_group vdda {
    {SF1P p 20 0.45 1 {fbp fa} ca_b}
    {SF2P p 20 0.45 1 {fbn fb} ca_b}
    {SF3P p 20 0.45 1 {fbp fb} cb_b}
    {SF4P p 20 0.45 1 {fbn fa} cb_b}
}

# TAILS
# 50/5 units, 1000 um2 each side, in one common-centroid row (ABBA ABBA).
# The dummies are whole units, tied to vdda.
row $y_tail 0.0 vdda {
    {DT1 p 50 5 1 {vdda vdda} vdda}
    {MTB1 p 50 5 1 {sb vdda} vbp}
    {MTF1 p 50 5 1 {sf vdda} vbp}
    {MTF2 p 50 5 1 {sf vdda} vbp}
    {MTB2 p 50 5 1 {sb vdda} vbp}
    {MTB3 p 50 5 1 {vdda sb} vbp}
    {MTF3 p 50 5 1 {vdda sf} vbp}
    {MTF4 p 50 5 1 {vdda sf} vbp}
    {MTB4 p 50 5 1 {vdda sb} vbp}
    {DT2 p 50 5 1 {vdda vdda} vdda}
}

# PAIRS
# 200/0.6 units in 4 fingers: weak inversion at 15 uA, area against flicker.
# Each pair has its own well, tied to its common source. The dummies are one
# finger of a unit, tied to the well.
row $y_pair -$x_group sb {
    {DB1 p 50 0.6 1 {sb sb} sb}
    {MPA1 p 50 0.6 4 {f1 sb f1 sb f1} ga}
    {MPB1 p 50 0.6 4 {f2 sb f2 sb f2} gb}
    {MPB2 p 50 0.6 4 {f2 sb f2 sb f2} gb}
    {MPA2 p 50 0.6 4 {f1 sb f1 sb f1} ga}
    {DB2 p 50 0.6 1 {sb sb} sb}
}
row $y_pair $x_group sf {
    {DF1 p 50 0.6 1 {sf sf} sf}
    {MFA1 p 50 0.6 4 {f2 sf f2 sf f2} fa}
    {MFB1 p 50 0.6 4 {f1 sf f1 sf f1} fb}
    {MFB2 p 50 0.6 4 {f1 sf f1 sf f1} fb}
    {MFA2 p 50 0.6 4 {f2 sf f2 sf f2} fa}
    {DF2 p 50 0.6 1 {sf sf} sf}
}

# FOLDING SINKS
# 26.17/8 units, 42 uA a side, long L for noise; two rows, common centroid.
# The dummies are whole units, tied to vssa.
row $y_sink1 0.0 vssa {
    {DS1 n 26.17 8 1 {vssa vssa} vssa}
    {MSA1 n 26.17 8 1 {f1 vssa} vbn}
    {MSB1 n 26.17 8 1 {f2 vssa} vbn}
    {MSB2 n 26.17 8 1 {vssa f2} vbn}
    {MSA2 n 26.17 8 1 {vssa f1} vbn}
    {DS2 n 26.17 8 1 {vssa vssa} vssa}
}
row $y_sink2 0.0 vssa {
    {DS3 n 26.17 8 1 {vssa vssa} vssa}
    {MSB3 n 26.17 8 1 {f2 vssa} vbn}
    {MSA3 n 26.17 8 1 {f1 vssa} vbn}
    {MSA4 n 26.17 8 1 {vssa f1} vbn}
    {MSB4 n 26.17 8 1 {vssa f2} vbn}
    {DS4 n 26.17 8 1 {vssa vssa} vssa}
}

# CASCODES, STEERING, DUMP
# Mirrored about the centre. 10/1 fixed cascodes; 5/0.5 switches, small for
# little injected charge.
row $y_steer_n 0.0 vssa {
    {MNXA n 5 0.5 1 {vdda c1} dx_n}
    {MN2A n 5 0.5 1 {o2 c1} sb_n}
    {MN1A n 5 0.5 1 {o1 c1} sa_n}
    {MCA n 10 1 1 {c1 f1} vcn}
    {MCB n 10 1 1 {f2 c2} vcn}
    {MN1B n 5 0.5 1 {c2 o2} sa_n}
    {MN2B n 5 0.5 1 {c2 o1} sb_n}
    {MNXB n 5 0.5 1 {c2 vdda} dx_n}
}

# TOP SOURCES, STEERING, DUMP
# 40/4 top sources, 10 uA with the gate from the CMFB; 20/0.5 p switches,
# wide for a small Vdsat under the top source. DU1 and DU2 are whole top
# sources, tied to vdda.
row $y_top 0.0 vdda {
    {MPXA p 20 0.5 1 {vssa t1} dx_p}
    {MP2A p 20 0.5 1 {o2 t1} sb_p}
    {MP1A p 20 0.5 1 {o1 t1} sa_p}
    {DU1 p 40 4 1 {vdda vdda} vdda}
    {MUA p 40 4 1 {t1 vdda} vtop}
    {MUB p 40 4 1 {vdda t2} vtop}
    {DU2 p 40 4 1 {vdda vdda} vdda}
    {MP1B p 20 0.5 1 {t2 o2} sa_p}
    {MP2B p 20 0.5 1 {t2 o1} sb_p}
    {MPXB p 20 0.5 1 {t2 vssa} dx_p}
}

foreach name $device_list {
    gate_pads $name
}

well {SI1P SI2P SI3P SI4P SF1P SF2P SF3P SF4P DT1 MTB1 MTF1 MTF2 MTB2 MTB3 MTF3 MTF4 MTB4 DT2}
well {DB1 MPA1 MPB1 MPB2 MPA2 DB2}
well {DF1 MFA1 MFB1 MFB2 MFA2 DF2}
well {MPXA MP2A MP1A DU1 MUA MUB DU2 MP1B MP2B MPXB}

# TRUNKS
set left_vssa [expr {-$x_edge + 2.0}]
set left_vdda [expr {-$x_edge + 1.0}]
set right_vssa [expr {$x_edge - 2.0}]
set right_vdda [expr {$x_edge - 1.0}]

# The chopper's signal trunks run in pairs, each pair in a lane beside its
# group with a vssa wall on both sides, and every clock track crosses every
# lane. Magic couples a wire to the nearest wire within 8 um on its side, so a
# trunk over a group, or the one of a pair nearer to it, took more of a clock
# than its partner. The fb lanes mirror the bridge lanes, which keeps fa and
# fb 14 um from sf.
set lanes {}
foreach {group offset outer inner} [list -$x_group -8.8 inp inn -$x_group -21.0 ga gb \
        $x_group 21.0 fa fb $x_group 8.8 fbn fbp] {
    set centre [expr {$group + $offset}]
    set step [expr {$offset > 0 ? 0.4 : -0.4}]
    set trunk_x($outer) [expr {$centre + $step}]
    set trunk_x($inner) [expr {$centre - $step}]
    lappend lanes [expr {$centre - 1.2}] [expr {$centre + 1.2}]
}

foreach net {inp inn fbp fbn} {
    trunk $net $trunk_x($net) 0.0 [expr {$y_chop_p - 8.0}]
}
foreach {net x end} [list ca -1.5 [gate_y SI1N top] cb -0.5 [gate_y SI1N bottom] \
        ca_b 0.5 [gate_y SI1P top] cb_b 1.5 [gate_y SI1P bottom]] {
    trunk $net $x 0.0 $end
}
# lane walls
foreach x $lanes {
    trunk vssa $x 0.0 [expr {$y_chop_p - [half_height p 20]}]
}
# ga and fa run on 20 um past the gate track of gb and fb, so the chopper
# outputs carry equal wire loads for equal charge injection.
trunk ga $trunk_x(ga) [expr {$y_chop_n - 1.8}] [expr {[gate_y MPB1 bottom] - 20.0}]
trunk gb $trunk_x(gb) [expr {$y_chop_n - 3.6}] [gate_y MPB1 bottom]
trunk fa $trunk_x(fa) [expr {$y_chop_n - 1.8}] [expr {[gate_y MFB1 bottom] - 20.0}]
trunk fb $trunk_x(fb) [expr {$y_chop_n - 3.6}] [gate_y MFB1 bottom]
trunk sb -24.5 [expr {$y_tail + 16.0}] [expr {$y_pair - 23.0}]
trunk sf 24.5 [expr {$y_tail - 4.0}] [expr {$y_pair - 23.0}]
trunk f1 -3.0 [expr {$y_pair + 15.0}] [expr {$y_steer_n - 3.6}]
trunk f2 3.0 [expr {$y_pair + 5.0}] [expr {$y_steer_n - 3.6}]
trunk vbn 7.0 [gate_y MSA1 top] $y_bottom
trunk o1 -1.0 [expr {$y_steer_n + 1.0}] $y_bottom
trunk o2 1.0 [expr {$y_steer_n}] $y_bottom
trunk vcn 0.0 [gate_y MCA top] $y_bottom
trunk sa_n -2.0 [gate_y MN1A top] $y_bottom
trunk sb_n 2.0 [gate_y MN2A bottom] $y_bottom
trunk dx_n -4.0 [expr {$y_steer_n + 4.4}] $y_bottom
trunk vtop 4.0 [gate_y MUA top] $y_bottom
trunk sa_p -5.0 [gate_y MP1A top] $y_bottom
trunk sb_p 5.0 [gate_y MP2A bottom] $y_bottom
trunk dx_p -6.0 [expr {$y_top + 12.5}] $y_bottom
foreach {net x} [list vssa $left_vssa vdda $left_vdda vssa $right_vssa vdda $right_vdda] {
    trunk $net $x 0.0 $y_bottom
}

# TRACKS
set vssa_edges [list $left_vssa $right_vssa]
set vdda_edges [list $left_vdda $right_vdda]

foreach {group first last} {si SI1 SI4 sf SF1 SF4} {
    if {$group eq "si"} {
        set nets {inp inn ga gb}
    } else {
        set nets {fbp fbn fa fb}
    }
    foreach net $nets dy {3.6 1.8 -1.8 -3.6} {
        track $net [expr {$y_chop_n + $dy}] [span ${first}N ${last}N $trunk_x($net)]
    }
    foreach net $nets dy {6.3 4.3 2.3 0.3} {
        track $net [expr {$y_chop_p + $dy}] [span ${first}P ${last}P $trunk_x($net)]
        track $net [expr {$y_chop_p + $dy - 8.0}] [span ${first}P ${last}P $trunk_x($net)]
    }
}
set clock_span [span SI1P SF4P {*}$lanes]
track ca [gate_y SI1N top] $clock_span
track cb [gate_y SI1N bottom] $clock_span
# vssa between each clock and the signal tracks of the n row, as vdda is in the p row
foreach dy {4.41 -4.41} {
    track vssa [expr {$y_chop_n + $dy}] $clock_span
}
track vssa $y_chop_n [span SI1N SF4N {*}$vssa_edges]
track ca_b [gate_y SI1P top] $clock_span
track cb_b [gate_y SI1P bottom] $clock_span
foreach dy {8.8 -8.8} {
    track vdda [expr {$y_chop_p + $dy}] [span SI1P SF4P {*}$vdda_edges]
}

track vbp [gate_y MTB1 top] [span MTB1 MTB4 [expr {-$x_edge + 0.5}]]
foreach dy {23.5 -23.5} {
    track vdda [expr {$y_tail + $dy}] [span DT1 DT2 {*}$vdda_edges]
}
foreach dy {16.0 -4.0} {
    track sb [expr {$y_tail + $dy}] [span DT1 DT2]
}
foreach dy {4.0 -16.0} {
    track sf [expr {$y_tail + $dy}] [span DT1 DT2]
}

track ga [gate_y MPA1 top] [span MPA1 MPA2 $trunk_x(ga)]
track gb [gate_y MPB1 bottom] [span MPB1 MPB2 $trunk_x(gb)]
track fa [gate_y MFA1 top] [span MFA1 MFA2 $trunk_x(fa)]
track fb [gate_y MFB1 bottom] [span MFB1 MFB2 $trunk_x(fb)]
foreach dy {23.0 -23.0} {
    track sb [expr {$y_pair + $dy}] [span DB1 DB2]
    track sf [expr {$y_pair + $dy}] [span DF1 DF2]
}
foreach dy {15.0 -5.0} {
    track f1 [expr {$y_pair + $dy}] [span DB1 DF2]
}
foreach dy {5.0 -15.0} {
    track f2 [expr {$y_pair + $dy}] [span DB1 DF2]
}

foreach y [list $y_sink1 $y_sink2] first {DS1 DS3} last {DS2 DS4} active {MSA1 MSB3} \
        final {MSA2 MSB4} {
    track vbn [gate_y $active top] [span $active $final 7.0]
    foreach dy {10.5 -10.5} {
        track vssa [expr {$y + $dy}] [span $first $last {*}$vssa_edges]
    }
    foreach dy {6.0 -2.0} {
        track f1 [expr {$y + $dy}] [span $first $last]
    }
    foreach dy {2.0 -6.0} {
        track f2 [expr {$y + $dy}] [span $first $last]
    }
}

track vcn [gate_y MCA top] [span MCA MCB]
track sa_n [gate_y MN1A top] [span MN1A MN1B]
track sb_n [gate_y MN2A bottom] [span MN2A MN2B]
jog dx_n MNXA [expr {$y_steer_n + 4.4}]
jog dx_n MNXB [expr {$y_steer_n + 4.4}]
track dx_n [expr {$y_steer_n + 4.4}] [span MNXA MNXB]
track c1 [expr {$y_steer_n + 2.0}] [span MNXA MCA]
track c2 [expr {$y_steer_n + 2.0}] [span MCB MNXB]
track o1 [expr {$y_steer_n + 1.0}] [span MN1A MN2B]
track o2 [expr {$y_steer_n}] [span MN2A MN1B]
track vdda [expr {$y_steer_n - 1.0}] [span MNXA MNXA $left_vdda]
track vdda [expr {$y_steer_n - 1.0}] [span MNXB MNXB $right_vdda]
track vssa [expr {$y_steer_n - 2.0}] [span MNXA MNXB {*}$vssa_edges]
track f1 [expr {$y_steer_n - 3.6}] [span MCA MCA -3.0]
track f2 [expr {$y_steer_n - 3.6}] [span MCB MCB 3.0]

track vtop [gate_y MUA top] [span MUA MUB 4.0]
track sa_p [gate_y MP1A top] [span MP1A MP1B]
track sb_p [gate_y MP2A bottom] [span MP2A MP2B 5.0]
jog dx_p MPXA [expr {$y_top + 12.5}]
jog dx_p MPXB [expr {$y_top + 12.5}]
track dx_p [expr {$y_top + 12.5}] [span MPXA MPXB]
foreach dy {18.0 -18.0} {
    track vdda [expr {$y_top + $dy}] [span DU1 DU2 {*}$vdda_edges]
}
foreach dy {8.5 -8.5} {
    track vdda [expr {$y_top + $dy}] [span MPXA MPXB {*}$vdda_edges]
}
foreach dy {6.5 -6.5} {
    track t1 [expr {$y_top + $dy}] [span MPXA MUA]
    track t2 [expr {$y_top + $dy}] [span MUB MPXB]
}
foreach dy {4.5 -2.5} {
    track o1 [expr {$y_top + $dy}] [span MP1A MP2B]
}
foreach dy {2.5 -4.5} {
    track o2 [expr {$y_top + $dy}] [span MP2A MP1B]
}
track vssa $y_top [span MPXA MPXA $left_vssa]
track vssa $y_top [span MPXB MPXB $right_vssa]

check_shorts
puts "vias dropped: [drop_vias]"

# LABELS
foreach net {inp inn fbp fbn} {
    pin $net m4 $trunk_x($net) 0.0
}
foreach {net x} {ca -1.5 cb -0.5 ca_b 0.5 cb_b 1.5} {
    pin $net m4 $x 0.0
}
foreach {net x} [list vbn 7.0 o1 -1.0 o2 1.0 vcn 0.0 sa_n -2.0 sb_n 2.0 dx_n -4.0 vtop 4.0 \
        sa_p -5.0 sb_p 5.0 dx_p -6.0] {
    pin $net m4 $x $y_bottom
}
pin vbp m3 [expr {-$x_edge + 0.5}] [gate_y MTB1 top]
pin vdda m4 $left_vdda 0.0
pin vssa m4 $right_vssa 0.0
foreach {net y} [list ga [gate_y MPA1 top] gb [gate_y MPB1 bottom] sb [expr {$y_pair + 23.0}]] {
    pin $net m3 -$x_group $y 0
}
pin f1 m3 -$x_group [expr {$y_pair + 15.0}]
pin f2 m3 -$x_group [expr {$y_pair + 5.0}]
foreach {net y} [list fa [gate_y MFA1 top] fb [gate_y MFB1 bottom] sf [expr {$y_pair + 23.0}]] {
    pin $net m3 $x_group $y 0
}
pin c1 m3 -6.0 [expr {$y_steer_n + 2.0}] 0
pin c2 m3 6.0 [expr {$y_steer_n + 2.0}] 0
pin t1 m3 -10.0 [expr {$y_top + 6.5}] 0
pin t2 m3 10.0 [expr {$y_top + 6.5}] 0

# OUTPUT
# Magic's GDS output builds the implants and the thick-oxide marker cell by
# cell, so the block is flattened first and they merge across devices.
select top cell
flatten input_stage
load input_stage
select top cell
puts "input_stage: [box values]"
gds write $out/input_stage.gds
quit -noprompt
