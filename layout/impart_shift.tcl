source layout/lib.tcl

read_cells {build/gds/amp.gds build/gds/network.gds build/gds/follower_core.gds build/gds/bias.gds
    build/sequencer/sequencer.gds}

# CELL PINS
# Each in its own cell's coordinates, read from the cells' labels. The network's inner nets are
# reached by stacks at points where every metal above the pin is clear of other nets.
set follower_pin [dict create hold 133.62 sdump 134.62 holdb 135.62 spin 136.62 sload 137.62 pd 140.62 \
    out 141.62 lout 142.62 in 143.62 drive 145.62 gate 146.62 pbias 148.62 nbias 149.62 vss 151.62 \
    vdd 152.62]
set follower_top 160.88
set follower_right 166.105
set bias_pin [dict create ibias 80.9 en 82.2 pd 83.5 g2 84.8 xq 86.1 nbias 87.4 pbias 88.7 \
    feed 90.0 vdd 91.3 vss 92.6]
set bias_top 385.065
set network_stack [dict create x {256.0 80.035 2} xq {251.085 64.3 2} vo {309.125 85.0 3} \
    cf1 {246.055 60.0 3} cf2 {327.995 70.0 3}]
set network_trim [dict create t0 288.425 t1 289.925 t2 291.425 t3 292.925]
set network_vdd 294.425
set network_ring 0.5
set network_left 15.73
set network_right 552.52
set network_top 126.705

# sequencer, from its flow: die, pins on met2 at the bottom and top edges, met5 straps
set sequencer_size 50.0
set sequencer_pin [dict create clk 5.29 rst_n 15.41 wake 25.53 ready 35.65 en 20.47 hold 30.59]
set sequencer_strap [dict create VDD 32.64 VSS 19.04]
set sequencer_strap_left 4.6

# FLOORPLAN
# The network lies along the top edge, the amplifier under its middle. The bias block sits under
# the amplifier between the two followers, so that the feed into X stays short and the followers'
# wiring is mirrored about the middle of cf1 and cf2. A channel between the cells' top edges and
# the network holds every joining wire. The outputs leave through the two gaps beside the bias block
# to the bottom edge. The sequencer takes the bottom-left corner, 350 um from the core, with its
# clock pin beside it.
set margin 10.0
set dx [expr {$margin - $network_left}]

proc network_x {net} {
    global dx network_stack
    return [expr {$dx + [lindex [dict get $network_stack $net] 0]}]
}

set middle [expr {([network_x cf1] + [network_x cf2]) / 2.0}]
set bias_x [expr {$middle - 51.2}]
set bias_y 11.75                ;# the block's lower edge 12 um above the macro's
set top [expr {$bias_y + $bias_top}]
set follower_y [expr {$top - $follower_top}]
set follower1_x [expr {$bias_x - 1.0 - 10.0 - $follower_right}]
set follower2_x [expr {2 * $middle - $follower1_x}]
set gap1 [expr {$bias_x - 1.0 - 5.0}]
set gap2 [expr {2 * $middle - $gap1}]
set amp_x [network_x x]
set amp_y [expr {$top + 47.23}]
set network_y [expr {$top + 56.125}]
set width [expr {$network_right + $dx + $margin}]
set height [expr {$network_y + $network_top + $margin}]
set sequencer_x 14.0
set sequencer_y 12.0

proc follower1 {net} {
    global follower1_x follower_pin
    return [expr {$follower1_x + [dict get $follower_pin $net]}]
}

proc follower2 {net} {
    global follower2_x follower_pin
    return [expr {$follower2_x - [dict get $follower_pin $net]}]
}

proc bias {net} {
    global bias_x bias_pin
    return [expr {$bias_x + [dict get $bias_pin $net]}]
}

proc sequencer {net} {
    global sequencer_x sequencer_pin
    return [expr {$sequencer_x + [dict get $sequencer_pin $net]}]
}

