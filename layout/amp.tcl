source layout/lib.tcl

# Coordinates are in um, with the origin at M2's centre.
draw_cell amp {

    # SIZES FROM THE SCHEMATIC
    # Each MOS line of circuit/amp.spice gives w (all fingers), l and nf; the generator's w is per finger.
    set devices [read_netlist circuit/amp.spice]
    foreach d {XM1 XM2 XMD1 XMD2} {
        set nf($d) [device_param $devices $d nf]
        set l($d) [device_param $devices $d l]
        set w($d) [device_param $devices $d w]
        set wf($d) [expr {double($w($d)) / $nf($d)}]
        # finger pitch: the gate and one contacted strip 0.29 um long
        set p($d) [expr {$l($d) + 0.29}]
    }
    # M1 is split in two halves of nh fingers, each with sources at both ends; M2 also has sources (vo) at both ends.
    set nh [expr {$nf(XM1) / 2}]
    if {$nf(XM1) % 4 || $nf(XM2) % 2} {error "M1 needs nf a multiple of 4 and M2 an even nf"}
    if {$wf(XMD1) != $wf(XM1) || $l(XMD1) != $l(XM1) || $w(XMD2) != $w(XMD1)} {
        error "the dummies share M1's end strips, so they need M1's finger width and length"
    }

    # HELPERS
    # gate bar to m2: mcon and via1 on one m1 pad
    proc gate_via {x y} {
        vwire m1 $x [expr {$y - 0.16}] [expr {$y + 0.16}] 0.26
        stack $x $y 0 1 0.17 0.17
        stack $x $y 1 2 0.26 0.26
    }

    # strip i of a device of n fingers centred at cx
    proc sx {cx d n i} {
        global p
        expr {$cx + ($i - $n / 2.0) * $p($d)}
    }

    # DEVICE PLACEMENT
    # Each device is centred at (cx, 0); its half height is returned.
    # viagate 0: the gate contacts stay on li, so the strips' m1 can pass over them.
    # l under 0.26 um makes the generator alternate the gate contacts top and bottom.
    proc device {cell d cx n} {
        global p
        place $cell 0 0
        lassign [box_microns] x1 y1 x2 y2
        if {abs(($x2 - $x1) - ($n * $p($d) + 0.29)) > 0.004} {
            error "$d: the generator's finger pitch is not $p($d)"
        }
        move to [grid [expr {$cx - ($x2 - $x1) / 2.0}]] [grid [expr {-($y2 - $y1) / 2.0}]]
        select clear
        return [expr {($y2 - $y1) / 2.0}]
    }

    # FLOORPLAN
    # Rules used: p-tap 0.3 um from nwell, n-diffusion 0.34 um from nwell, nwell 1.03 um inside and 0.4 um
    # outside the deep n-well's edge, a tap line's centre 0.425 um from the diffusion it guards.
    set hw [expr {max($wf(XM1), $wf(XM2)) / 2.0}]
    # vo bus and the p-well tap line under it, x bus, deep n-well, nwell ring tap line, outer substrate ring
    set yvo [expr {$hw + 0.82}]
    set yx [expr {$hw + 1.35}]
    set ydn [expr {$yvo + 0.085 + 0.3 + 1.03}]
    set ynsc [expr {$ydn + 0.03}]
    set yo [expr {$ydn + 0.4 + 0.3 + 0.085}]
    # M2's diffusion edge, its p-well tap line, the deep n-well, the nwell's outer edge
    set e2 [expr {$nf(XM2) / 2.0 * $p(XM2) + 0.145}]
    set xpw [expr {$e2 + 0.425}]
    set xdn [expr {$xpw + 0.085 + 0.3 + 1.03}]
    set xnw [expr {$xdn + 0.4}]
    # M1 halves 0.34 um from the nwell (xar: inner source strip), dummies on their outer source strips
    set xar [expr {-($xnw + 0.34 + 0.145)}]
    set ca [expr {$xar - $nh * $p(XM1) / 2.0}]
    set cb [expr {-$ca}]
    set xa0 [sx $ca XM1 $nh 0]
    set cdl [expr {$xa0 - $nf(XMD1) * $p(XMD1) / 2.0}]
    set cdr [expr {-$cdl}]
    set xo [expr {-($xa0 - $nf(XMD1) * $p(XMD1) - 0.145) + 0.425}]

    # DEVICES
    foreach {d n} [list XM1 $nh XM2 $nf(XM2) XMD1 $nf(XMD1) XMD2 $nf(XMD2)] {
        set device_cell($d) [generate sky130_fd_pr__nfet_01v8 w $wf($d) l $l($d) nf $n guard 0 viagate 0]
    }
    set ht(XM1) [device $device_cell(XM1) XM1 $ca $nh]
    device $device_cell(XM1) XM1 $cb $nh
    set ht(XM2) [device $device_cell(XM2) XM2 0 $nf(XM2)]
    set ht(XMD1) [device $device_cell(XMD1) XMD1 $cdl $nf(XMD1)]
    set ht(XMD2) [device $device_cell(XMD2) XMD2 $cdr $nf(XMD2)]

    # GATE BARS
    # li bar over each row of gate contacts (0.33 um poly pads at the ends), widened to take an mcon at yv
    foreach d {XM1 XM2 XMD1 XMD2} {
        set h [expr {$wf($d) / 2.0}]
        set yc [expr {$ht($d) - 0.165}]
        set yv($d) [expr {$h + 0.30}]
        set ylo($d) [expr {min($yc, $yv($d)) - 0.085}]
        set yhi($d) [expr {max($yc, $yv($d)) + 0.115}]
    }
    proc gate_bars {cx d n} {
        global p ylo yhi
        set x1 [expr {[sx $cx $d $n 0] + $p($d) / 2.0 - 0.165}]
        set x2 [expr {[sx $cx $d $n $n] - $p($d) / 2.0 + 0.165}]
        rect li $x1 $ylo($d) $x2 $yhi($d)
        rect li $x1 [expr {-$yhi($d)}] $x2 [expr {-$ylo($d)}]
    }
    gate_bars $ca XM1 $nh
    gate_bars $cb XM1 $nh
    gate_bars 0 XM2 $nf(XM2)
    gate_bars $cdl XMD1 $nf(XMD1)
    gate_bars $cdr XMD2 $nf(XMD2)

    # OUTER SUBSTRATE RING, VSS
    # The kit's substrate guard ring (li on p-tap), with m1 and mcon along every side
    kit_ring sky130::subconn_guard_draw -$xo -$yo $xo $yo
    foreach s {-1 1} {
        hwire m1 [expr {-$xo - 0.2}] [expr {$xo + 0.2}] [expr {$s * $yo}] 0.4
        vwire m1 [expr {$s * $xo}] [expr {-$yo - 0.2}] [expr {$yo + 0.2}] 0.4
        hwire mcon [expr {-$xo + 0.3}] [expr {$xo - 0.3}] [expr {$s * $yo}] 0.17
        vwire mcon [expr {$s * $xo}] [expr {-$yo + 0.3}] [expr {$yo - 0.3}] 0.17
    }

    # DEEP N-WELL, VDD
    # The kit's deep n-well region: nwell ring 1.43 um wide over its edge, n-tap line 0.03 um outside it.
    # m1 and mcon on the bottom side only, which is the vdd bus; vo crosses the sides on m1.
    kit_ring sky130::deep_nwell_draw -$xdn -$ydn $xdn $ydn
    hwire m1 [expr {-$xdn - 0.2}] [expr {$xdn + 0.2}] -$ynsc 0.4
    hwire mcon [expr {-$xdn + 0.3}] [expr {$xdn - 0.3}] -$ynsc 0.17

    # ISOLATED P-WELL TAP, VO
    # Substrate guard ring inside the deep n-well; its top side lies under the vo bus, with mcon.
    kit_ring sky130::subconn_guard_draw -$xpw -$yvo $xpw $yvo
    hwire mcon [expr {-$xpw + 0.3}] [expr {$xpw - 0.3}] $yvo 0.17

    # VO BUS
    # M1's drains (odd strips) and M2's sources (even strips) rise on m1 to it.
    set xa1 [sx $ca XM1 $nh 1]
    set xbl [sx $cb XM1 $nh [expr {$nh - 1}]]
    hwire m1 [expr {$xa1 - 0.115}] [expr {$xbl + 0.115}] $yvo 0.4

    # M1 HALVES
    # sources (even strips) down to the substrate ring, drains (odd) up to vo
    # gate vias: top bar over the inner sources, bottom bar under the drains; m2 buses joined at the inner end
    foreach {cx side} [list $ca 1 $cb -1] {
        set h [expr {$wf(XM1) / 2.0}]
        set vx [expr {$side * ($xar + 0.145 + 0.17)}]
        set xs [list $vx]
        for {set i 0} {$i <= $nh} {incr i} {
            set x [sx $cx XM1 $nh $i]
            if {$i % 2} {
                vwire m1 $x $h $yvo 0.23
                gate_via $x [expr {-$yv(XM1)}]
                lappend xs $x
            } else {
                vwire m1 $x [expr {-$yo}] [expr {-$h}] 0.23
                if {$i > 0 && $i < $nh} {gate_via $x $yv(XM1); lappend xs $x}
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        foreach y [list $yv(XM1) [expr {-$yv(XM1)}]] {
            hwire m2 $x1 $x2 $y 0.32
        }
        rect m2 [expr {$vx - 0.15}] [expr {-$yv(XM1) - 0.16}] [expr {$vx + 0.15}] [expr {$yx + 0.15}]
    }

    # X BUS
    # m2 over M2's well joins the two halves' gates; a stub leaves over the top of the ring.
    set vxa [expr {$xar + 0.145 + 0.17}]
    hwire m2 [expr {$vxa - 0.15}] [expr {-$vxa + 0.15}] $yx 0.3
    vwire m2 0 $yx [expr {$yo + 0.2}] 0.3

    # M2
    # sources (even strips, vo) up to the vo bus, drains (odd, vdd) down to the n-tap line's m1
    # gate vias: top bar over the drains, bottom bar under the inner sources; g2 leaves on m2 at the bottom
    set h [expr {$wf(XM2) / 2.0}]
    set xg [expr {-($e2 + 0.21)}]
    set xs [list $xg]
    for {set i 0} {$i <= $nf(XM2)} {incr i} {
        set x [sx 0 XM2 $nf(XM2) $i]
        if {$i % 2} {
            vwire m1 $x [expr {-$ynsc}] [expr {-$h}] 0.23
            gate_via $x $yv(XM2)
            lappend xs $x
        } else {
            vwire m1 $x $h $yvo 0.23
            if {$i > 0 && $i < $nf(XM2)} {gate_via $x [expr {-$yv(XM2)}]; lappend xs $x}
        }
    }
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    foreach y [list $yv(XM2) [expr {-$yv(XM2)}]] {
        hwire m2 [expr {$xg - 0.15}] $x2 $y 0.32
    }
    vwire m2 $xg [expr {-$yo - 0.2}] [expr {$yv(XM2) + 0.16}] 0.3

    # DUMMIES
    # every strip down to the substrate ring; the inner strips tie both gate bars to it with mcon
    foreach {cx d} [list $cdl XMD1 $cdr XMD2] {
        set h [expr {$wf($d) / 2.0}]
        for {set i 0} {$i <= $nf($d)} {incr i} {
            set x [sx $cx $d $nf($d) $i]
            vwire m1 $x [expr {-$yo}] [expr {-$h}] 0.23
            if {$i > 0 && $i < $nf($d)} {
                vwire m1 $x $h [expr {$yv($d) + 0.16}] 0.23
                stack $x $yv($d) 0 1 0.17 0.17
                stack $x [expr {-$yv($d)}] 0 1 0.17 0.17
            }
        }
    }

    # PORTS
    # in the schematic's order: x vo g2 vdd vss
    pin x m2 -0.15 [expr {$yo - 0.1}] 0.15 [expr {$yo + 0.2}]
    pin vo m1 -0.5 [expr {$yvo - 0.2}] 0.5 [expr {$yvo + 0.2}]
    pin g2 m2 [expr {$xg - 0.15}] [expr {-$yo - 0.2}] [expr {$xg + 0.15}] [expr {-$yo + 0.1}]
    pin vdd m1 -0.5 [expr {-$ynsc - 0.2}] 0.5 [expr {-$ynsc + 0.2}]
    pin vss m1 [expr {-$xo - 0.2}] -0.5 [expr {-$xo + 0.2}] 0.5
}
