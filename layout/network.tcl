source layout/lib.tcl

draw_cell network {

    # SCHEMATIC SIZES
    set devices [read_netlist circuit/network.spice]

    proc matching {pattern} {
        global devices
        return [lsort -dictionary [lsearch -all -inline -regexp [dict keys $devices] $pattern]]
    }

    # All instances of a group share one size, or the placement below no longer holds.
    proc group {pattern count keys} {
        global devices
        set names [matching $pattern]
        if {[llength $names] != $count} {
            error "$pattern: [llength $names] instances in the schematic, the layout places $count"
        }
        set first [lindex $names 0]
        set size [dict create model [dict get $devices $first model]]
        foreach key $keys {
            dict set size $key [device_param $devices $first $key]
        }
        foreach name $names {
            foreach key $keys {
                if {[device_param $devices $name $key] != [dict get $size $key]} {
                    error "$name: $key differs from $first"
                }
            }
        }
        return $size
    }

    set r1 [group {^XR1u[0-9]+$} 5 l]
    set r2 [group {^XR2u[0-9]+$} 5 l]
    set rsh [group {^XRsh[0-9]+$} 4 l]
    set rc [group {^XRc$} 1 l]
    set c1unit [group {^XC1(f[0-9]+|b[0-9]u[0-9]+)$} 26 {w l}]
    set c1strip [group {^XC1fr$} 1 {w l}]
    set c2unit [group {^XC2(f[0-9]+|b[0-9]u[0-9]+)$} 28 {w l}]
    set c2strip [group {^XC2fr$} 1 {w l}]
    foreach side {1 2} {
        foreach bit {0 1 2 3} {
            set switch($side,$bit) [group "^XS${side}b${bit}\$" 1 {w l nf}]
        }
    }

    # DEVICE CELLS
    set unit_cell(1) [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $c1unit w] l [dict get $c1unit l]]
    set strip_cell(1) [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $c1strip w] l [dict get $c1strip l]]
    set unit_cell(2) [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $c2unit w] l [dict get $c2unit l]]
    set strip_cell(2) [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $c2strip w] l [dict get $c2strip l]]
    foreach side {1 2} {
        foreach bit {0 1 2 3} {
            set size $switch($side,$bit)
            set nf [dict get $size nf]
            set switch_cell($side,$bit) [generate sky130_fd_pr__nfet_01v8 \
                w [expr {double([dict get $size w]) / $nf}] l [dict get $size l] nf $nf guard 1]
        }
    }
    foreach {name size} [list r1 $r1 r2 $r2 rsh $rsh rc $rc] {
        set res_cell($name) [generate [dict get $size model] l [dict get $size l] guard 0]
    }

    # CAPACITOR ARRAYS
    # Core of 8 by 4 units in common centroid (top row first): f fixed part, s fixed strip,
    # 0 to 3 bank bits, d dummy. The bank bits sit in point-symmetric pairs about the centre,
    # bit 0 with its partner on the fixed part.
    set core_map(1) {ddf33ffd f321f23f f320123f sff33fdd}
    set core_map(2) {fdf33ffd f321f23f f320123f sff33fdf}
    set track_offset {vss -4.0 b3 -2.4 b2 -0.8 cf 0.8 b1 2.4 b0 4.0}
    set bus_order {vss b0 b1 b2 b3 cf}

    proc core_count {map symbol} {
        return [regexp -all $symbol [join $map ""]]
    }

    foreach side {1 2} {
        set fixed [llength [matching "^XC${side}f\[0-9\]+\$"]]
        if {[core_count $core_map($side) f] != $fixed || [core_count $core_map($side) s] != 1} {
            error "C$side: the map holds [core_count $core_map($side) f] fixed units, the schematic $fixed"
        }
        foreach bit {0 1 2 3} {
            set units [llength [matching "^XC${side}b${bit}u\[0-9\]+\$"]]
            if {[core_count $core_map($side) $bit] != $units} {
                error "C$side bit $bit: the map holds [core_count $core_map($side) $bit] units, the schematic $units"
            }
        }
    }

    # A ring of dummies surrounds the core. The gap below the top ring row is widened
    # to pass the top-plate bus, since a via4 may not sit on the MIM contact.
    # A shielded array puts its ring on cf and lays cf metal under the core, the tracks,
    # the buses and the top-plate bus, so that its top plate and bank nodes see only cf.
    proc draw_array {side x0 y0 bus_side plate_exit shield} {
        global unit_cell strip_cell core_map track_offset bus_order
        upvar #0 c${side}unit unit
        set w [dict get $unit w]
        set l [dict get $unit l]
        set hx [expr {($w + 1.86) / 2.0}]
        set hy [expr {$l / 2.0 + 0.2}]
        set px [expr {2 * $hx + 1.2}]
        set py [expr {2 * $hy + 1.2}]
        set wide_gap 2.8
        set cap_right [expr {-$hx + 0.2 + $w}]
        set plate_center [expr {-$hx + 0.2 + $w / 2.0}]
        set plate_top [expr {$l / 2.0 - 0.195}]

        for {set row -1} {$row <= 4} {incr row} {
            set yc($row) [expr {$row < 4 ? $y0 + ($row + 1) * $py : $y0 + 5 * $py + $wide_gap}]
        }
        for {set col -1} {$col <= 8} {incr col} {
            set xc($col) [expr {$x0 + ($col + 1) * $px}]
        }
        set left [expr {$xc(-1) - $hx}]
        set right [expr {$xc(8) + $hx}]
        set ring_net [expr {$shield ? "cf" : "vss"}]

        # buses beside the array, nearest first
        set k 0
        foreach net $bus_order {
            if {$bus_side eq "right"} {
                set bus($net) [expr {$right + 2.5 + 2.0 * $k}]
            } else {
                set bus($net) [expr {$left - 2.5 - 2.0 * $k}]
            }
            set low($net) 1e9
            set high($net) -1e9
            incr k
        }

        # units
        for {set row -1} {$row <= 4} {incr row} {
            set reach [dict create]
            for {set col -1} {$col <= 8} {incr col} {
                if {$row < 0 || $row > 3 || $col < 0 || $col > 7} {
                    set symbol r
                } else {
                    set symbol [string index [lindex $core_map($side) [expr {3 - $row}]] $col]
                }
                set x $xc($col)
                set y $yc($row)
                place [expr {$symbol eq "s" ? $strip_cell($side) : $unit_cell($side)}] $x $y

                # Dummies are shorted plate to plate: those of the ring go to the ring net, those
                # inside the core stay on the top plate, which the column strap already reaches.
                if {$symbol in {r d}} {
                    rect m4 [expr {$x + $cap_right - 1.0}] [expr {$y - 1.0}] [expr {$x + $hx - 0.02}] [expr {$y + 1.0}]
                }
                if {$symbol eq "d"} continue
                set net [dict get [list s cf f cf r $ring_net 0 b0 1 b1 2 b2 3 b3] $symbol]
                set ty [expr {$y + [dict get $track_offset $net]}]
                rect via2 [expr {$x + $cap_right + 0.35}] [expr {$ty - 0.3}] \
                    [expr {$x + $cap_right + 0.95}] [expr {$ty + 0.3}]

                # the track starts at the unit farthest from the buses
                if {$bus_side eq "left" || ![dict exists $reach $net]} {
                    dict set reach $net [expr {$bus_side eq "right" ? $x + $cap_right + 0.15 : $x + $cap_right + 1.15}]
                }
            }

            # tracks under the row
            dict for {net far} $reach {
                set ty [expr {$yc($row) + [dict get $track_offset $net]}]
                hwire m2 $far $bus($net) $ty 1.0
                rect via2 [expr {$bus($net) - 0.3}] [expr {$ty - 0.3}] [expr {$bus($net) + 0.3}] [expr {$ty + 0.3}]
                set low($net) [expr {min($low($net), $ty - 0.5)}]
                set high($net) [expr {max($high($net), $ty + 0.5)}]
            }
        }
        foreach net $bus_order {
            if {$low($net) < $high($net)} {
                vwire m3 $bus($net) $low($net) $high($net) 1.0
            }
        }

        # top-plate straps and their bus in the widened gap
        set bus_y [expr {$yc(3) + $hy + 2.0}]
        for {set col 0} {$col <= 7} {incr col} {
            set x [expr {$xc($col) + $plate_center}]
            rect m4 [expr {$x - 1.5}] [expr {$yc(0) - $plate_top}] [expr {$x + 1.5}] [expr {$bus_y + 1.0}]
        }
        set xa [expr {$xc(0) + $plate_center - 1.5}]
        set xb [expr {$xc(7) + $plate_center + 1.5}]
        set exit [expr {$plate_exit eq "" ? $xb : $plate_exit}]
        hwire m4 [expr {min($xa, $exit)}] [expr {max($xb, $exit)}] $bus_y 2.0

        if {$shield} {
            # metal1 plane on the cf tracks
            set inner [expr {$bus_side eq "right" ? $xc(-1) + $hx : $xc(8) - $hx}]
            set outer [expr {$bus_side eq "right" ? $right : $left}]
            set edge [expr {$bus(cf) + ($bus_side eq "right" ? 1.0 : -1.0)}]
            rect m1 $inner [expr {$yc(-1) + $hy}] $edge [expr {$yc(4) - $hy}]
            rect m1 $outer [expr {$yc(-1) - $hy}] $edge [expr {$yc(-1) + $hy}]
            for {set row 0} {$row <= 3} {incr row} {
                set ty [expr {$yc($row) + [dict get $track_offset cf]}]
                for {set col 0} {$col <= 7} {incr col} {
                    rect via1 [expr {$xc($col) - 0.3}] [expr {$ty - 0.3}] [expr {$xc($col) + 0.3}] [expr {$ty + 0.3}]
                }
            }
        }

        set result [dict create left $left right $right bottom [expr {$yc(-1) - $hy}] \
            top [expr {$yc(4) + $hy}] plate_y $bus_y plate_end $xb]
        foreach net $bus_order {
            dict set result bus_$net $bus($net)
            dict set result low_$net $low($net)
            dict set result high_$net $high($net)
        }
        return $result
    }


    # TRIM SWITCHES
    # Fingers alternate source and drain, sources outermost. The kit's cell contacts odd gates
    # at the top and even gates at the bottom, so both rows are strapped.
    proc draw_switch {cell nf finger cx cy dir gate_x} {
        set half [expr {0.24 * $nf}]
        set ring_in [expr {$half + 0.485}]
        set ring_out [expr {$half + 0.655}]
        set pad [expr {$finger / 2.0 + 0.16}]
        place $cell $cx $cy

        # source and drain straps
        set stack_x [expr {$cx - $dir * ($ring_out + 1.6)}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$cx + ($k - $nf / 2.0) * 0.48}]
            set y [expr {$k % 2 ? $cy - 1.2 : $cy + 1.2}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.5}]
        }
        set far [expr {$cx + $dir * ($half + 0.13)}]
        hwire m2 $stack_x $far [expr {$cy + 1.2}] 1.2
        hwire m2 $stack_x [expr {$far - $dir * 0.48}] [expr {$cy - 1.2}] 1.2
        stack $stack_x [expr {$cy + 1.2}] 2 4 0.8 1.0
        stack $stack_x [expr {$cy - 1.2}] 2 4 0.8 1.0

        # body tied to the source strap
        set ring_x [expr {$cx - $dir * ($ring_in + $ring_out) / 2.0}]
        vwire mcon $ring_x [expr {$cy - $finger / 2.0 + 0.5}] [expr {$cy + $finger / 2.0 - 0.5}] 0.17
        vwire m1 $ring_x [expr {$cy - $finger / 2.0 + 0.4}] [expr {$cy + $finger / 2.0 - 0.4}] 0.23
        set tie_x [expr {$cx - $dir * ($ring_out + 0.65)}]
        hwire m1 $ring_x $tie_x [expr {$cy + 1.2}] 1.2
        rect via1 [expr {$tie_x - 0.25}] [expr {$cy + 0.75}] [expr {$tie_x + 0.25}] [expr {$cy + 1.65}]

        # gates, odd above and even below, joined beside the device
        set first_odd [expr {$cx + (1 - ($nf - 1) / 2.0) * 0.48}]
        set last_odd [expr {$cx + ($nf - 1 - ($nf - 1) / 2.0) * 0.48}]
        set first_even [expr {$cx - ($nf - 1) / 2.0 * 0.48}]
        set last_even [expr {$cx + ($nf - 2 - ($nf - 1) / 2.0) * 0.48}]
        rect m1 [expr {$first_odd - 0.145}] [expr {$cy + $pad}] [expr {$last_odd + 0.145}] [expr {$cy + $pad + 0.23}]
        rect m1 [expr {$first_even - 0.145}] [expr {$cy - $pad - 0.23}] [expr {$last_even + 0.145}] [expr {$cy - $pad}]
        set top_x [expr {$dir > 0 ? $last_odd : $first_odd}]
        set bottom_x [expr {$dir > 0 ? $last_even : $first_even}]
        set line [expr {$pad + 1.39}]
        vwire m1 $top_x [expr {$cy + $pad}] [expr {$cy + $line + 0.3}] 0.29
        vwire m1 $bottom_x [expr {$cy - $line - 0.3}] [expr {$cy - $pad}] 0.29
        rect via1 [expr {$top_x - 0.13}] [expr {$cy + $line - 0.2}] [expr {$top_x + 0.13}] [expr {$cy + $line + 0.2}]
        rect via1 [expr {$bottom_x - 0.13}] [expr {$cy - $line - 0.2}] [expr {$bottom_x + 0.13}] [expr {$cy - $line + 0.2}]
        set join_x [expr {$cx + $dir * ($ring_out + 0.8)}]
        hwire m2 [expr {$top_x - $dir * 0.2}] $gate_x [expr {$cy + $line}] 0.6
        hwire m2 [expr {$bottom_x - $dir * 0.2}] [expr {$join_x + $dir * 0.3}] [expr {$cy - $line}] 0.6
        vwire m2 $join_x [expr {$cy - $line - 0.3}] [expr {$cy + $line + 0.3}] 0.6
        rect via2 [expr {$gate_x - 0.3}] [expr {$cy + $line - 0.3}] [expr {$gate_x + 0.3}] [expr {$cy + $line + 0.3}]

        return [dict create stack $stack_x source [expr {$cy + 1.2}] drain [expr {$cy - 1.2}] \
            far [expr {$cx + $dir * ($ring_out + 1.1)}] top [expr {$cy + $line + 0.3}] bottom [expr {$cy - $line - 0.3}]]
    }

    # Four switches in one isolated p-well, largest at the bottom. The deep n-well is ringed by
    # n-well with an n-tap to vdd and, outside that, by a p-tap to vss whose lower edge is at bottom.
    proc draw_switch_well {side align bottom dir gate_x} {
        global switch switch_cell
        set y [expr {$bottom + 3.6 + 0.8}]
        set result [dict create]
        set far $align
        foreach bit {3 2 1 0} {
            set nf [dict get $switch($side,$bit) nf]
            set finger [expr {double([dict get $switch($side,$bit) w]) / $nf}]
            set cx [expr {$align + $dir * (0.24 * $nf + 0.655)}]
            set cy [expr {$y + $finger / 2.0 + 1.85}]
            set device [draw_switch $switch_cell($side,$bit) $nf $finger $cx $cy $dir [lindex $gate_x $bit]]
            dict set result $bit $device
            set far [expr {$dir > 0 ? max($far, [dict get $device far]) : min($far, [dict get $device far])}]
            set y [expr {[dict get $device top] + 1.3}]
        }
        set low [expr {[dict get $result 3 bottom] - 0.8}]
        set high [expr {[dict get $result 0 top] + 0.8}]
        set near [expr {[dict get $result 3 stack] - $dir * 1.0}]
        set far [expr {$far + $dir * 1.0}]
        set x1 [expr {min($near, $far)}]
        set x2 [expr {max($near, $far)}]

        well_pocket $x1 $low $x2 $high
        dict set result well [list $x1 $low $x2 $high]
        return $result
    }

    # RESISTOR GROUPS
    # Pads of the kit's cells from the centre of the body, as inner end, outer end,
    # pad half width and body half width.
    proc res_pad {model l} {
        if {[string match *5p73 $model]} {
            return [list [expr {$l / 2.0 - 0.025}] [expr {$l / 2.0 + 2.02}] 2.845 2.865]
        }
        set half [dict get {sky130_fd_pr__res_high_po_0p35 0.125 sky130_fd_pr__res_high_po_1p41 0.655} $model]
        set body [dict get {sky130_fd_pr__res_high_po_0p35 0.175 sky130_fd_pr__res_high_po_1p41 0.705} $model]
        return [list [expr {$l / 2.0 - 0.055}] [expr {$l / 2.0 + 2.05}] $half $body]
    }

    proc res_pitch {model} {
        lassign [res_pad $model 1.0] inner outer half body
        return [expr {2 * $body + 0.48}]
    }

    # Guard ring around a group, from the first and last positions.
    proc res_ring {x_first x_last cy body reach} {
        set x1 [expr {$x_first - $body - 1.6}]
        set x2 [expr {$x_last + $body + 1.6}]
        set y1 [expr {$cy - $reach - 1.6}]
        set y2 [expr {$cy + $reach + 1.6}]
        tap_ring psd $x1 $y1 $x2 $y2
        return [list $x1 $y1 $x2 $y2]
    }

    # Both ends of a dummy to the guard ring.
    proc tie_dummy {x cy pad ring_x} {
        lassign $pad inner outer half
        foreach sign {1 -1} {
            rect m1 $x [expr {$cy + $sign * ($inner + 0.4)}] $ring_x [expr {$cy + $sign * ($outer - 0.4)}]
        }
    }

    proc jumper {xa xb y} {
        hwire m2 [expr {$xa - 0.4}] [expr {$xb + 0.4}] $y 0.6
    }

    proc drop {x y1 y2 layer} {
        vwire $layer $x $y1 $y2 0.8
    }

    # Metal1 between two vss rings, one above the other.
    proc tie_rings {lower upper} {
        lassign $lower a1 b1 a2 b2
        lassign $upper x1 y1 x2 y2
        set x [expr {max($a1, $x1) + 0.3}]
        if {$x > min($a2, $x2) - 0.3} {
            error "rings at $lower and $upper do not overlap to be tied"
        }
        vwire m1 $x [expr {$b2 - 0.3}] [expr {$y1 + 0.3}] 0.4
    }

    # FLOORPLAN
    # Left to right: C1 and its buses, the shunt, S1, the gate lines, S2, C2's buses and C2.
    # The switch wells sit at the bottom of the centre, Rc and the R1 and R2 group above them,
    # and both top-plate buses come in over the resistors.
    set floor 3.0
    set c1_hy [expr {[dict get $c1unit l] / 2.0 + 0.2}]
    set c2_hy [expr {[dict get $c2unit l] / 2.0 + 0.2}]
    set c2_hx [expr {([dict get $c2unit w] + 1.86) / 2.0}]
    set array(1) [draw_array 1 30.0 [expr {$floor + $c1_hy}] right {} 1]

    set widest 0
    foreach bit {0 1 2 3} {
        set widest [expr {max($widest, 0.24 * [dict get $switch(1,$bit) nf] + 0.655)}]
    }
    set s1_align [expr {[dict get $array(1) bus_cf] + 18.0}]
    set s1_tap [expr {$s1_align + 2 * $widest + 2.1 + 3.6}]
    foreach bit {0 1 2 3} {
        set gate_x($bit) [expr {$s1_tap + 2.0 + $bit * 1.5}]
    }
    set vdd_x [expr {$gate_x(3) + 1.5}]
    set s2_align [expr {$vdd_x + 2.0 + 3.6 + 2 * $widest + 2.1}]
    set gates [list $gate_x(0) $gate_x(1) $gate_x(2) $gate_x(3)]

    # TRIM SWITCH WELLS
    set s1 [draw_switch_well 1 $s1_align [expr {$floor - 1.0}] 1 $gates]
    set s2 [draw_switch_well 2 $s2_align [expr {$floor - 1.0}] -1 $gates]
    foreach side {1 2} {
        lassign [dict get [set s$side] well] x1 low x2 high
        set well_ring($side) [list [expr {$x1 - 3.6}] [expr {$low - 3.6}] [expr {$x2 + 3.6}] [expr {$high + 3.6}]]
    }
    set well_top [lindex $well_ring(1) 3]

    # Routing levels above the wells
    set y_cf1 [expr {$well_top + 2.0}]
    set y_cf2 [expr {$well_top + 4.0}]

    # R1 AND R2
    # Interleaved with a dummy at each end: D R1 R2 R1 R2 ... R1 R2 D. Jumpers run on metal2
    # in two bands, R1's at the outer end of the pads and R2's at the inner end.
    set r1_l [dict get $r1 l]
    set r2_l [dict get $r2 l]
    set ab_model [dict get $r1 model]
    set r1_pad [res_pad $ab_model $r1_l]
    set r2_pad [res_pad $ab_model $r2_l]
    set ab_pitch [res_pitch $ab_model]
    set ab_reach [expr {[lindex $r1_pad 1] + 0.06}]
    set row_y [expr {$well_top + 5.0 + $ab_reach + 1.6}]
    set ab_x0 [expr {$vdd_x - 5.5 * $ab_pitch}]
    set r1_band [expr {$r1_l / 2.0 + 1.6}]
    set r2_band [expr {$r2_l / 2.0 + 0.4}]
    if {$r1_band - $r2_band < 1.0} {
        error "R1 and R2 lengths too far apart for the jumper bands"
    }
    for {set k 0} {$k <= 11} {incr k} {
        set x($k) [expr {$ab_x0 + $k * $ab_pitch}]
        if {$k == 0 || $k == 11} {
            place $res_cell(r1) $x($k) $row_y
            continue
        }
        set odd [expr {$k % 2}]
        place [expr {$odd ? $res_cell(r1) : $res_cell(r2)}] $x($k) $row_y
        set band [expr {$odd ? $r1_band : $r2_band}]
        foreach sign {1 -1} {
            rect via1 [expr {$x($k) - 0.4}] [expr {$row_y + $sign * ($band - 0.3)}] \
                [expr {$x($k) + 0.4}] [expr {$row_y + $sign * ($band + 0.3)}]
        }
    }
    foreach {a b sign} {1 3 -1  3 5 1  5 7 -1  7 9 1} {
        jumper $x($a) $x($b) [expr {$row_y + $sign * $r1_band}]
    }
    foreach {a b sign} {2 4 -1  4 6 1  6 8 -1  8 10 1} {
        jumper $x($a) $x($b) [expr {$row_y + $sign * $r2_band}]
    }
    set ab_ring [res_ring $x(0) $x(11) $row_y 0.705 $ab_reach]
    tie_dummy $x(0) $row_y $r1_pad [expr {[lindex $ab_ring 0] + 0.3}]
    tie_dummy $x(11) $row_y $r1_pad [expr {[lindex $ab_ring 2] - 0.3}]
    set y_vo [expr {[lindex $ab_ring 3] + 1.5}]
    set y_x [expr {$y_vo + 2.0}]

    # RC
    # Between two dummies, left of the R1 and R2 group. Its top end is x, its bottom end c1top.
    set rc_model [dict get $rc model]
    set rc_pad [res_pad $rc_model [dict get $rc l]]
    set rc_pitch [res_pitch $rc_model]
    set rc_x [expr {[lindex $ab_ring 0] - 1.5 - $rc_pitch - [lindex $rc_pad 3] - 1.6}]
    for {set k -1} {$k <= 1} {incr k} {
        place $res_cell(rc) [expr {$rc_x + $k * $rc_pitch}] $row_y
    }
    set rc_ring [res_ring [expr {$rc_x - $rc_pitch}] [expr {$rc_x + $rc_pitch}] $row_y \
        [lindex $rc_pad 3] [expr {[lindex $rc_pad 1] + 0.06}]]
    tie_dummy [expr {$rc_x - $rc_pitch}] $row_y $rc_pad [expr {[lindex $rc_ring 0] + 0.3}]
    tie_dummy [expr {$rc_x + $rc_pitch}] $row_y $rc_pad [expr {[lindex $rc_ring 2] - 0.3}]
    set rc_top [expr {$row_y + ([lindex $rc_pad 0] + [lindex $rc_pad 1]) / 2.0}]
    set rc_bottom [expr {$row_y - ([lindex $rc_pad 0] + [lindex $rc_pad 1]) / 2.0}]

    # MATCHING SHUNT
    # Upright beside the C1 buses: D Rsh3 Rsh2 Rsh1 Rsh0 D, both ends at the top.
    set sh_l [dict get $rsh l]
    set sh_model [dict get $rsh model]
    set sh_pad [res_pad $sh_model $sh_l]
    set sh_pitch [res_pitch $sh_model]
    set sh_reach [expr {[lindex $sh_pad 1] + 0.06}]
    set sh_mid [expr {([lindex $sh_pad 0] + [lindex $sh_pad 1]) / 2.0}]
    # A short shunt is lifted so that its top end, where x rises, clears the cf1 and cf2 lines.
    set sh_y [expr {max($floor - 1.2 + 1.6 + $sh_reach, $y_cf2 + 2.0 - $sh_mid)}]
    set sh_x0 [expr {[dict get $array(1) bus_cf] + 4.2}]
    for {set k 0} {$k <= 5} {incr k} {
        set shx($k) [expr {$sh_x0 + $k * $sh_pitch}]
        place $res_cell(rsh) $shx($k) $sh_y
    }
    set sh_ring [res_ring $shx(0) $shx(5) $sh_y 0.175 $sh_reach]
    tie_dummy $shx(0) $sh_y $sh_pad [expr {[lindex $sh_ring 0] + 0.3}]
    tie_dummy $shx(5) $sh_y $sh_pad [expr {[lindex $sh_ring 2] - 0.3}]
    foreach {a b sign} {3 4 -1  2 3 1  1 2 -1} {
        rect m1 $shx($a) [expr {$sh_y + $sign * ($sh_mid - 0.5)}] $shx($b) [expr {$sh_y + $sign * ($sh_mid + 0.5)}]
    }

    # C2 ARRAY
    # Its top-plate bus (vo) runs left to the drop beside the R1 and R2 group.
    set vo_x [expr {[lindex $ab_ring 2] + 2.0}]
    set c2_left [expr {$s2_align + 6.2 + 3.0 + 2.5 + 10.0}]
    set array(2) [draw_array 2 [expr {$c2_left + $c2_hx}] [expr {$floor + $c2_hy}] left $vo_x 0]
    set c1_plate_y [dict get $array(1) plate_y]
    set c2_plate_y [dict get $array(2) plate_y]
    if {$y_x + 1.5 > min($c1_plate_y, $c2_plate_y) - 1.0} {
        error "the resistor row reaches the top-plate buses"
    }

    # WIRING
    # Rc's ends are taken off centre, x to the left and c1top to the right, so that the
    # c1top drop and its shield clear the x riser.
    set x_riser [expr {$rc_x - 1.5}]
    set c1_drop [expr {$rc_x + 1.5}]

    # x from the shunt, Rc and R1
    set sh_top [expr {$sh_y + $sh_mid}]
    stack $shx(4) $sh_top 1 2 0.26 0.8
    vwire m2 $shx(4) $y_x $sh_top 0.6
    stack $x_riser $rc_top 1 2 0.8 0.8
    vwire m2 $x_riser $rc_top $y_x 0.8
    vwire m2 $x(1) [expr {$row_y + $r1_band}] $y_x 0.8
    hwire m2 [expr {$shx(4) - 0.3}] [expr {$x(1) + 0.4}] $y_x 1.0

    # xq at the shunt
    stack $shx(1) $sh_top 1 2 0.26 0.8
    vwire m2 $shx(1) [expr {$sh_top - 0.4}] [expr {$sh_top + 2.0}] 0.6

    # c1top to the Rc bottom on metal4 over cf1
    set c1_cf_bus [dict get $array(1) bus_cf]
    hwire m4 [expr {[dict get $array(1) plate_end] - 1.0}] [expr {$c1_drop + 0.5}] $c1_plate_y 2.0
    vwire m4 $c1_drop $rc_bottom $c1_plate_y 1.0
    stack $c1_drop $rc_bottom 1 4 0.8 0.8
    hwire m3 $c1_cf_bus [expr {$c1_drop + 1.0}] $c1_plate_y 2.6
    vwire m3 $c1_drop [expr {$rc_bottom + 0.8}] $c1_plate_y 2.0

    # vo from the C2 top-plate bus to R2
    stack $vo_x $c2_plate_y 3 4 0.8 1.2
    stack $vo_x $y_vo 2 3 0.8 0.8
    drop $vo_x $y_vo $c2_plate_y m3
    vwire m2 $x(2) [expr {$row_y + $r2_band}] $y_vo 0.8
    hwire m2 [expr {$x(2) - 0.4}] [expr {$vo_x + 0.4}] $y_vo 1.0

    # Bus lines reach down or up to a connection at y.
    proc bus_to {side net y} {
        global array
        set bus [dict get $array($side) bus_$net]
        vwire m3 $bus [expr {min($y - 0.5, [dict get $array($side) low_$net])}] \
            [expr {max($y + 0.5, [dict get $array($side) high_$net])}] 1.0
        return $bus
    }

    # cf2 from R1 to the C2 bus, on metal3 over the cf1 drop
    set c2_cf [bus_to 2 cf $y_cf2]
    vwire m2 $x(9) $y_cf2 [expr {$row_y - $r1_band}] 0.8
    stack $x(9) $y_cf2 2 3 0.8 0.8
    hwire m3 [expr {$x(9) - 0.4}] $c2_cf $y_cf2 1.0

    # cf1 from R2 to the C1 bus
    set c1_cf [bus_to 1 cf $y_cf1]
    vwire m2 $x(10) $y_cf1 [expr {$row_y - $r2_band}] 0.8
    hwire m2 [expr {$c1_cf - 0.5}] [expr {$x(10) + 0.4}] $y_cf1 1.0
    stack $c1_cf $y_cf1 2 3 0.8 0.8

    # switches to the bank buses on metal4
    foreach side {1 2} {
        foreach bit {0 1 2 3} {
            set device [dict get [set s$side] $bit]
            foreach {strap net} [list source cf drain b$bit] {
                set y [dict get $device $strap]
                set bus [bus_to $side $net $y]
                hwire m4 [dict get $device stack] $bus $y 1.0
                stack $bus $y 3 4 0.8 1.0
            }
        }
    }

    # cf1 under the C1 switch lines
    foreach bit {0 1 2 3} {
        set device [dict get $s1 $bit]
        rect m3 $c1_cf_bus [expr {[dict get $device drain] - 0.9}] \
            [expr {[dict get $device stack] - 1.0}] [expr {[dict get $device source] + 0.9}]
    }

    # vdd from both n-tap rings
    lassign [dict get $s1 well] x1 low x2 high
    set vdd_low [expr {$low + 0.25}]
    stack [expr {$x2 + 1.0}] $vdd_low 1 2 0.26 0.4
    hwire m2 [expr {$x2 + 0.77}] [expr {$vdd_x + 0.4}] $vdd_low 0.6
    lassign [dict get $s2 well] x1 low x2 high
    stack [expr {$x1 - 1.0}] $vdd_low 1 2 0.26 0.4
    hwire m2 [expr {$vdd_x - 0.4}] [expr {$x1 - 0.77}] $vdd_low 0.6
    stack $vdd_x $vdd_low 2 3 0.8 0.6

    # OUTER RING
    set top [expr {max([dict get $array(1) top], [dict get $array(2) top], [lindex $sh_ring 3]) + 1.8}]
    set right [expr {[dict get $array(2) right] + 4.0}]
    set left [expr {[dict get $array(1) left] - 4.0}]
    tap_ring psd $left 0.0 $right $top 1.0

    # C2 vss bus and guard rings to the outer ring
    set bus [dict get $array(2) bus_vss]
    drop $bus 0.5 [dict get $array(2) low_vss] m3
    stack $bus 0.5 1 3 0.8 0.6
    foreach ring [list $ab_ring $rc_ring $sh_ring] {
        lassign $ring x1 y1 x2 y2
        vwire m1 [expr {$x1 + 0.3}] [expr {$y2 - 0.3}] [expr {$top - 0.5}] 0.4
    }
    tie_rings $well_ring(1) $rc_ring
    tie_rings $well_ring(2) $ab_ring

    # PINS
    foreach bit {0 1 2 3} {
        set line [expr {max([dict get $s1 $bit top], [dict get $s2 $bit top])}]
        drop $gate_x($bit) 1.2 $line m3
        pin t$bit m3 [expr {$gate_x($bit) - 0.4}] 1.2 [expr {$gate_x($bit) + 0.4}] 2.4
    }
    drop $vdd_x 1.2 [expr {$vdd_low + 0.3}] m3
    pin vdd m3 [expr {$vdd_x - 0.4}] 1.2 [expr {$vdd_x + 0.4}] 2.4
    pin vss m1 [expr {$left + 0.1}] 0.1 [expr {$left + 0.9}] 0.9
    pin x m2 [expr {$shx(4) + 1.0}] [expr {$y_x - 0.5}] [expr {$shx(4) + 2.0}] [expr {$y_x + 0.5}]
    pin xq m2 [expr {$shx(1) - 0.3}] [expr {$sh_top + 1.0}] [expr {$shx(1) + 0.3}] [expr {$sh_top + 2.0}]
    pin vo m3 [expr {$vo_x - 0.4}] [expr {$y_vo + 2.0}] [expr {$vo_x + 0.4}] [expr {$y_vo + 3.0}]
    pin cf1 m3 [expr {$c1_cf - 0.4}] [expr {$y_cf1 + 1.0}] [expr {$c1_cf + 0.4}] [expr {$y_cf1 + 2.0}]
    pin cf2 m3 [expr {$c2_cf - 0.4}] [expr {$y_cf2 + 1.0}] [expr {$c2_cf + 0.4}] [expr {$y_cf2 + 2.0}]
}