# CHANNEL
# Supply straps lie next to the cells' top edges, then one row a net, then the row of X, cf1 and
# cf2 between two vss shields.
set row_y [dict create vss 4.0 vdd 11.0 hold 16.0 en 17.5 pd 19.0 nbias 20.5 pbias 22.0 \
    t0 23.5 t1 25.0 t2 26.5 t3 28.0 ibias 29.5 out 31.0 g2 32.5 xq 34.0 shield_low 35.75 \
    signal 37.75 shield_high 39.75 vo 50.06]

proc row {name} {
    global top row_y
    return [expr {$top + [dict get $row_y $name]}]
}

# WIRING
proc track {x1 x2 y} {
    hwire m4 $x1 $x2 $y 0.5
}

proc riser {x y1 y2} {
    vwire m3 $x $y1 $y2 0.4
}

proc drop {x y1 y2} {
    vwire m5 $x $y1 $y2 1.6
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# met1 to met3, the cuts inside pads that give every enclosure its margin
proc via12_at {x y} {
    square m1 $x $y 0.6
    square m2 $x $y 0.6
    square via1 $x $y 0.26
    square via2 $x $y 0.4
    square m3 $x $y 0.6
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via4_at {x y} {
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# A cell's pin stub on met3 carried up (or down) to its row, where a via3 meets the row's track.
proc to_row {x from name} {
    set y [row $name]
    riser $x $from $y
    via3_at $x $y
}

# Two neighbouring follower pins joined on met3 above each follower; a pin between them would be
# shorted by the strap.
proc follower_strap {a b} {
    global follower_pin top
    set u [dict get $follower_pin $a]
    set v [dict get $follower_pin $b]
    dict for {net w} $follower_pin {
        if {$w > min($u, $v) && $w < max($u, $v)} {
            error "follower pin $net lies between $a and $b"
        }
    }
    foreach xa [list [follower1 $a] [follower2 $a]] xb [list [follower1 $b] [follower2 $b]] {
        hwire m3 [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] [expr {$top + 0.5}] 0.4
        foreach x [list $xa $xb] {
            riser $x [expr {$top - 0.6}] [expr {$top + 0.7}]
        }
    }
}

# Stack from a pin on met2 or met3 up to met5.
proc up_to_m5 {x y level} {
    if {$level <= 2} {
        square via2 $x $y 0.4
        square m3 $x $y 0.5
    }
    via3_at $x $y
    via4_at $x $y
}

proc macro_pin {name class use layer x1 y1 x2 y2} {
    pin $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

draw_cell impart_shift {
    # CELLS
    place network $dx $network_y
    place amp $amp_x $amp_y
    place follower_core $follower1_x $follower_y
    place follower_core $follower2_x $follower_y h
    place bias $bias_x $bias_y
    place sequencer $sequencer_x $sequencer_y

    # SUPPLY STRAPS
    # 6 um of met4 each, fed from the left edge; the macro draws about 1.1 mA.
    foreach net {vss vdd} {
        hwire m4 0 $width [row $net] 6.0
    }
    foreach net {vdd vss} {
        foreach x [list [follower1 $net] [follower2 $net] [bias $net]] {
            to_row $x [expr {$top - 0.6}] $net
        }
    }

    # network: vdd from its bottom pin, vss from its tap ring at both ends
    set y0 [expr {$network_y + 1.6}]
    to_row [expr {$dx + $network_vdd}] $y0 vdd
    foreach u {30.0 540.0} {
        set x [expr {$dx + $u}]
        set y [expr {$network_y + $network_ring}]
        via12_at $x $y
        up_to_m5 $x $y 3
        drop $x [row vss] $y
        via4_at $x [row vss]
    }

    # amplifier: vdd and vss rails through stacks beside its pins
    set x [expr {$amp_x - 7.0}]
    set y [expr {$amp_y - 4.265}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    to_row $x $y vdd
    set x [expr {$amp_x - 20.0}]
    rect m1 [expr {$x - 0.3}] [expr {$amp_y - 6.4}] [expr {$x + 0.3}] [expr {$amp_y - 5.0}]
    via12_at $x [expr {$amp_y - 6.1}]
    to_row $x [expr {$amp_y - 6.1}] vss

    # sequencer: met5 lines down the left edge into the ends of its straps
    foreach net {vdd vss} strap {VDD VSS} offset {3.0 7.0} {
        set x [expr {$sequencer_x - $offset}]
        set y [expr {$sequencer_y + [dict get $sequencer_strap $strap]}]
        via4_at $x [row $net]
        drop $x $y [row $net]
        hwire m5 [expr {$x - 0.8}] [expr {$sequencer_x + $sequencer_strap_left + 1.0}] $y 1.6
    }

    # FOLLOWER LOOPS AND TIES
    # The on-chip load switch is tied off, its output joins the pin, and the pin and dump switches
    # take holdb and hold. Each pair is strapped on met3 just above the cell.
    foreach {a b} {drive gate hold sdump holdb spin out lout} {
        follower_strap $a $b
    }
    foreach x [list [follower1 sload] [follower2 sload]] {
        to_row $x [expr {$top - 0.6}] vss
    }

    # BIAS LINES AND HOLD
    foreach net {pd nbias pbias} {
        track [follower1 $net] [follower2 $net] [row $net]
        foreach x [list [follower1 $net] [bias $net] [follower2 $net]] {
            to_row $x [expr {$top - 0.6}] $net
        }
    }
    set hold_x [sequencer hold]
    set en_x [sequencer en]
    # The flow's pins are on met2's pin layer only, so each wire overlaps the routed met2 below it.
    set y [expr {$sequencer_y + $sequencer_size + 0.5}]
    foreach x [list $hold_x $en_x] {
        vwire m2 $x [expr {$y - 1.5}] [expr {$y + 0.3}] 0.3
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    track $hold_x [follower2 hold] [row hold]
    to_row $hold_x $y hold
    foreach x [list [follower1 hold] [follower2 hold]] {
        to_row $x [expr {$top - 0.6}] hold
    }
    track $en_x [bias en] [row en]
    to_row $en_x $y en
    to_row [bias en] [expr {$top - 0.6}] en

    # TRIM AND REFERENCE, TO THE LEFT EDGE
    foreach net {t0 t1 t2 t3} {
        set x [expr {$dx + [dict get $network_trim $net]}]
        track 0 $x [row $net]
        to_row $x $y0 $net
    }
    track 0 [bias ibias] [row ibias]
    to_row [bias ibias] [expr {$top - 0.6}] ibias

    # OUTPUTS
    # Mirror images: up to the output row, across to the gap beside the bias block, down to the
    # bottom edge on met3.
    foreach x [list [follower1 out] [follower2 out]] gap [list $gap1 $gap2] {
        to_row $x [expr {$top - 0.6}] out
        track $x $gap [row out]
        to_row $gap 0 out
    }

    # G2 AND XQ
    set x [expr {$amp_x - 12.815}]
    vwire m2 $x [expr {$amp_y - 6.4}] [expr {$amp_y - 5.0}] 0.3
    square m2 $x [expr {$amp_y - 6.1}] 0.6
    square via2 $x [expr {$amp_y - 6.1}] 0.4
    square m3 $x [expr {$amp_y - 6.1}] 0.6
    to_row $x [expr {$amp_y - 6.1}] g2
    track $x [bias g2] [row g2]
    to_row [bias g2] [expr {$top - 0.6}] g2

    lassign [dict get $network_stack xq] u v level
    set x [expr {$dx + $u}]
    up_to_m5 $x [expr {$network_y + $v}] $level
    drop $x [row xq] [expr {$network_y + $v}]
    via4_at $x [row xq]
    track $x [bias xq] [row xq]
    to_row [bias xq] [expr {$top - 0.6}] xq

    # X, CF1 AND CF2
    # One row between vss shields; X and the two follower inputs come down from the network on met5.
    # The shields' vss risers stand over a column where no follower pin rises.
    set shield1 [expr {[follower1 pd] - 2.0}]
    set shield2 [expr {2 * $middle - $shield1}]
    foreach name {shield_low shield_high} {
        track [expr {$shield1 - 0.5}] [expr {$shield2 + 0.5}] [row $name]
    }
    foreach x [list $shield1 $shield2] {
        riser $x [row vss] [row shield_high]
        foreach name {vss shield_low shield_high} {
            via3_at $x [row $name]
        }
    }
    foreach net {x cf1 cf2} {
        lassign [dict get $network_stack $net] u v level
        set x [expr {$dx + $u}]
        set y [expr {$network_y + $v}]
        up_to_m5 $x $y $level
        drop $x [row signal] $y
        via4_at $x [row signal]
    }
    track [follower1 in] [network_x cf1] [row signal]
    to_row [follower1 in] [expr {$top - 0.6}] signal
    track [follower2 in] [network_x cf2] [row signal]
    to_row [follower2 in] [expr {$top - 0.6}] signal
    track [network_x x] [bias feed] [row signal]
    to_row [bias feed] [expr {$top - 0.6}] signal

    # X into the amplifier's top stub, and on up to the iin pin
    set y [expr {$amp_y + 5.9}]
    vwire m2 $amp_x [expr {$amp_y + 5.0}] [expr {$amp_y + 6.2}] 0.3
    rect m2 [expr {$amp_x - 0.3}] [expr {$y - 0.3}] [expr {$amp_x + 0.3}] [expr {$y + 0.3}]
    up_to_m5 $amp_x $y 2
    drop $amp_x [expr {$network_y + 80.035}] $height

    # VO
    set x [expr {$amp_x + 10.0}]
    set y [expr {$amp_y + 2.83}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.22}] [expr {$y - 0.16}] [expr {$x + 0.22}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    via3_at $x $y
    lassign [dict get $network_stack vo] u v level
    set x_drop [expr {$dx + $u}]
    up_to_m5 $x_drop [expr {$network_y + $v}] $level
    drop $x_drop [row vo] [expr {$network_y + $v}]
    via4_at $x_drop [row vo]
    track $x $x_drop [row vo]

    # SEQUENCER INPUTS AND READY
    foreach net {clk rst_n wake ready} {
        vwire m2 [sequencer $net] 0 [expr {$sequencer_y + 1.0}] 0.28
    }

    # PINS
    # In the order of the schematic's ports.
    macro_pin iin input analog m5 [expr {$amp_x - 0.8}] [expr {$height - 1.6}] [expr {$amp_x + 0.8}] $height
    foreach net {iap1 iap2} gap [list $gap1 $gap2] {
        macro_pin $net output analog m3 [expr {$gap - 0.2}] 0 [expr {$gap + 0.2}] 1.0
    }
    macro_pin ibias input analog m4 0 [expr {[row ibias] - 0.25}] 1.0 [expr {[row ibias] + 0.25}]
    foreach net {t0 t1 t2 t3} {
        macro_pin $net input signal m4 0 [expr {[row $net] - 0.25}] 1.0 [expr {[row $net] + 0.25}]
    }
    foreach net {clk rst_n wake ready} class {input input input output} use {clock signal signal signal} {
        set x [sequencer $net]
        macro_pin $net $class $use m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0
    }
    foreach net {vdd vss} use {power ground} {
        macro_pin $net inout $use m4 0 [expr {[row $net] - 3.0}] 2.0 [expr {[row $net] + 3.0}]
    }

    property FIXED_BBOX "0 0 [grid $width] [grid $height]"
} 1
