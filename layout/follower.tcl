source layout/lib.tcl

set devices [read_netlist circuit/follower.spice]

# DEVICE SHAPES
# A generated MOS cell is measured once: strip positions from its diffusion contacts and
# the gate pad height from its poly contacts, all about the cell's origin.
proc measure {cell type} {
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $type
    set result [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    load follower_core -silent
    select top cell
    edit
    return $result
}

proc mos_cell {model width length fingers} {
    global shape
    set key [list $model $width $length $fingers]
    if {[info exists shape($key)]} {
        return $key
    }
    set cell [generate $model w $width l $length nf $fingers guard 0]
    set contact [expr {[string match *pfet* $model] ? "pdiffc" : "ndiffc"}]
    lassign [measure $cell $contact] x1 y1 x2 y2
    lassign [measure $cell polycont] g1 h1 g2 h2
    set first [expr {$x1 + 0.085}]
    dict set shape($key) cell $cell
    dict set shape($key) fingers $fingers
    dict set shape($key) first $first
    dict set shape($key) pitch [expr {($x2 - 0.085 - $first) / $fingers}]
    dict set shape($key) contact $y2
    dict set shape($key) pad [expr {$h2 - 0.085}]
    dict set shape($key) both [expr {$length < 0.26}]
    return $key
}

# Strip nets of a device, source first; fingers overrides nf for a split device.
proc fingers {name {count ""}} {
    global devices
    lassign [dict get $devices $name nodes] drain gate source
    set nf [expr {[dict exists $devices $name params nf] ? [device_param $devices $name nf] : 1}]
    if {$count eq ""} {
        set count $nf
    }
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

# Finger rows of several devices that share diffusion at equal strips.
proc chain {args} {
    set strips [lindex $args 0]
    foreach next [lrange $args 1 end] {
        if {[lindex $strips end] ne [lindex $next 0]} {
            error "strips [lindex $strips end] and [lindex $next 0] cannot share diffusion"
        }
        lappend strips {*}[lrange $next 1 end]
    }
    return $strips
}

# Unit finger of the named devices, which must all share it.
proc unit {args} {
    global devices
    set sizes [lsort -unique [lmap name $args {
        list [dict get $devices $name model] \
            [expr {double([device_param $devices $name w]) / ([llength [fingers $name]] - 1)}] \
            [device_param $devices $name l]
    }]]
    if {[llength $sizes] != 1} {
        error "$args do not share one finger: $sizes"
    }
    return [lindex $sizes 0]
}

proc gate_of {name} {
    global devices
    return [lindex [dict get $devices $name nodes] 1]
}

# One part of a group: a device cell, its strip nets, its gate net and the nets tied to the
# group's inner ring at the left or right side.
proc part {size strips gate {tie {}}} {
    lassign $size model width length
    set key [mos_cell $model $width $length [expr {[llength $strips] - 1}]]
    return [dict create key $key strips $strips gate $gate tie $tie]
}

proc dummy {size net side} {
    return [part $size [list $net $net] $net [list $net $side]]
}

# ROUTING REGISTER
# Every connection rises on a metal3 line of its own to the net's metal4 track in the channel
# above its row; the lines of one row must keep 0.8 um apart.
proc free_spot {low high preferred} {
    global links row
    for {set step 0} {$step <= 4000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$preferred + $sign * $step * 0.05}]
            if {$x < $low - 1e-6 || $x > $high + 1e-6} continue
            set clear 1
            foreach link [dict get $links $row] {
                if {abs([lindex $link 1] - $x) < 0.8} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    error "no room for a metal3 line between $low and $high"
}

proc link {net x y level} {
    global links row
    dict lappend links $row [list $net $x $y $level]
}

# DEVICES
# Strip vias sit at one level for each net, below the gate bar; gates are strapped on metal1
# over the pads and carried on metal2.
proc mos {part cx cy x_left x_right} {
    global shape
    set key [dict get $part key]
    set form $shape($key)
    set nf [dict get $form fingers]
    set pitch [dict get $form pitch]
    set pad [dict get $form pad]
    set strips [dict get $part strips]
    set first [expr {$cx + [dict get $form first]}]
    set last [expr {$first + $nf * $pitch}]
    place [dict get $form cell] $cx $cy

    set order {}
    foreach net $strips {
        if {$net ni $order} {
            lappend order $net
        }
    }
    set top [expr {min([dict get $form contact] - 0.1, $pad - 0.46)}]
    if {$nf == 1 || [llength $order] == 1} {
        set step 0
        set top 0
    } else {
        set step [expr {2.0 * $top / ([llength $order] - 1)}]
        if {$step < 0.46} {
            error "[dict get $form cell]: no room for [llength $order] strip levels"
        }
    }

    # strip levels
    set bars [dict create]
    foreach net $order {
        set level [expr {$nf == 1 ? 0 : [lsearch $order $net]}]
        set y [expr {$cy + $top - $level * $step}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $strips $k] eq $net} {
                set x [expr {$first + $k * $pitch}]
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                lappend xs $x
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        if {[lindex $strips 0] eq $net} {
            set x1 [expr {$x1 - 0.8}]
        }
        if {[lindex $strips end] eq $net} {
            set x2 [expr {$x2 + 0.8}]
        }
        if {$x2 - $x1 < 0.8} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        dict lappend bars $net [list $y $x1 $x2]
    }

    # gate bars, above and, for short gates, below; metal2 runs the full width
    # Short gates alternate their pads, and a lone short pad is under metal1's minimum area.
    set g1 [expr {$first + $pitch / 2.0 - 0.3}]
    set g2 [expr {$last - $pitch / 2.0 + 0.3}]
    set sides [expr {[dict get $form both] ? {1 -1} : {1}}]
    foreach sign $sides {
        set y [expr {$cy + $sign * $pad}]
        rect m1 $g1 [expr {$y - 0.13}] $g2 [expr {$y + 0.13}]
        rect via1 [expr {$g1 + 0.05}] [expr {$y - 0.13}] [expr {$g2 - 0.05}] [expr {$y + 0.13}]
        dict lappend bars [dict get $part gate] [list $y [expr {$first - 0.93}] [expr {$last + 0.93}]]
    }

    # ties to the ring, the others up to the channel, narrowest span first
    set tied [dict create]
    foreach {net side} [dict get $part tie] {
        dict set tied $net $side
    }
    set spans {}
    dict for {net list} $bars {
        set low -1e9
        set high 1e9
        foreach bar $list {
            lassign $bar y x1 x2
            if {[dict exists $tied $net]} {
                set edge [expr {[dict get $tied $net] eq "left" ? $x_left : $x_right}]
                set x1 [expr {min($x1, $edge - 0.2)}]
                set x2 [expr {max($x2, $edge + 0.2)}]
                rect via1 [expr {$edge - 0.13}] [expr {$y - 0.13}] [expr {$edge + 0.13}] [expr {$y + 0.13}]
            }
            rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
            set low [expr {max($low, $x1 + 0.3)}]
            set high [expr {min($high, $x2 - 0.3)}]
        }
        if {[dict exists $tied $net] && [dict get $part rail] eq $net} continue

        # bars with no common span (a diode's gate and drain) rise apart
        if {$low <= $high} {
            lappend spans [list [expr {$high - $low}] $net $low $high $list]
        } else {
            foreach bar $list {
                lassign $bar y x1 x2
                lappend spans [list [expr {$x2 - $x1 - 0.6}] $net [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [list $bar]]
            }
        }
    }
    foreach span [lsort -real -index 0 $spans] {
        lassign $span width net low high members
        if {[lindex $strips 0] eq $net} {
            set preferred $low
        } elseif {[lindex $strips end] eq $net} {
            set preferred $high
        } else {
            set preferred [expr {($low + $high) / 2.0}]
        }
        set x [free_spot $low $high $preferred]
        foreach bar $members {
            link $net $x [lindex $bar 0] 2
        }
    }
}

# Width and height of a part with its bar ends.
proc footprint {part} {
    global shape
    set form $shape([dict get $part key])
    set half_width [expr {-[dict get $form first] + 0.93}]
    set half_height [expr {[dict get $form pad] + 0.4}]
    return [list [expr {2 * $half_width}] [expr {2 * $half_height}]]
}

# GROUPS
# Parts in a line inside a tap ring: vss ring on the substrate, vdd ring in an n-well, or an
# isolated p-well (kind iso) whose ring is the body, inside a deep n-well with a vdd tap ring
# and a vss ring. Returns the outer box.
proc group {kind parts x0 y0} {
    set gap 1.0
    set margin 1.2
    set width [expr {-$gap}]
    set height 0
    foreach part $parts {
        lassign [footprint $part] w h
        set width [expr {$width + $w + $gap}]
        set height [expr {max($height, $h)}]
    }
    set skirt [expr {$kind eq "iso" ? 0.6 + 0.4 + 3.6 : 0.6 + ($kind eq "nwell" ? 0.2 : 0.0)}]
    set r1 [expr {$x0 + $skirt}]
    set s1 [expr {$y0 + $skirt}]
    set r2 [expr {$r1 + 2 * ($margin + 0.6) + $width}]
    set s2 [expr {$s1 + 2 * ($margin + 0.6) + $height}]
    set cy [expr {($s1 + $s2) / 2.0}]
    set rail [dict get {psub vss nwell vdd iso ""} $kind]

    tap_ring [expr {$kind eq "nwell" ? "nsd" : "psd"}] $r1 $s1 $r2 $s2
    if {$kind eq "nwell"} {
        rect nwell [expr {$r1 - 0.2}] [expr {$s1 - 0.2}] [expr {$r2 + 0.2}] [expr {$s2 + 0.2}]
        link vdd [expr {$r1 + 0.3}] [expr {$s2 - 0.3}] 1
    } elseif {$kind eq "psub"} {
        link vss [expr {$r1 + 0.3}] [expr {$s2 - 0.3}] 1
    } else {
        isolated_well [expr {$r1 - 0.4}] [expr {$s1 - 0.4}] [expr {$r2 + 0.4}] [expr {$s2 + 0.4}]
    }

    set x [expr {$r1 + 0.6 + $margin}]
    foreach part $parts {
        lassign [footprint $part] w h
        dict set part rail $rail
        mos $part [expr {$x + $w / 2.0}] $cy [expr {$r1 + 0.3}] [expr {$r2 - 0.3}]
        set x [expr {$x + $w + $gap}]
    }
    return [list $x0 $y0 [expr {$r2 + $skirt}] [expr {$s2 + $skirt}]]
}

# Deep n-well pocket with its p-well edge at x1 y1 x2 y2, its rings linked to vdd and vss.
proc isolated_well {x1 y1 x2 y2} {
    well_pocket $x1 $y1 $x2 $y2
    link vdd [expr {$x1 - 1.0}] [expr {$y2 + 1.0}] 1
    link vss [expr {$x1 - 3.3}] [expr {$y2 + 3.3}] 1
}

# Cuts from metal level to level with metal pads between; level 1 is metal1.
proc via_stack {x y from to} {
    if {$from == 1} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
    foreach level [list 1 2 3] cut {via1 via2 via3} half {0.15 0.15 0.17} {
        if {$level < $from || $level >= $to} continue
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set upper [lindex {- - m2 m3 m4} [expr {$level + 1}]]
        if {$level + 1 < $to} {
            rect $upper [expr {$x - 0.25}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.45}]
        }
    }
}

# RESISTORS
# Pads of the kit's 0.35 um cell from the body's centre: inner and outer end.
proc res_pad {length} {
    return [list [expr {$length / 2.0 - 0.055}] [expr {$length / 2.0 + 2.05}]]
}

proc res_cell {name} {
    global devices
    set model [dict get $devices $name model]
    if {![string match *_0p35 $model]} {
        error "$name: the layout draws 0.35 um resistor units only"
    }
    return [generate $model l [device_param $devices $name l] guard 0]
}

# Columns at 0.83 um pitch with a vss ring; the dummies at both ends are tied to it.
# Returns the ring and the pad centres of each column, top and bottom.
proc res_columns {cells x0 y0 length} {
    lassign [res_pad $length] inner outer
    set reach [expr {$outer + 0.06}]
    set count [llength $cells]
    set x1 $x0
    set y1 $y0
    set x2 [expr {$x0 + 2 * (0.175 + 1.6) + ($count + 1) * 0.83}]
    set y2 [expr {$y0 + 2 * ($reach + 1.6)}]
    set cy [expr {($y1 + $y2) / 2.0}]
    tap_ring psd $x1 $y1 $x2 $y2
    set columns {}
    set cell [lindex $cells 0]
    for {set k 0} {$k <= $count + 1} {incr k} {
        set x [expr {$x1 + 0.175 + 1.6 + $k * 0.83}]
        set name [expr {$k == 0 || $k == $count + 1 ? "dummy" : [lindex $cells [expr {$k - 1}]]}]
        place [expr {$name eq "dummy" ? $cell : $name}] $x $cy
        if {$name eq "dummy"} {
            set edge [expr {$k == 0 ? $x1 + 0.3 : $x2 - 0.3}]
            foreach sign {1 -1} {
                rect m1 $x [expr {$cy + $sign * ($inner + 0.4)}] $edge [expr {$cy + $sign * ($outer - 0.4)}]
            }
        } else {
            lappend columns $x
        }
    }
    set middle [expr {($inner + $outer) / 2.0}]
    return [dict create ring [list $x1 $y1 $x2 $y2] columns $columns \
        top [expr {$cy + $middle}] bottom [expr {$cy - $middle}]]
}

proc jumper {xa xb y} {
    rect m1 [expr {$xa - 0.125}] [expr {$y - 0.4}] [expr {$xb + 0.125}] [expr {$y + 0.4}]
}

# CHANNELS AND RISERS
# Tracks are stacked above the row's top, one per net; a net that also leaves the row runs on
# to its riser, drawn once every row is known.
# Tracks and risers go in this order, so that the filtered lines lie beside the supply that their
# devices' sources sit on and away from hold, holdb and the switch gates. A hold edge coupled into
# pbf settles with the filter's 3.2 us and held the outputs 3% low after the wake-up. The ports
# that a parent may tie together (hold and sdump, holdb and spin, out and lout) are neighbours.
set NET_ORDER {hold sdump holdb spin sload late late_sink dump pd out lout in d drive gate comp pload \
    pbias nbias nbf vss vdd pbf}

proc ordered {nets} {
    global NET_ORDER
    set known [lsort -command {apply {{a b} {
        global NET_ORDER
        expr {[lsearch $NET_ORDER $a] - [lsearch $NET_ORDER $b]}
    }}} [lmap net $nets {expr {$net in $NET_ORDER ? $net : [continue]}}]]
    return [concat [lmap net $nets {expr {$net in $NET_ORDER ? [continue] : $net}}] $known]
}

# holdb reaches the delay pfet's minimum gate on a met3 riser long enough to break the kit's
# antenna ratio before met4 joins its driver, so its risers hop through met4 beside the gate.
set ANTENNA_HOPS {holdb}

proc channel {base} {
    global links row tracks ANTENNA_HOPS
    set nets {}
    foreach link [dict get $links $row] {
        if {[lindex $link 0] ni $nets} {
            lappend nets [lindex $link 0]
        }
    }
    set nets [ordered $nets]
    set k 0
    foreach net $nets {
        set y [expr {$base + 0.5 + $k}]
        set reach [dict create]
        set upper [dict create]
        foreach link [dict get $links $row] {
            lassign $link name x low level
            if {$name ne $net} continue
            if {$level == 1} {
                via_stack $x $low 1 3
            } elseif {$level == 2} {
                rect via2 [expr {$x - 0.14}] [expr {$low - 0.14}] [expr {$x + 0.14}] [expr {$low + 0.14}]
            }
            if {![dict exists $reach $x] || [dict get $reach $x] > $low} {
                dict set reach $x $low
            }
            if {![dict exists $upper $x] || [dict get $upper $x] < $low} {
                dict set upper $x $low
            }
        }
        dict for {x low} $reach {
            set from [expr {$low - 0.35}]
            if {$net in $ANTENNA_HOPS} {
                set hop [expr {[dict get $upper $x] + 0.6}]
                vwire m3 $x $from [expr {$hop + 0.25}] 0.4
                vwire m4 $x [expr {$hop - 0.25}] [expr {$hop + 1.45}] 0.5
                foreach cut [list $hop [expr {$hop + 1.2}]] {
                    rect via3 [expr {$x - 0.16}] [expr {$cut - 0.16}] [expr {$x + 0.16}] [expr {$cut + 0.16}]
                }
                set from [expr {$hop + 0.95}]
            }
            vwire m3 $x $from [expr {$y + 0.25}] 0.4
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        dict set tracks $row $net [list $y [dict keys $reach]]
        incr k
    }
    return [expr {$base + 0.5 + $k}]
}

proc riser_nets {ports external} {
    global tracks
    set count [dict create]
    dict for {name nets} $tracks {
        dict for {net track} $nets {
            dict incr count $net
        }
    }
    set result $ports
    dict for {net rows} $count {
        if {($rows > 1 || $net in $external) && $net ni $result} {
            lappend result $net
        }
    }
    return [ordered $result]
}

proc draw_tracks {riser} {
    global tracks
    dict for {name nets} $tracks {
        dict for {net track} $nets {
            lassign $track y xs
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {[dict exists $riser $net]} {
                set x2 [dict get $riser $net]
                rect via3 [expr {$x2 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
            } elseif {[llength $xs] < 2} {
                error "$net has a single connection in row $name"
            }
            hwire m4 [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y 0.5
        }
    }
}

# Metal2 from a metal1 point to a riser.
proc to_riser {riser net x y} {
    global riser_reach
    set xr [dict get $riser $net]
    via_stack $x $y 1 2
    hwire m2 [expr {min($x, $xr) - 0.2}] [expr {max($x, $xr) + 0.2}] $y 0.4
    rect via2 [expr {$xr - 0.14}] [expr {$y - 0.14}] [expr {$xr + 0.14}] [expr {$y + 0.14}]
    dict lappend riser_reach $net $y
}

draw_cell follower_core {
    set links [dict create]
    set tracks [dict create]
    set riser_reach [dict create]

    # SIZES
    set sink [unit Xmsink Xmpsink]
    set source [unit Xmsource]
    set load [unit Xmload Xmpdiode]
    set load_half [expr {[device_param $devices Xmload nf] / 2}]
    foreach name {Xmsink Xmpsink} {
        if {[gate_of $name] ne "nbf"} {
            error "$name: the sink row shares one gate"
        }
    }

    # ROW A, SINKS AND SMALL SWITCHES
    set row A
    set box [group psub [list \
        [dummy $sink vss left] \
        [part $sink [chain [fingers Xmsink] [fingers Xmpsink]] nbf] \
        [dummy $sink vss right]] 0 0]
    set misc {}
    foreach name {Xmdiode Xmclamp Xminvn Xbp Xdp Xdlyn Xdlys Xcdly} {
        lappend misc [part [unit $name] [fingers $name] [gate_of $name]]
    }
    set box [group psub $misc [expr {[lindex $box 2] + 2.0}] 0]
    set top_a [lindex $box 3]
    set right [lindex $box 2]
    set base_b [channel [expr {$top_a + 1.0}]]

    # ROW B, ISOLATED P-WELLS
    set row B
    set x 0
    set top_b 0
    foreach {name body} {Xmc in Xmout out Xmchip lout Xmdump dump} {
        set box [group iso [list [part [unit $name] [fingers $name] [gate_of $name] [list $body left]]] \
            $x [expr {$base_b + 1.0}]]
        set x [expr {[lindex $box 2] + 2.5}]
        set top_b [expr {max($top_b, [lindex $box 3])}]
    }
    set box [group iso [list \
        [part [unit Xbn] [fingers Xbn] [gate_of Xbn] {nbf left}] \
        [part [unit Xdn] [fingers Xdn] [gate_of Xdn] {nbf right}]] $x [expr {$base_b + 1.0}]]
    set top_b [expr {max($top_b, [lindex $box 3])}]
    set right [expr {max($right, [lindex $box 2])}]
    set base_c [channel [expr {$top_b + 1.0}]]

    # ROW C, SOURCES, AMPLIFIER AND COMPENSATION
    set row C
    set y [expr {$base_c + 1.0}]
    set box [group nwell [list \
        [dummy $source vdd left] \
        [part $source [fingers Xmsource] [gate_of Xmsource]] \
        [dummy $source vdd right]] 0 $y]
    set top_c [lindex $box 3]
    set box [group nwell [list \
        [part [unit Xminvp] [fingers Xminvp] [gate_of Xminvp]] \
        [part [unit Xdlyp] [fingers Xdlyp] [gate_of Xdlyp]]] [expr {[lindex $box 2] + 2.0}] $y]
    set box [group nwell [list \
        [dummy $load vdd left] \
        [part $load [chain [fingers Xmload $load_half] [fingers Xmpdiode] [fingers Xmload $load_half]] pload] \
        [dummy $load vdd right]] [expr {[lindex $box 2] + 2.0}] $y]
    set top_c [expr {max($top_c, [lindex $box 3])}]
    set box [group psub [list [part [unit Xma] [fingers Xma] [gate_of Xma]]] [expr {[lindex $box 2] + 2.0}] $y]

    # Rz between dummies; drive at its top, comp at its bottom
    set rz_length [device_param $devices Xrz l]
    set rz [res_columns [list [res_cell Xrz]] [expr {[lindex $box 2] + 2.0}] $y $rz_length]
    lassign [dict get $rz ring] x1 y1 x2 y2
    set rz_x [lindex [dict get $rz columns] 0]
    link vss [expr {$x1 + 0.3}] [expr {$y2 - 0.3}] 1
    link drive $rz_x [dict get $rz top] 1
    set top_c [expr {max($top_c, $y2)}]

    # Cc beside Rz, its top plate on comp
    set cc_w [device_param $devices Xcc w]
    set cc_l [device_param $devices Xcc l]
    set cc_cell [generate sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_l]
    set cc_hx [expr {($cc_w + 1.86) / 2.0}]
    set cc_x [expr {$x2 + 3.0 + $cc_hx}]
    set cc_y [expr {$y + $cc_l / 2.0 + 1.0}]
    place $cc_cell $cc_x $cc_y
    set plate_x [expr {$cc_x - $cc_hx + 0.2 + $cc_w / 2.0}]
    set bottom_x [expr {$cc_x - $cc_hx + 0.2 + $cc_w + 0.65}]
    vwire m3 $bottom_x $cc_y [expr {$cc_y + $cc_l / 2.0}] 0.6
    link vss $bottom_x $cc_y 3
    set comp_y [dict get $rz bottom]
    via_stack $rz_x $comp_y 1 4
    hwire m4 [expr {$rz_x - 0.3}] $plate_x $comp_y 1.0
    vwire m4 $plate_x $comp_y $cc_y 1.0
    set top_c [expr {max($top_c, $cc_y + $cc_l / 2.0 + 1.0)}]
    set right [expr {max($right, $cc_x + $cc_hx)}]
    set base_d [channel [expr {$top_c + 1.0}]]

    # ROW D, LINE FILTER CAPACITORS
    set row D
    set y [expr {$base_d + 1.0}]
    set box [group psub [list \
        [part [unit Xcn0] [fingers Xcn0] [gate_of Xcn0] {vss left}] \
        [part [unit Xcn1] [fingers Xcn1] [gate_of Xcn1] {vss right}]] 0 $y]
    set top_d [lindex $box 3]
    set box [group nwell [list \
        [part [unit Xcp0] [fingers Xcp0] [gate_of Xcp0] {vdd left}] \
        [part [unit Xcp1] [fingers Xcp1] [gate_of Xcp1]] \
        [part [unit Xcp2] [fingers Xcp2] [gate_of Xcp2]] \
        [part [unit Xcp3] [fingers Xcp3] [gate_of Xcp3] {vdd right}]] [expr {[lindex $box 2] + 2.0}] $y]
    set top_d [expr {max($top_d, [lindex $box 3])}]
    set top [expr {[channel [expr {$top_d + 1.0}]] + 2.0}]

    # RISERS
    set ports {in out lout hold holdb spin sdump sload pd nbias pbias vdd vss drive gate}
    set nets [riser_nets $ports {nbf pbf}]
    set riser [dict create]
    set k 0
    foreach net $nets {
        dict set riser $net [expr {$right + 3.0 + $k * 1.0}]
        incr k
    }
    draw_tracks $riser

    # LINE FILTER RESISTORS
    # D Rn0 Rp0 Rp1 Rp2 Rp3 Rp4 D; the pbias chain alternates its jumpers top and bottom.
    set filters {Xrnbn0 Xrpbn0 Xrpbn1 Xrpbn2 Xrpbn3 Xrpbn4}
    set length [device_param $devices Xrnbn0 l]
    foreach name $filters {
        if {[device_param $devices $name l] != $length} {
            error "$name: the filter units share one length"
        }
    }
    set cells [lmap name $filters {res_cell $name}]
    set block [res_columns $cells [expr {$right + 3.0 + $k * 1.0 + 2.0}] 0.0 $length]
    lassign [dict get $block columns] rn rp0 rp1 rp2 rp3 rp4
    set upper [dict get $block top]
    set lower [dict get $block bottom]
    jumper $rp0 $rp1 $upper
    jumper $rp1 $rp2 $lower
    jumper $rp2 $rp3 $upper
    jumper $rp3 $rp4 $lower
    to_riser $riser nbias $rn [expr {$lower - 0.5}]
    to_riser $riser pbias $rp0 [expr {$lower + 0.5}]
    to_riser $riser nbf $rn [expr {$upper + 0.5}]
    to_riser $riser pbf $rp4 [expr {$upper - 0.5}]
    lassign [dict get $block ring] x1 y1 x2 y2
    to_riser $riser vss [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2.0}]
    set top [expr {max($top, $y2 + 2.0)}]

    # Risers span their tracks and joins; ports reach the top edge.
    foreach net $nets {
        set ys [expr {[dict exists $riser_reach $net] ? [dict get $riser_reach $net] : {}}]
        dict for {name row_tracks} $tracks {
            if {[dict exists $row_tracks $net]} {
                lappend ys [lindex [dict get $row_tracks $net] 0]
            }
        }
        if {$net in $ports} {
            lappend ys $top
        }
        set xr [dict get $riser $net]
        vwire m3 $xr [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.4
    }

    # PORTS
    foreach net $ports {
        set xr [dict get $riser $net]
        pin $net m3 [expr {$xr - 0.2}] [expr {$top - 1.0}] [expr {$xr + 0.2}] [expr {$top + 0.3}]
    }
}
