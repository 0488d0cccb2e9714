# rx_core layout: switching ring, CML LO buffer, gate coupling and gate bias

# ring: four switches of four units, in a 4 x 4 common-centroid array with a ring of dummies
set ring(unit_w)  30
set ring(unit_l)  0.13
set ring(unit_nf) 12
set ring(pattern) {{A B C D} {C D A B} {B A D C} {D C B A}}
array set ring_switch {A {RFP IFP lop} B {RFN IFN lop} C {RFP IFN lon} D {RFN IFP lon}}

# CML LO buffer
set cml(load_w)          8
set cml(load_l)          3.0
set cml(load_split)      2
set cml(pair_w)          72
set cml(pair_l)          0.13
set cml(pair_nf)         24
set cml(tail_w)          608
set cml(tail_l)          0.3
set cml(tail_nf)         152
set cml(tail_split)      2
set cml(diode_w)         8
set cml(diode_l)         0.3
set cml(diode_nf)        2
set cml(footer_w)        304
set cml(footer_l)        0.13
set cml(footer_nf)       76
set cml(diode_footer_w)  4
set cml(diode_footer_nf) 1
set cml(pass_n_w)        8
set cml(pass_n_nf)       2
set cml(pass_p_w)        16
set cml(pass_p_nf)       4
set cml(pass_l)          0.13
set cml(off_w)           1
set cml(off_l)           0.13
set cml(off_nf)          1
set cml(gate_cap)        36

# gate coupling
set couple(cap_w) 36
set couple(cap_l) 36
set couple(res_w) 0.5
set couple(res_l) 7.5

# gate bias replica
set bias(mirror_n_w)      2.2
set bias(mirror_n_l)      0.3
set bias(mirror_n_nf)     1
set bias(mirror_p_w)      40
set bias(mirror_p_l)      0.5
set bias(mirror_p_nf)     8
set bias(replica_w)       7.5
set bias(replica_l)       0.13
set bias(replica_nf)      3
set bias(divider_w)       0.5
set bias(divider_top_l)   15.8
set bias(divider_low_l)   18
set bias(divider_low_count) 3
set bias(switch_w)        8
set bias(switch_l)        0.13
set bias(switch_nf)       2
set bias(off_w)           1
set bias(off_l)           0.13
set bias(off_nf)          1
set bias(hold_cap)        18

# routing
set wire(lo)      1.0
set wire(trunk)   2.2
set wire(lo_gap)  0.8
set wire(bus)     0.98
set wire(coll)    1.0
set wire(gap)     0.3
set wire(track)   0.6
set wire(high)    1.2
set wire(power)   2.0
set wire(stub)    0.4
set wire(stub_high) 0.6

# ---------------------------------------------------------------------------
# kit rules and drawing helpers

set rule_p2d   [dict get $sg13g2::ruleset gate_to_diffcont]
set rule_p2p   [dict get $sg13g2::ruleset gate_to_polycont]
set rule_pext  [dict get $sg13g2::ruleset gate_extension]
set rule_cont  [dict get $sg13g2::ruleset contact_size]
set rule_psur  [dict get $sg13g2::ruleset poly_surround]

