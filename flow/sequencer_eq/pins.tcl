# FIXED PINS
# The equalizer's top layout wires to these pins by their coordinates, so every pin is placed here,
# centred on a met2 track (x = 0.23 + 0.46 k) and fully inside the die. The inputs and ready face
# the bottom edge, as in the shifter's sequencer, and the block controls face the top.
set pin_size {0.28 1.0}
set bottom 0.5
set top [expr {[lindex $::env(DIE_AREA) 3] - 0.5}]

foreach {name x y} [list \
    clk   5.29  $bottom \
    rst_n 15.41 $bottom \
    wake  25.53 $bottom \
    ready 35.65 $bottom \
    order 44.85 $bottom \
    en1   5.29  $top \
    en2   10.35 $top \
    hold  15.41 $top \
    pin1  20.47 $top \
    dump1 25.53 $top \
    load1 30.59 $top \
    pin2  35.65 $top \
    dump2 40.71 $top] {
  place_pin -pin_name $name -layer met2 -location [list $x $y] -pin_size $pin_size
}