proc snap {v} {
    expr {round($v * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# A via box is drawn inset by 0.05 um from the overlap of the two wires, so both keep their
# end enclosure of the cut on every side.
proc via {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

set metals {m1 m2 m3 m4 m5 m6}
set vias   {via1 via2 via3 via4 via5}

# via stack, Metal1 = 1 to TopMetal1 = 6
proc stack {x y lo hi {size 0.9}} {
    global metals vias
    set h [expr {$size / 2.0}]
    set ht [expr {max(0.82, $h + 0.3)}]
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m == 6} {
            rect m6 [expr {$x - $ht}] [expr {$y - $ht}] [expr {$x + $ht}] [expr {$y + $ht}]
        } else {
            rect [lindex $metals [expr {$m - 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
    for {set m $lo} {$m < $hi} {incr m} {
        via [lindex $vias [expr {$m - 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc tag {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}

# One kit device, with its diffusion or body centred on (x, y). The generator draws a MOS with
# its gate contact on one side only off centre, so that offset is taken back here.
proc place {device x y params} {
    global rule_p2p rule_cont rule_psur rule_pext top_cell made
    set key [list $device $params]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$device {*}$params]
        load $top_cell
    }
    box values 0 0 0 0
    set yoff 0
    if {[string match "sg13_*" $device]} {
        set par [dict merge [sg13g2::${device}_defaults] $params]
        set topc [dict get $par topc]
        set botc [dict get $par botc]
        set above [expr {$rule_p2p + $rule_cont / 2.0 + $rule_psur}]
        if {$topc && !$botc} {
            set yoff [expr {-($above - $rule_pext) / 2.0}]
        } elseif {$botc && !$topc} {
            set yoff [expr {($above - $rule_pext) / 2.0}]
        }
    }
    getcell $made($key) child 0 [snap $yoff] parent [snap $x] [snap $y]
}

# Source and drain stripes reach their Metal3 strap on Metal2, from the Via1 span (v1, v2) on
# the stripe to the strap (y1, y2). Where the strap lies over the stripe, the Metal2 stays under
# the strap, so that neighbouring stripes of other nets see no Metal2 beside them.
proc stripe_tap {x y1 y2 {v1 ""} {v2 ""}} {
    if {$v1 eq ""} {
        set v1 [expr {$y1 + 0.05}]
        set v2 [expr {$y2 - 0.05}]
    }
    set m1 [expr {min($y1, $v1 - 0.05)}]
    set m2 [expr {max($y2, $v2 + 0.05)}]
    set hw [expr {max(0.1, 0.075 / ($m2 - $m1))}]
    rect m2 [expr {$x - $hw}] $m1 [expr {$x + $hw}] $m2
    rect via1 [expr {$x - 0.1}] $v1 [expr {$x + 0.1}] $v2
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

# substrate tie strip
proc tie {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::subconn_draw
}

# ---------------------------------------------------------------------------
# switching ring
#
# Each unit has its RF stripes strapped on Metal3 above its centre line and its IF stripes
# below. Fingers too narrow for two straps have both straps below the diffusion instead, RF
# nearer. Four Metal4 buses run over every column and carry RFP, RFN and the two IF nets to
# Metal5 collectors above the array. The gate rails reach the LO tracks in the channel above
# each row, and each track runs to the far edge of its last column.
#
# The bus order of the left half (RFN IFP IFN RFP) is the mirror image of the right half's,
# so the mirror that takes the LOP tracks onto the LON tracks keeps RFP on RFP. Each LO track
# then crosses RFP and RFN as its mirror image does, and the LO's differential coupling into
# RF cancels. With one bus order in every column the array mirrored with LOP, LON and RFP,
# RFN exchanged together, which kept a differential path. The top dummy row carries an IF
# strap on the substrate, so that the far LO track of the top channel has the same
# neighbours as the others.

proc draw_ring {x0 y0 trunk_half} {
    global ring ring_switch wire rule_p2d rule_p2p geo
    set nf $ring(unit_nf)
    set fw [expr {double($ring(unit_w)) / $nf}]
    if {abs($fw * 200 - round($fw * 200)) > 1e-6} {
        error "switch unit w=$ring(unit_w) nf=$nf: the finger width $fw um is off the 5 nm grid"
    }
    set p [expr {$ring(unit_l) + 2 * $rule_p2d}]
    set half [expr {$nf * $p / 2.0}]
    set dhalf [expr {$half + 0.15}]
    set rail [expr {$fw / 2.0 + $rule_p2p}]
    set railtop [expr {$rail + 0.145}]
    set gap $wire(gap)
    set tw $wire(lo)

    # straps: RF and IF spans from the unit's centre, and the Via1 span on the stripes
    if {$fw / 2.0 - 0.345 >= 0.4} {
        set strap(rf) [list 0.15 [expr {$fw / 2.0 - 0.195}]]
        set strap(if) [list [expr {0.195 - $fw / 2.0}] -0.15]
        set tap(rf) [list 0.2 [expr {$fw / 2.0 - 0.245}]]
        set tap(if) [list [expr {0.245 - $fw / 2.0}] -0.2]
    } else {
        set rf_hi [expr {-$fw / 2.0 - 0.15}]
        set strap(rf) [list [expr {$rf_hi - 0.5}] $rf_hi]
        set strap(if) [list [expr {$rf_hi - 1.3}] [expr {$rf_hi - 0.8}]]
        set tap(rf) [list [expr {0.19 - $fw / 2.0}] [expr {$fw / 2.0 - 0.19}]]
        set tap(if) $tap(rf)
    }
    set strap_depth [expr {-[lindex $strap(if) 0]}]

    # Buses stand at a quarter of the column pitch, or closer than that for short units,
    # which then get a wider pitch so that the LO tracks end clear of the outer buses. The
    # pitch is kept to 10 nm, so that the middle of the array, where the rows below are
    # centred, stays on the grid.
    set cp [expr {ceil((2 * $dhalf + 0.7) * 100.0 - 1e-6) / 100.0}]
    set bp [expr {max($cp / 4.0, $wire(bus) + 0.4)}]
    set cp [expr {max($cp, ceil((3 * $bp + $wire(bus) + 1.2) * 100.0 - 1e-6) / 100.0)}]
    set sw [expr {max($half + 0.1, 1.5 * $bp + $wire(bus) / 2.0)}]

    # The generator's Metal2 gate tabs stand beside the middle finger of an odd count, so the
    # Metal2 drop to a near LO track covers them there.
    set drop [expr {$nf % 2 ? $p + 0.1 : 0.3}]
    set near_lo [expr {$railtop + $gap}]
    set near_hi [expr {$near_lo + $tw}]
    set far_lo [expr {$near_hi + $wire(lo_gap)}]
    set far_hi [expr {$far_lo + $tw}]
    set rp [snap [expr {$far_hi + $gap + $strap_depth}]]

    set params [list w [snap $fw] l $ring(unit_l) nf $nf guard 0 conn_gates 1 botc 0 doports 0 viasrc 0 viadrn 0]

    # units and dummies
    for {set r -1} {$r <= 4} {incr r} {
        for {set c -1} {$c <= 4} {incr c} {
            set xc [expr {$x0 + $c * $cp}]
            set yc [expr {$y0 + $r * $rp}]
            place sg13_lv_nmos $xc $yc $params
        }
    }

    # substrate ring
    set rw 0.5
    set xl [expr {$x0 - $cp - $dhalf - 0.8}]
    set xr [expr {$x0 + 4 * $cp + $dhalf + 0.8}]
    set yb [expr {$y0 - $rp - $fw / 2.0 - 0.18 - 0.8}]
    set yt [expr {$y0 + 4 * $rp + $railtop + 0.8}]
    tie [expr {$xl - $rw}] [expr {$yb - $rw}] $xl [expr {$yt + $rw}]
    tie $xr [expr {$yb - $rw}] [expr {$xr + $rw}] [expr {$yt + $rw}]
    tie $xl [expr {$yb - $rw}] $xr $yb
    tie $xl $yt $xr [expr {$yt + $rw}]

    # dummies: gate, source and drain tied to the substrate ring on Metal1
    for {set r -1} {$r <= 4} {incr r} {
        for {set c -1} {$c <= 4} {incr c} {
            if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 3} continue
            set xc [expr {$x0 + $c * $cp}]
            set yc [expr {$y0 + $r * $rp}]
            set px1 [expr {$xc - $half - 0.13}]
            set px2 [expr {$xc + $half + 0.13}]
            set py1 [expr {$yc - $fw / 2.0 + 0.07}]
            set py2 [expr {$yc + $rail + 0.105}]
            if {$c == -1} {set px1 $xl}
            if {$c == 4} {set px2 $xr}
            if {$r == -1} {set py1 $yb}
            if {$r == 4} {set py2 $yt}
            rect m1 $px1 $py1 $px2 $py2
        }
    }

    # straps over the active units
    for {set r 0} {$r <= 3} {incr r} {
        for {set c 0} {$c <= 3} {incr c} {
            set xc [expr {$x0 + $c * $cp}]
            set yc [expr {$y0 + $r * $rp}]
            foreach side {rf if} {
                lassign $strap($side) y1 y2
                rect m3 [expr {$xc - $sw}] [expr {$yc + $y1}] [expr {$xc + $sw}] [expr {$yc + $y2}]
            }
            for {set j 0} {$j <= $nf} {incr j} {
                set side [expr {$j % 2 == 0 ? "rf" : "if"}]
                lassign $strap($side) y1 y2
                lassign $tap($side) v1 v2
                stripe_tap [expr {$xc + ($j - $nf / 2.0) * $p}] [expr {$yc + $y1}] [expr {$yc + $y2}] \
                    [expr {$yc + $v1}] [expr {$yc + $v2}]
            }
        }
    }

    # IF strap of the top dummy row, on the substrate
    set yc [expr {$y0 + 4 * $rp}]
    lassign $strap(if) y1 y2
    lassign $tap(if) v1 v2
    for {set c 0} {$c <= 3} {incr c} {
        set xc [expr {$x0 + $c * $cp}]
        rect m3 [expr {$xc - $sw}] [expr {$yc + $y1}] [expr {$xc + $sw}] [expr {$yc + $y2}]
        for {set j 1} {$j <= $nf} {incr j 2} {
            stripe_tap [expr {$xc + ($j - $nf / 2.0) * $p}] [expr {$yc + $y1}] [expr {$yc + $y2}] \
                [expr {$yc + $v1}] [expr {$yc + $v2}]
        }
    }

    # collectors above the array, then the buses down to the units
    set order {IFP IFN RFP RFN}
    set cy0 [expr {$yt + $rw + 1.2}]
    set cpitch [expr {$wire(coll) + 0.6}]
    foreach net $order k {0 1 2 3} {
        set coll($net) [expr {$cy0 + $k * $cpitch}]
    }
    set bus_lo [expr {$y0 - $strap_depth}]
    set top_edge [expr {$cy0 + 4 * $cpitch + 0.6}]
    set exits {RFP {1 3} RFN {2 3} IFP {1 1} IFN {2 1}}
    set cxl [expr {$x0 - 1.5 * $bp}]
    set cxr [expr {$x0 + 3 * $cp + 1.5 * $bp}]
    foreach net $order {
        rect m5 [expr {$cxl - $wire(bus) / 2}] $coll($net) [expr {$cxr + $wire(bus) / 2}] [expr {$coll($net) + $wire(coll)}]
    }
    for {set c 0} {$c <= 3} {incr c} {
        if {$c < 2} {set buses {RFN IFP IFN RFP}} else {set buses {RFP IFN IFP RFN}}
        foreach net $buses k {0 1 2 3} {
            set xb [expr {$x0 + $c * $cp + ($k - 1.5) * $bp}]
            set bx1 [expr {$xb - $wire(bus) / 2}]
            set bx2 [expr {$xb + $wire(bus) / 2}]
            set bus_hi [expr {$coll($net) + $wire(coll)}]
            if {[dict get $exits $net] eq [list $c $k]} {
                set bus_hi $top_edge
                pin $net m4 $bx1 [expr {$top_edge - 1}] $bx2 $top_edge
            }
            rect m4 $bx1 $bus_lo $bx2 $bus_hi
            via via4 $bx1 $coll($net) $bx2 [expr {$coll($net) + $wire(coll)}]
            set bus($c,$net) [list $bx1 $bx2]
        }
    }
    for {set r 0} {$r <= 3} {incr r} {
        for {set c 0} {$c <= 3} {incr c} {
            set yc [expr {$y0 + $r * $rp}]
            lassign $ring_switch([lindex $ring(pattern) $r $c]) rf if lo
            set sx1 [expr {$x0 + $c * $cp - $sw}]
            set sx2 [expr {$x0 + $c * $cp + $sw}]
            foreach side {rf if} net [list $rf $if] {
                lassign $bus($c,$net) bx1 bx2
                lassign $strap($side) y1 y2
                via via3 [expr {max($bx1, $sx1)}] [expr {$yc + $y1}] [expr {min($bx2, $sx2)}] [expr {$yc + $y2}]
            }
        }
    }

    # LO trunks, one each side, on TopMetal1
    set ht [expr {$wire(trunk) / 2.0}]
    set xtl [snap [expr {min($xl - $rw - 1.5 - $ht, ($xl + $xr) / 2.0 - $trunk_half)}]]
    set xtr [expr {$xl + $xr - $xtl}]
    set crossing 0
    for {set r 0} {$r <= 3} {incr r} {
        set yc [expr {$y0 + $r * $rp}]
        set row [lindex $ring(pattern) $r]
        set lop_cols {}
        set lon_cols {}
        foreach name $row c {0 1 2 3} {
            if {[lindex $ring_switch($name) 2] eq "lop"} {lappend lop_cols $c} else {lappend lon_cols $c}
        }
        set layer(lop) near
        set layer(lon) near
        if {[lindex [lsort -integer $lop_cols] 0] > [lindex [lsort -integer $lon_cols] end]} {
            if {$crossing % 2 == 0} {set layer(lon) far} else {set layer(lop) far}
            incr crossing
        }
        foreach lo {lop lon} {
            if {$layer($lo) eq "near"} {
                set ty1 [expr {$yc + $near_lo}]
                set ty2 [expr {$yc + $near_hi}]
                set metal m2
                set mi 2
            } else {
                set ty1 [expr {$yc + $far_lo}]
                set ty2 [expr {$yc + $far_hi}]
                set metal m3
                set mi 3
            }
            if {$lo eq "lop"} {set cols $lop_cols} else {set cols $lon_cols}
            set xs {}
            foreach c $cols {
                set xc [expr {$x0 + $c * $cp}]
                lappend xs $xc
                if {$metal eq "m2"} {
                    rect m2 [expr {$xc - $drop}] [expr {$yc + $rail - 0.1}] [expr {$xc + $drop}] $ty2
                } else {
                    # snapped once, so that an off-grid rail still gets a whole cut
                    set yr [snap [expr {$yc + $rail}]]
                    rect via2 [expr {$xc - 0.25}] [expr {$yr - 0.1}] [expr {$xc + 0.25}] [expr {$yr + 0.1}]
                    rect m3 [expr {$xc - 0.3}] [expr {$yc + $rail - 0.15}] [expr {$xc + 0.3}] $ty2
                }
            }
            set ym [expr {($ty1 + $ty2) / 2.0}]
            if {$lo eq "lop"} {
                rect $metal $xtl $ty1 [expr {[tcl::mathfunc::max {*}$xs] + $cp / 2.0 - 0.3}] $ty2
                stack $xtl $ym $mi 6 [expr {$wire(trunk) - 0.6}]
            } else {
                rect $metal [expr {[tcl::mathfunc::min {*}$xs] - $cp / 2.0 + 0.3}] $ty1 $xtr $ty2
                stack $xtr $ym $mi 6 [expr {$wire(trunk) - 0.6}]
            }
            lappend trunk_y $ym
        }
    }
    set ty1 [expr {[tcl::mathfunc::min {*}$trunk_y] - $ht}]
    set ty2 [expr {[tcl::mathfunc::max {*}$trunk_y] + $ht}]
    rect m6 [expr {$xtl - $ht}] $ty1 [expr {$xtl + $ht}] $ty2
    rect m6 [expr {$xtr - $ht}] $ty1 [expr {$xtr + $ht}] $ty2

    set geo(ring_xl) [expr {$xl - $rw}]
    set geo(ring_xr) [expr {$xr + $rw}]
    set geo(ring_yb) [expr {$yb - $rw}]
    set geo(ring_yt) [expr {$yt + $rw}]
    set geo(top_edge) $top_edge
    set geo(trunk_l) $xtl
    set geo(trunk_r) $xtr
    set geo(trunk_y1) $ty1
    set geo(trunk_y2) $ty2
}


# ---------------------------------------------------------------------------
# device rows
#
# The other devices stand in rows, each inside its own tie ring. Every terminal is strapped on
# Metal3 and reaches the routing channel above or below its row through a Metal4 stub, which
# ends on a Metal5 track of its net. Nets found on more than one track, and the ports, run on
# Metal4 spines left of the rows.

# rectangle of half width hw around x, between two heights in either order
proc pad {layer x hw ya yb} {
    return [list $layer [expr {$x - $hw}] [expr {min($ya, $yb)}] [expr {$x + $hw}] [expr {max($ya, $yb)}]]
}

# MOS devices: outline, Metal3 straps and stub landings around the diffusion centre
proc mos_shape {device w l nf terms} {
    global rule_p2d rule_p2p wire
    set fw [expr {double($w) / $nf}]
    set p [expr {$l + 2 * $rule_p2d}]
    set half [expr {$nf * $p / 2.0}]
    set dhalf [expr {$half + 0.15}]
    set params [list w [snap $fw] l $l nf $nf guard 0 doports 0]

    # The generator draws the source and drain vias of a long gate too close to the gate
    # rail, so they are shortened here.
    if {$l >= 0.42} {
        set pct [expr {int(100 * ($fw - 0.69) / ($fw - 0.15))}]
        lappend params viasrc $pct viadrn $pct
        set hs [expr {($fw - 0.15) * $pct / 200.0 + 0.045}]
    } else {
        set hs [expr {$fw / 2.0 - 0.135}]
    }
    if {$nf > 1} {lappend params conn_gates 1}
    set rail [expr {$fw / 2.0 + $rule_p2p}]
    lassign [dict get $terms g] gnet gdir
    lassign [dict get $terms d] dnet ddir
    lassign [dict get $terms s] snet sdir
    if {$gdir eq "up"} {set gy $rail} else {set gy [expr {-$rail}]}

    # Fingers too narrow for a drain and a source strap over the diffusion get the gate on top
    # only and both straps below, drain nearer.
    set low [expr {$nf > 1 && $hs - 0.21 < 0.4}]
    if {$low} {
        if {$l >= 0.42} {error "$device w=$w l=$l nf=$nf: fingers too narrow for a long gate"}
        lappend params botc 0 viasrc 0 viadrn 0
        set gy [snap $rail]
        set d_hi [expr {-$fw / 2.0 - 0.15}]
    }
    set shapes {}
    set lands {}

    if {$nf == 1} {
        set xd0 [expr {-$p / 2.0}]
        set xs0 [expr {$p / 2.0}]
        set xd [expr {$xd0 - 0.3}]
        set xs [expr {$xs0 + 0.3}]
        set xg [expr {$xd - 0.8}]
        set py1 [expr {-$hs + 0.05}]
        set py2 [expr {$hs - 0.05}]
        lappend shapes [list m3 [expr {$xd - 0.2}] $py1 [expr {$xd0 + 0.1}] $py2]
        lappend shapes [list via2 [expr {$xd0 - 0.1}] [expr {$py1 + 0.05}] [expr {$xd0 + 0.1}] [expr {$py2 - 0.05}]]
        lappend shapes [list m3 [expr {$xs0 - 0.1}] $py1 [expr {$xs + 0.2}] $py2]
        lappend shapes [list via2 [expr {$xs0 - 0.1}] [expr {$py1 + 0.05}] [expr {$xs0 + 0.1}] [expr {$py2 - 0.05}]]
        lappend shapes [list via2 -0.1 [expr {$gy - 0.1}] 0.1 [expr {$gy + 0.1}]]
        lappend shapes [list m3 [expr {$xg - 0.2}] [expr {$gy - 0.15}] 0.15 [expr {$gy + 0.15}]]

        # the lone gate pads are below the Metal2 minimum area
        foreach sign {1 -1} {
            lappend shapes [pad m2 0 0.1 [expr {$sign * ($rail - 0.145)}] [expr {$sign * ($rail + 0.6)}]]
        }
        lappend lands [list $gnet $gdir $xg $wire(stub) [expr {$gy - 0.15}] [expr {$gy + 0.15}]]
        lappend lands [list $dnet $ddir $xd $wire(stub) $py1 $py2]
        lappend lands [list $snet $sdir $xs $wire(stub) $py1 $py2]
        set xl [expr {$xg - 0.2}]
        set xr [expr {$xs + 0.2}]
    } else {
        if {$low} {
            set band(d) [list [expr {$d_hi - 0.5}] $d_hi]
            set band(s) [list [expr {$d_hi - 1.3}] [expr {$d_hi - 0.8}]]
        } else {
            set band(d) [list 0.15 [expr {$hs - 0.06}]]
            set band(s) [list [expr {0.06 - $hs}] -0.15]
        }
        set periods [expr {max(1, int(2 * $dhalf / 2.4))}]
        set nslot [expr {3 * $periods}]
        set pitch [expr {max(0.8, (2 * $dhalf - 0.4) / ($nslot - 1))}]
        foreach t {g d s} {set slots($t) {}}
        for {set k 0} {$k < $nslot} {incr k} {
            lappend slots([lindex {g d s} [expr {$k % 3}]]) [snap [expr {-$dhalf + 0.2 + $k * $pitch}]]
        }
        set xmax [expr {-$dhalf + 0.2 + ($nslot - 1) * $pitch}]
        set gx1 [expr {min(-$half + $p / 2.0 - 0.15, [lindex $slots(g) 0] - 0.2)}]
        set gx2 [expr {max($half - $p / 2.0 + 0.15, [lindex $slots(g) end] + 0.2)}]
        lappend shapes [list m3 $gx1 [expr {$gy - 0.15}] $gx2 [expr {$gy + 0.15}]]
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {($j + 0.5 - $nf / 2.0) * $p}]
            lappend shapes [list via2 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]]
        }
        set dx1 [expr {min(-$half - 0.1, [lindex $slots(d) 0] - 0.2)}]
        set dx2 [expr {max($half + 0.1, [lindex $slots(d) end] + 0.2)}]
        set sx1 [expr {min(-$half - 0.1, [lindex $slots(s) 0] - 0.2)}]
        set sx2 [expr {max($half + 0.1, [lindex $slots(s) end] + 0.2)}]
        foreach t {d s} x1 [list $dx1 $sx1] x2 [list $dx2 $sx2] {
            lassign $band($t) y1 y2
            lappend shapes [list m3 $x1 $y1 $x2 $y2]
        }
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {($j - $nf / 2.0) * $p}]
            lassign $band([expr {$j % 2 == 0 ? "d" : "s"}]) y1 y2
            lappend shapes [list via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]]
            if {$low} {
                set top [expr {$fw / 2.0 - 0.14}]
                set hw [expr {max(0.1, 0.075 / ($top - $y1))}]
                lappend shapes [list m2 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $top]
                lappend shapes [list via1 [expr {$x - 0.1}] [expr {0.19 - $fw / 2.0}] [expr {$x + 0.1}] [expr {$top - 0.05}]]
            }
        }
        foreach x $slots(g) {lappend lands [list $gnet $gdir $x $wire(stub) [expr {$gy - 0.15}] [expr {$gy + 0.15}]]}
        foreach x $slots(d) {lappend lands [list $dnet $ddir $x $wire(stub) {*}$band(d)]}
        foreach x $slots(s) {lappend lands [list $snet $sdir $x $wire(stub) {*}$band(s)]}
        set xl [expr {-$dhalf}]
        set xr [expr {max($dhalf, $xmax + 0.2)}]
    }
    if {$nf == 1} {set h [expr {$rail + 0.6}]} else {set h [expr {$fw / 2.0 + 0.37}]}
    set yb [expr {-$h}]
    if {$low} {set yb [expr {[lindex $band(s) 0] - 0.1}]}
    return [dict create device $device params $params shapes $shapes lands $lands \
        xl $xl xr $xr yb $yb yt $h]
}

# rppd resistor standing upright, top terminal routed up and bottom terminal down
proc res_shape {w l top bot} {
    set c [expr {$l / 2.0 + 0.28}]
    set pw [expr {max(0.1, ($w - 0.14) / 2.0)}]
    set mw [expr {max($pw, 0.2)}]
    set shapes {}
    set lands {}
    foreach net [list $top $bot] dir {up down} y1 [list [expr {$c - 0.225}] [expr {-$c - 0.145}]] {
        set y2 [expr {$y1 + 0.37}]
        lappend shapes [list m2 [expr {-$pw}] [expr {$y1 - 0.1}] $pw [expr {$y2 + 0.1}]]
        lappend shapes [list m3 [expr {-$mw}] $y1 $mw $y2]
        lappend shapes [list via2 [expr {-$pw + 0.05}] [expr {$y1 + 0.05}] [expr {$pw - 0.05}] [expr {$y2 - 0.05}]]
        lappend lands [list $net $dir 0 [expr {2 * $mw}] $y1 $y2]
    }
    set params [list w $w l $l bar 0 guard 0 doports 0]
    set h [expr {$c + 0.35}]
    return [dict create device rppd params $params shapes $shapes lands $lands \
        xl [expr {-$w / 2.0 - 0.2}] xr [expr {$w / 2.0 + 0.2}] yb [expr {-$h}] yt $h]
}

# long rppd folded into two upright halves in series, joined at the bottom on Metal2, with
# both ends routed up
proc res_folded_shape {w l a b} {
    set half [res_shape $w [expr {$l / 2.0}] $a {}]
    set c [expr {$l / 4.0 + 0.28}]
    set pw [expr {max(0.1, ($w - 0.14) / 2.0)}]
    set dx [expr {$w / 2.0 + 0.6}]
    set shapes {}
    set lands {}
    foreach sign {-1 1} net [list $a $b] {
        set x [expr {$sign * $dx}]
        foreach item [dict get $half shapes] {
            lassign $item layer x1 y1 x2 y2
            if {$y1 < 0 && $layer ne "m2"} continue
            lappend shapes [list $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2]
        }
        lassign [lindex [dict get $half lands] 0] n dir lx lw y1 y2
        lappend lands [list $net up $x $lw $y1 $y2]
    }
    lappend shapes [list m2 [expr {-$dx - $pw}] [expr {-$c - 0.245}] [expr {$dx + $pw}] [expr {-$c + 0.225}]]
    return [dict create device rppd params [dict get $half params] shapes $shapes lands $lands \
        xl [expr {-$dx - $w / 2.0 - 0.2}] xr [expr {$dx + $w / 2.0 + 0.2}] \
        yb [dict get $half yb] yt [dict get $half yt] pair [list [expr {-$dx}] $dx]]
}

# CML input pair as one interdigitated finger row: each pair of fingers shares a drain and
# belongs to one side in the order ABBA, and every even stripe is the common source. The
# generator's own gate vias break the Metal1 spacing at this finger pitch, so the gate
# contacts are drawn without them and picked up here.
proc pair_shape {w l nf} {
    global rule_p2d rule_p2p wire
    set total [expr {2 * $nf}]
    set fw [expr {double($w) / $nf}]
    set p [expr {$l + 2 * $rule_p2d}]
    set half [expr {$total * $p / 2.0}]
    set dhalf [expr {$half + 0.15}]
    set top [expr {$fw / 2.0 - 0.12}]
    set rail [expr {$fw / 2.0 + $rule_p2p}]
    set band(cmln) [list [expr {$top - 0.5}] $top]
    set band(tail) [list -0.25 0.25]
    set band(cmlp) [list [expr {-$top}] [expr {-$top + 0.5}]]
    set line(LOIP) [list [expr {$rail + 0.35}] [expr {$rail + 0.65}]]
    set line(LOIN) [list [expr {-$rail - 0.65}] [expr {-$rail - 0.35}]]
    set shapes {}
    set lands {}
    set periods [expr {max(1, int(2 * $dhalf / 4.0))}]
    set nslot [expr {5 * $periods}]
    set pitch [expr {max(1.0, (2 * $dhalf - 0.6) / ($nslot - 1))}]
    set x1 [expr {min(-$half - 0.1, -$dhalf)}]
    set x2 [expr {max($half + 0.1, -$dhalf + 0.6 + ($nslot - 1) * $pitch)}]
    foreach b {cmln tail cmlp} {
        lassign $band($b) y1 y2
        lappend shapes [list m3 $x1 $y1 $x2 $y2]
    }
    foreach g {LOIP LOIN} {
        lassign $line($g) y1 y2
        lappend shapes [list m3 $x1 $y1 $x2 $y2]
    }
    for {set j 0} {$j <= $total} {incr j} {
        set x [expr {($j - $total / 2.0) * $p}]
        if {$j % 2 == 0} {
            set b tail
        } elseif {[string index ABBA [expr {(($j - 1) / 2) % 4}]] eq "A"} {
            set b cmln
        } else {
            set b cmlp
        }
        lassign $band($b) y1 y2
        set hw [expr {max(0.1, 0.075 / ($y2 - $y1))}]
        lappend shapes [list m2 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2]
        lappend shapes [list via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]]
        lappend shapes [list via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]]
    }
    for {set j 0} {$j < $total} {incr j} {
        set x [expr {($j + 0.5 - $total / 2.0) * $p}]
        if {[string index ABBA [expr {($j / 2) % 4}]] eq "A"} {set side 1} else {set side -1}
        foreach sign {1 -1} {
            set y [expr {$sign * $rail}]
            lappend shapes [pad m1 $x 0.13 [expr {$y - $sign * 0.08}] [expr {$y + $sign * 0.31}]]
            if {$sign != $side} continue
            lappend shapes [pad via1 $x 0.1 [expr {$y + $sign * 0.06}] [expr {$y + $sign * 0.26}]]
            lappend shapes [pad m2 $x 0.1 $y [expr {$y + $sign * 0.75}]]
            lappend shapes [pad via2 $x 0.1 [expr {$y + $sign * 0.4}] [expr {$y + $sign * 0.6}]]
        }
    }
    set order {LOIN cmln tail cmlp LOIP}
    for {set k 0} {$k < $nslot} {incr k} {
        set x [snap [expr {-$dhalf + 0.3 + $k * $pitch}]]
        switch [lindex $order [expr {$k % 5}]] {
            cmln {lappend lands [list cmln up $x $wire(stub_high) {*}$band(cmln)]}
            cmlp {lappend lands [list cmlp up $x $wire(stub_high) {*}$band(cmlp)]}
            tail {lappend lands [list tail down $x $wire(stub_high) {*}$band(tail)]}
            LOIP {lappend lands [list LOIP down $x $wire(stub) {*}$line(LOIP)]}
            LOIN {lappend lands [list LOIN down $x $wire(stub) {*}$line(LOIN)]}
        }
    }
    set params [list w [snap $fw] l $l nf $total guard 0 doports 0 conn_gates 0 viagate 0 viasrc 0 viadrn 0]
    set h [expr {$rail + 0.75}]
    return [dict create device sg13_lv_nmos params $params shapes $shapes lands $lands \
        xl $x1 xr $x2 yb [expr {-$h}] yt $h]
}

# end dummy of the pair, every terminal on the tie ring
proc dummy_shape {w l nf} {
    global rule_p2d rule_p2p
    set fw [expr {double($w) / $nf}]
    set p [expr {$l + 2 * $rule_p2d}]
    set half [expr {$nf * $p / 2.0}]
    set rail [expr {$fw / 2.0 + $rule_p2p}]
    set params [list w [snap $fw] l $l nf $nf guard 0 doports 0 conn_gates 1]
    set shapes [list [list m1 [expr {-$half - 0.13}] [expr {-$rail - 0.105}] [expr {$half + 0.13}] [expr {$rail + 0.105}]]]
    set h [expr {$fw / 2.0 + 0.37}]
    return [dict create device sg13_lv_nmos params $params shapes $shapes lands {} dummy 1 \
        xl [expr {-$half - 0.15}] xr [expr {$half + 0.15}] yb [expr {-$h}] yt $h]
}

# tie ring of a row: p taps for NMOS and resistors, n taps in an n-well for PMOS
proc tie_ring {x1 y1 x2 y2 well} {
    set rw 0.5
    set sides [list \
        [list [expr {$x1 - $rw}] [expr {$y1 - $rw}] $x1 [expr {$y2 + $rw}]] \
        [list $x2 [expr {$y1 - $rw}] [expr {$x2 + $rw}] [expr {$y2 + $rw}]] \
        [list $x1 [expr {$y1 - $rw}] $x2 $y1] \
        [list $x1 $y2 $x2 [expr {$y2 + $rw}]]]
    foreach side $sides {
        if {$well eq "n"} {
            lassign $side a b c d
            rect nsc $a $b $c $d
            rect nsd [expr {$a - 0.07}] [expr {$b - 0.07}] [expr {$c + 0.07}] [expr {$d + 0.07}]
            rect m1 $a $b $c $d
        } else {
            tie {*}$side
        }
    }
    if {$well eq "n"} {
        rect nwell [expr {$x1 - $rw - 0.4}] [expr {$y1 - $rw - 0.4}] [expr {$x2 + $rw + 0.4}] [expr {$y2 + $rw + 0.4}]
    }
}

# Metal1 to Metal3 landing on a tie ring strip, centred on (x, y)
proc ring_landing {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# outline of a row of shapes placed left to right with a gap
proc row_layout {shapes gap} {
    set x 0
    set xs {}
    set yb 0
    set yt 0
    foreach sh $shapes {
        set xc [expr {$x - [dict get $sh xl]}]
        lappend xs $xc
        set x [expr {$xc + [dict get $sh xr] + $gap}]
        set yb [expr {min($yb, [dict get $sh yb])}]
        set yt [expr {max($yt, [dict get $sh yt])}]
    }
    return [list $xs [expr {$x - $gap}] $yb $yt]
}

# draw one row centred on xmid, or with the given centres; returns its stubs as
# {net channel direction x width ylo yhi} and the outline of its tie ring
proc draw_row {shapes xmid yc well ring_dir index {centres {}}} {
    set margin 0.8
    lassign [row_layout $shapes 1.0] xs width yb yt
    if {$centres eq ""} {
        set x0 [expr {$xmid - $width / 2.0}]
        foreach x $xs {lappend centres [expr {$x0 + $x}]}
    }
    set first [lindex $shapes 0]
    set last [lindex $shapes end]
    set rx1 [expr {[lindex $centres 0] + [dict get $first xl] - $margin}]
    set rx2 [expr {[lindex $centres end] + [dict get $last xr] + $margin}]
    set ry1 [expr {$yc + $yb - $margin}]
    set ry2 [expr {$yc + $yt + $margin}]
    set stubs {}
    foreach sh $shapes xc $centres {
        if {[dict exists $sh pair]} {
            foreach dx [dict get $sh pair] {
                place [dict get $sh device] [expr {$xc + $dx}] $yc [dict get $sh params]
            }
        } else {
            place [dict get $sh device] $xc $yc [dict get $sh params]
        }
        foreach item [dict get $sh shapes] {
            lassign $item layer a b c d
            rect $layer [expr {$xc + $a}] [expr {$yc + $b}] [expr {$xc + $c}] [expr {$yc + $d}]
        }
        if {[dict exists $sh dummy]} {
            rect m1 [expr {$xc - 0.3}] $ry1 [expr {$xc + 0.3}] $ry2
        }
        foreach land [dict get $sh lands] {
            lassign $land net dir x w y1 y2
            if {$dir eq "up"} {set ch $index} else {set ch [expr {$index + 1}]}
            lappend stubs [list $net $ch $dir [expr {$xc + $x}] $w [expr {$yc + $y1}] [expr {$yc + $y2}]]
        }
    }
    tie_ring $rx1 $ry1 $rx2 $ry2 $well
    if {$well eq "n"} {set bulk VDDA} else {set bulk VSS}
    if {$ring_dir eq "up"} {
        set y [expr {$ry2 + 0.25}]
        set ch $index
    } else {
        set y [expr {$ry1 - 0.25}]
        set ch [expr {$index + 1}]
    }
    foreach x [list [expr {$rx1 - 0.25}] [expr {$rx2 + 0.25}]] {
        ring_landing $x $y
        lappend stubs [list $bulk $ch $ring_dir $x $::wire(stub) [expr {$y - 0.25}] [expr {$y + 0.25}]]
    }
    return [list $stubs $rx1 $rx2 $ry1 $ry2]
}

# nets that a row brings into each channel
proc row_nets {shapes well ring_dir index} {
    set nets {}
    foreach sh $shapes {
        foreach land [dict get $sh lands] {
            lassign $land net dir
            if {$dir eq "up"} {set ch $index} else {set ch [expr {$index + 1}]}
            lappend nets [list $ch $dir $net]
        }
    }
    if {$well eq "n"} {set bulk VDDA} else {set bulk VSS}
    if {$ring_dir eq "up"} {set ch $index} else {set ch [expr {$index + 1}]}
    lappend nets [list $ch $ring_dir $bulk]
    return $nets
}

# ---------------------------------------------------------------------------
# top cell

set top_cell rx_core
load $top_cell

# CML row. The loads flank the pair in the order ABBA. The gate bias resistors stand under the
# LO trunks at the two ends of the same row, so the array keeps its trunks clear of the row.
set half_load [expr {double($cml(load_w)) / $cml(load_split)}]
set left {}
for {set k 0} {$k < $cml(load_split)} {incr k} {
    lappend left [expr {$k % 2 ? "cmln" : "cmlp"}]
}
set pair_fw [expr {double($cml(pair_w)) / $cml(pair_nf)}]
set dummy [dummy_shape [expr {2 * $pair_fw}] $cml(pair_l) 2]
set core {}
foreach out $left {lappend core [res_shape $half_load $cml(load_l) $out VDDA]}
lappend core $dummy [pair_shape $cml(pair_w) $cml(pair_l) $cml(pair_nf)] $dummy
foreach out [lreverse $left] {lappend core [res_shape $half_load $cml(load_l) $out VDDA]}
lassign [row_layout $core 1.0] xs width
set bias_res [res_shape $couple(res_w) $couple(res_l) lop gbias]
draw_ring 0 0 [expr {$width / 2.0 + 1.0 + [dict get $bias_res xr]}]
set xmid [expr {($geo(ring_xl) + $geo(ring_xr)) / 2.0}]

# coupling caps beside the array, their top plates joined to the LO trunks on TopMetal1
set cap_hw [expr {$couple(cap_w) / 2.0 + 0.6}]
set cap_hl [expr {$couple(cap_l) / 2.0 + 0.6}]
set cap_y [expr {($geo(trunk_y1) + $geo(trunk_y2)) / 2.0}]
set ht [expr {$wire(trunk) / 2.0}]
set ccp_x [expr {$geo(trunk_l) - $ht - 1.0 - $cap_hw}]
set ccn_x [expr {$geo(trunk_r) + $ht + 1.0 + $cap_hw}]
foreach x [list $ccp_x $ccn_x] {
    place cap_cmim $x $cap_y [list w $couple(cap_w) l $couple(cap_l) doports 0]
}
set strap_y1 [expr {min($geo(trunk_y1), $cap_y - $cap_hl + 0.8)}]
rect m6 [expr {$ccp_x + $cap_hw - 2.0}] $strap_y1 [expr {$geo(trunk_l) + $ht}] $geo(trunk_y2)
rect m6 [expr {$geo(trunk_r) - $ht}] $strap_y1 [expr {$ccn_x - $cap_hw + 2.0}] $geo(trunk_y2)

# rows, top to bottom, each of one or more rows side by side: {shapes well ring_dir centres}
set centres [list $geo(trunk_l)]
foreach x $xs {lappend centres [expr {$xmid - $width / 2.0 + $x}]}
lappend centres $geo(trunk_r)
set row0 [concat [list [res_shape $couple(res_w) $couple(res_l) lop gbias]] $core \
    [list [res_shape $couple(res_w) $couple(res_l) lon gbias]]]
set rows [list [list [list $row0 p up $centres]]]

set tail [mos_shape sg13_lv_nmos [expr {double($cml(tail_w)) / $cml(tail_split)}] $cml(tail_l) \
    [expr {$cml(tail_nf) / $cml(tail_split)}] {g {gate down} d {tail up} s {tfoot down}}]
set row1 {}
for {set k 0} {$k < $cml(tail_split)} {incr k} {
    if {$k == $cml(tail_split) / 2} {
        lappend row1 [mos_shape sg13_lv_nmos $cml(diode_w) $cml(diode_l) $cml(diode_nf) \
            {g {IBLO down} d {IBLO down} s {dfoot down}}]
    }
    lappend row1 $tail
}
lappend rows [list [list $row1 p down {}]]

set row2 [list \
    [mos_shape sg13_lv_nmos $cml(footer_w) $cml(footer_l) $cml(footer_nf) {g {EN down} d {tfoot up} s {VSS down}}] \
    [mos_shape sg13_lv_nmos $cml(diode_footer_w) $cml(footer_l) $cml(diode_footer_nf) {g {EN down} d {dfoot up} s {VSS down}}] \
    [mos_shape sg13_lv_nmos $cml(pass_n_w) $cml(pass_l) $cml(pass_n_nf) {g {EN down} d {IBLO up} s {gate up}}] \
    [mos_shape sg13_lv_nmos $cml(off_w) $cml(off_l) $cml(off_nf) {g {ENB down} d {gate up} s {VSS down}}]]
lappend rows [list [list $row2 p down {}]]

set nmos [list \
    [mos_shape sg13_lv_nmos $bias(mirror_n_w) $bias(mirror_n_l) $bias(mirror_n_nf) {g {IBLO up} d {pmir down} s {VSS up}}] \
    [mos_shape sg13_lv_nmos $bias(replica_w) $bias(replica_l) $bias(replica_nf) {g {gbias up} d {gbias up} s {vrs down}}] \
    [mos_shape sg13_lv_nmos $bias(switch_w) $bias(switch_l) $bias(switch_nf) {g {EN up} d {rsw down} s {VSS up}}] \
    [mos_shape sg13_lv_nmos $bias(off_w) $bias(off_l) $bias(off_nf) {g {ENB up} d {IBLO up} s {VSS up}}]]
set pmos [list \
    [mos_shape sg13_lv_pmos $cml(pass_p_w) $cml(pass_l) $cml(pass_p_nf) {g {ENB up} d {IBLO up} s {gate up}}] \
    [mos_shape sg13_lv_pmos $bias(mirror_p_w) $bias(mirror_p_l) $bias(mirror_p_nf) {g {pmir up} d {pmir up} s {VDDA up}}] \
    [mos_shape sg13_lv_pmos $bias(mirror_p_w) $bias(mirror_p_l) $bias(mirror_p_nf) {g {pmir up} d {gbias up} s {VDDA up}}] \
    [mos_shape sg13_lv_pmos $bias(off_w) $bias(off_l) $bias(off_nf) {g {EN up} d {pmir up} s {VDDA up}}] \
    [mos_shape sg13_lv_pmos $bias(off_w) $bias(off_l) $bias(off_nf) {g {EN up} d {gbias up} s {VDDA up}}]]
set divider [list [res_folded_shape $bias(divider_w) $bias(divider_top_l) VDDA vrs]]
for {set k 0} {$k < $bias(divider_low_count)} {incr k} {
    lappend divider [res_folded_shape $bias(divider_w) $bias(divider_low_l) vrs rsw]
}
lappend rows [list [list $nmos p up {}] [list $pmos n up {}] [list $divider p up {}]]

# channels: the stubs coming down from the row above end on the upper tracks and the stubs
# coming up from the row below on the lower ones, so they never meet. One net may use a single
# track between the two halves; any other net found in both halves gets a track in each.
set nrows [llength $rows]
for {set k 0} {$k <= $nrows} {incr k} {
    set from_above($k) {}
    set from_below($k) {}
}
foreach slot $rows index [lsearch -all $rows *] {
    foreach row $slot {
        lassign $row shapes well ring_dir
        foreach item [row_nets $shapes $well $ring_dir $index] {
            lassign $item ch dir net
            if {$dir eq "down"} {set list from_above($ch)} else {set list from_below($ch)}
            if {[lsearch -exact [set $list] $net] < 0} {lappend $list $net}
        }
    }
}
# the CML outputs take their tracks with a VSS track between them, the LO inputs at the
# two ends of their half
proc prefer {nets} {
    set first {}
    foreach net {lop cmlp VSS cmln lon LOIP} {
        if {$net in $nets} {lappend first $net}
    }
    if {"cmlp" ni $nets} {set first [lsearch -all -inline -not -exact $first VSS]}
    set rest {}
    foreach net $nets {
        if {$net ni $first && $net ne "LOIN"} {lappend rest $net}
    }
    if {"LOIN" in $nets} {lappend rest LOIN}
    return [concat $first $rest]
}
# The VSS track of the first channel only shields the CML outputs from each other, so it is
# kept narrow there.
proc track_width {net {ch -1}} {
    if {$net eq "VSS" && $ch == 0} {return $::wire(track)}
    if {$net in {VDDA VSS}} {return $::wire(power)}
    if {$net in {lop lon}} {return $::wire(lo)}
    if {$net in {tail tfoot cmlp cmln}} {return $::wire(high)}
    return $::wire(track)
}
for {set k 0} {$k <= $nrows} {incr k} {
    set shared($k) ""
    foreach net [concat {tail tfoot VSS pmir} $from_above($k)] {
        if {$net in $from_above($k) && $net in $from_below($k) && $net ni {cmlp cmln}} {
            set shared($k) $net
            break
        }
    }
    set order($k) {}
    foreach net [prefer $from_above($k)] {
        if {$net ne $shared($k)} {lappend order($k) [list down $net]}
    }
    if {$shared($k) ne ""} {lappend order($k) [list both $shared($k)]}
    foreach net [prefer $from_below($k)] {
        if {$net ne $shared($k)} {lappend order($k) [list up $net]}
    }
}
proc track_key {ch dir net} {
    if {$net eq $::shared($ch)} {return "$ch,both,$net"}
    return "$ch,$dir,$net"
}

# vertical placement: channel, row, channel, ... downwards from below the array and caps
set cursor [expr {min($geo(ring_yb), $cap_y - $cap_hl) - 1.0}]
for {set k 0} {$k <= $nrows} {incr k} {
    set y [expr {$cursor - 0.8}]
    foreach item $order($k) {
        lassign $item dir net
        set w [track_width $net $k]

        # lop and lon only reach the two ends of the channel, so they share one level
        if {$net eq "lon" && [info exists track($k,$dir,lop)]} {
            set track($k,$dir,lon) $track($k,$dir,lop)
            continue
        }
        set track($k,$dir,$net) [expr {$y - $w / 2.0}]
        set y [expr {$y - $w - 0.8}]
    }
    set cursor $y
    if {$k == $nrows} break
    set yb 0
    set yt 0
    foreach row [lindex $rows $k] {
        lassign [row_layout [lindex $row 0] 1.0] xs width b t
        set yb [expr {min($yb, $b)}]
        set yt [expr {max($yt, $t)}]
    }
    set row_y($k) [expr {$cursor - 0.5 - 0.8 - $yt}]
    set cursor [expr {$row_y($k) + $yb - 0.8 - 0.5 - 0.4}]
}
set channel_bottom $cursor

# rows and their stubs; rows that share a height are centred together, 2 um apart
set stubs {}
set rows_x1 $geo(ring_xl)
set rows_x2 $geo(ring_xr)
foreach slot $rows index [lsearch -all $rows *] {
    set widths {}
    foreach row $slot {
        lassign [row_layout [lindex $row 0] 1.0] xs width
        lappend widths [expr {$width + 2 * (0.8 + 0.5)}]
    }
    set x [expr {$xmid - ([tcl::mathop::+ {*}$widths] + 2.0 * ([llength $slot] - 1)) / 2.0}]
    set band {}
    foreach row $slot w $widths {
        lassign $row shapes well ring_dir centres
        lassign [draw_row $shapes [expr {$x + $w / 2.0}] $row_y($index) $well $ring_dir $index $centres] \
            row_stubs rx1 rx2 ry1 ry2
        set x [expr {$x + $w + 2.0}]
        set stubs [concat $stubs $row_stubs]
        set rows_x1 [expr {min($rows_x1, $rx1 - 0.5)}]
        set rows_x2 [expr {max($rows_x2, $rx2 + 0.5)}]
        lappend band [list [expr {$ry1 - 0.5}] [expr {$ry2 + 0.5}] [expr {$rx1 - 0.5}] [expr {$rx2 + 0.5}]]
    }
    set row_band($index) [list [tcl::mathfunc::min {*}[lmap b $band {lindex $b 0}]] \
        [tcl::mathfunc::max {*}[lmap b $band {lindex $b 1}]]]
    set row_box($index) $band
}

# the array's tie ring joins the first row's tie ring on Metal1 across the channel
lassign $row_band(0) b1 b2
foreach x [list [expr {$geo(ring_xl) + 0.25}] [expr {$geo(ring_xr) - 0.25}]] {
    rect m1 [expr {$x - 0.25}] [expr {$b2 - 0.6}] [expr {$x + 0.25}] [expr {$geo(ring_yb) + 0.5}]
}

foreach stub $stubs {
    lassign $stub net ch dir x w y1 y2
    set key [track_key $ch $dir $net]
    set ty $track($key)
    set tw [track_width $net $ch]
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    via via3 $x1 $y1 $x2 $y2
    rect m4 $x1 [expr {min($y1, $ty - $tw / 2.0)}] $x2 [expr {max($y2, $ty + $tw / 2.0)}]
    lappend landing($key) [list $x1 $x2]
    lappend span($key) $x1 $x2
}

# Stubs from both sides of a shared track can land side by side, and two Via4 cut arrays so
# close together break the cut spacing, so such landings are joined into one.
foreach key [array names landing] {
    set ty $track($key)
    set tw [track_width [lindex [split $key ,] 2] [lindex [split $key ,] 0]]
    set joined {}
    foreach item [lsort -real -index 0 $landing($key)] {
        lassign $item x1 x2
        if {[llength $joined] && $x1 - [lindex $joined end 1] < 0.5} {
            lset joined end 1 [expr {max($x2, [lindex $joined end 1])}]
        } else {
            lappend joined [list $x1 $x2]
        }
    }
    foreach item $joined {
        lassign $item x1 x2
        rect m4 $x1 [expr {$ty - $tw / 2.0}] $x2 [expr {$ty + $tw / 2.0}]
        via via4 $x1 [expr {$ty - $tw / 2.0}] $x2 [expr {$ty + $tw / 2.0}]
    }
}

# spines for nets with more than one track, for the ports and for the cap plates
set ports {LOIP VSS LOIN IBLO EN ENB VDDA}
set spine_nets {}
foreach key [lsort [array names span]] {
    lassign [split $key ,] ch dir net
    lappend seen($net) $key
}
foreach net [concat $ports gate gbias [lsort [array names seen]]] {
    if {$net in $spine_nets || $net in {cmlp cmln lop lon}} continue
    if {$net in $ports || $net in {gate gbias} || [llength $seen($net)] > 1} {
        lappend spine_nets $net
    }
}
# the CML output risers stand between the rows and the spines, so their tracks cross none
set riser_l [snap [expr {$rows_x1 - 1.0 - 0.5}]]
set riser_r [expr {2 * $xmid - $riser_l}]
set x [expr {$riser_l - 0.5 - 1.5}]
foreach net $spine_nets {
    set w [track_width $net]
    set spine_x($net) [expr {$x - $w / 2.0}]
    set x [expr {$x - $w - 0.8}]
}
set spines_left [expr {$x + 0.8}]

# hold caps below the right coupling cap: the tail mirror's gate cap, then the gate bias cap
set cg_hw [expr {$cml(gate_cap) / 2.0 + 0.6}]
set cb_hw [expr {$bias(hold_cap) / 2.0 + 0.6}]
set cg_y [expr {[tcl::mathfunc::min {*}[lmap key [array names track "0,*"] {set track($key)}]] - 1.0 - 1.5 - $cg_hw}]
set caps_y1 [expr {$cg_y - $cg_hw - 1.5 - 2 * $cb_hw}]
set right $geo(ring_xr)
foreach index [array names row_box] {
    foreach b $row_box($index) {
        lassign $b y1 y2 x1 x2
        if {$y2 > $caps_y1} {set right [expr {max($right, $x2)}]}
    }
}
set cg_x [expr {max($ccn_x, $right + 1.5 + $cg_hw)}]
set cb_x [expr {$cg_x + $cg_hw - $cb_hw}]
set cb_y [expr {$cg_y - $cg_hw - 1.5 - $cb_hw}]
place cap_cmim $cg_x $cg_y [list w $cml(gate_cap) l $cml(gate_cap) doports 0]
place cap_cmim $cb_x $cb_y [list w $bias(hold_cap) l $bias(hold_cap) doports 0]
rect m5 [expr {$cb_x - 2.0}] [expr {$cb_y + $cb_hw - 0.5}] [expr {$cb_x + 2.0}] [expr {$cg_y - $cg_hw + 0.5}]

# Cap plate straps cross the rows to the spines inside a row band, where no track lies, and
# the lowest rows are taken first to keep them away from the CML outputs.
proc free_y {y1 y2 count} {
    global row_band
    set found {}
    foreach index [lsort -integer -decreasing [array names row_band]] {
        lassign $row_band($index) b1 b2
        set lo [expr {max($b1, $y1) + 1.0}]
        set hi [expr {min($b2, $y2) - 1.0}]
        for {set y $hi} {$y >= $lo && [llength $found] < $count} {set y [expr {$y - 2.5}]} {
            lappend found $y
        }
    }
    if {[llength $found] < $count} {error "no room for $count plate straps between $y1 and $y2"}
    return $found
}
lassign [free_y [expr {$cg_y - $cg_hw + 1}] [expr {$cg_y + $cg_hw - 1}] 2] yg yv
lassign [free_y [expr {$cb_y - $cb_hw + 1}] [expr {$cb_y + $cb_hw - 1}] 1] yb
foreach {net y cx chw} [list gate $yg $cg_x $cg_hw gbias $yb $cb_x $cb_hw] {
    rect m6 [expr {$spine_x($net) - 0.82}] [expr {$y - 0.82}] [expr {$cx - $chw + 2.0}] [expr {$y + 0.82}]
    stack $spine_x($net) $y 4 6
    lappend spine_y($net) $y
}
rect m5 [expr {$spine_x(VSS) - 0.6}] [expr {$yv - 0.5}] [expr {$cg_x - $cg_hw + 1.0}] [expr {$yv + 0.5}]
via via4 [expr {$spine_x(VSS) - 0.6}] [expr {$yv - 0.5}] [expr {$spine_x(VSS) + 0.6}] [expr {$yv + 0.5}]
lappend spine_y(VSS) $yv

# CML outputs rise from the first channel to the coupling caps' bottom plates on Metal4
set plate_y [expr {$cap_y - $cap_hl}]
foreach net {cmlp cmln} x [list $riser_l $riser_r] {
    set tys {}
    foreach key [array names track "0,*,$net"] {
        set ty $track($key)
        lappend tys $ty
        set w [track_width $net]
        via via4 [expr {$x - 0.5}] [expr {$ty - $w / 2.0}] [expr {$x + 0.5}] [expr {$ty + $w / 2.0}]
        lappend span($key) [expr {$x - 0.5}] [expr {$x + 0.5}]
    }
    rect m4 [expr {$x - 0.5}] [expr {[tcl::mathfunc::min {*}$tys] - [track_width $net] / 2.0}] [expr {$x + 0.5}] [expr {$plate_y + 0.6}]
    via via4 [expr {$x - 0.5}] $plate_y [expr {$x + 0.5}] [expr {$plate_y + 0.6}]
    tag $net m4 $x [expr {$plate_y - 1.0}]
}

# gate bias resistors meet the LO trunks in the first channel
foreach net {lop lon} x [list $geo(trunk_l) $geo(trunk_r)] {
    set ty $track([track_key 0 up $net])
    stack $x $ty 5 6 [expr {$wire(trunk) - 0.6}]
    rect m6 [expr {$x - $ht}] [expr {$ty - $ht}] [expr {$x + $ht}] $geo(trunk_y1)
    tag $net m6 $x $ty
}

# tracks, extended to their spines
set block_y1 [expr {min($channel_bottom, $cb_y - $cb_hw) - 1.0}]
foreach key [array names span] {
    lassign [split $key ,] ch dir net
    set xs $span($key)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set w [track_width $net $ch]
    set ty $track($key)
    # No other stub reaches the level of a shared track, so its stubs from both sides can
    # merge on Metal4 along it.
    if {$dir eq "both"} {
        rect m4 $x1 [expr {$ty - $w / 2.0}] $x2 [expr {$ty + $w / 2.0}]
    }
    if {[info exists spine_x($net)]} {
        set x1 [expr {min($x1, $spine_x($net) - $w / 2.0)}]
        lappend spine_y($net) $ty
        via via4 [expr {$spine_x($net) - $w / 2.0}] [expr {$ty - $w / 2.0}] [expr {$spine_x($net) + $w / 2.0}] [expr {$ty + $w / 2.0}]
    }
    rect m5 $x1 [expr {$ty - $w / 2.0}] $x2 [expr {$ty + $w / 2.0}]
}
foreach net $spine_nets {
    set w [track_width $net]
    set x $spine_x($net)
    set ys $spine_y($net)
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$net in $ports} {set y1 $block_y1}
    rect m4 [expr {$x - $w / 2.0}] [expr {$y1 - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$y2 + $w / 2.0}]
    if {$net in $ports} {
        pin $net m4 [expr {$x - $w / 2.0}] $block_y1 [expr {$x + $w / 2.0}] [expr {$block_y1 + 1.0}]
    }
}

# names of the core's inner nets, for probes
foreach net {gbias pmir vrs rsw} {
    if {[info exists spine_x($net)]} {
        tag $net m4 $spine_x($net) [tcl::mathfunc::max {*}$spine_y($net)]
        continue
    }
    foreach key [array names span "*,$net"] {
        tag $net m5 [tcl::mathfunc::min {*}$span($key)] $track($key)
        break
    }
}

# GDS
select top cell
gds write rx_core.gds
puts "wrote rx_core.gds, bounding box [box values] um"
quit -noprompt
