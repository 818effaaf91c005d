# Replica mirror
load tsense_mirror
snap internal

# Set the sizes (um)
set unit_w 4
set unit_l 16
set reset_w 0.42
set reset_l 4

# Convert um to internal units (5 nm)
proc grid {value} {
    return [expr {round($value * 200)}]
}

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Label a port on a rectangle given in um
proc pin {name layer index x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Place a thick-oxide PMOS with its guard ring's lower left corner on a point, gate contacted below
proc place {name x y w l args} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name w $w l $l nf 1 topc 0 {*}$args
}

# Set the generator's offsets from the ring's lower left corner
# A ring is the gate length plus 1.63 um wide and the width plus 1.67 um high. The source
# diffusion's centre lies 0.67 um in, the drain's 0.96 um past the gate length.
set diff_bottom 1.015
set gate_bottom 0.58
set gate_top 0.81
proc source_x {x} {
    return [expr {$x + 0.67}]
}
proc drain_x {x l} {
    return [expr {$x + $l + 0.96}]
}

# Set the row
# D A B A D, each unit in its own ring, and every ring side shared with the next unit.
set ring_w [expr {$unit_l + 1.63}]
set diff_top [expr {$diff_bottom + $unit_w}]
set units {xmda xmia xmo xmib xmdb}
set index 0
foreach name $units {
    set unit_x($name) [expr {$index * $ring_w}]
    incr index
}

# Place the units in one n-well, all in the same orientation
foreach name $units {
    place $name $unit_x($name) 0 $unit_w $unit_l
}

# Tie every left diffusion to the ring, the source of each active unit
foreach name $units {
    set x $unit_x($name)
    rect locali [expr {$x + 0.07}] $diff_bottom [expr {$x + 0.7}] $diff_top
}

# Tie the dummies' right diffusions and gates to the ring
foreach name {xmda xmdb} {
    set x $unit_x($name)
    set middle [expr {$x + $ring_w / 2.0}]
    rect locali [expr {$x + $unit_l + 0.93}] $diff_bottom [expr {$x + $ring_w - 0.07}] $diff_top
    rect locali [expr {$middle - 0.3}] 0 [expr {$middle + 0.3}] [expr {$gate_bottom + 0.12}]
}

# Join the active gates along the bottom
set gate_left [expr {$unit_x(xmia) + 0.835}]
set gate_right [expr {$unit_x(xmib) + $unit_l + 0.795}]
rect metal1 $gate_left $gate_bottom $gate_right $gate_top

# Tie each input unit's drain to its gate at the corner
foreach name {xmia xmib} {
    set x [drain_x $unit_x($name) $unit_l]
    rect metal1 [expr {$x - 0.5}] $gate_bottom [expr {$x + 0.115}] [expr {$diff_bottom + 0.3}]
}

# Place the reset switch below the output unit, its ring top on the row's ring
# Its top side carries no contacts, because the row's ring contacts that side on another pitch.
set reset_ring_w [expr {$reset_l + 1.63}]
set reset_ring_h [expr {$reset_w + 1.67}]
set reset_x [expr {$unit_x(xmo) + ($ring_w - $reset_ring_w) / 2.0}]
set reset_y [expr {-$reset_ring_h}]
place xmr $reset_x $reset_y $reset_w $reset_l gtc 0

# Tie the reset source to the ring
set reset_bottom [expr {$reset_y + $diff_bottom}]
set reset_top [expr {$reset_bottom + $reset_w}]
rect locali [expr {$reset_x + 0.07}] $reset_bottom [expr {$reset_x + 0.7}] $reset_top

# Run the reset drain straight up to the gate line
set reset_drain_x [drain_x $reset_x $reset_l]
rect metal1 [expr {$reset_drain_x - 0.115}] $reset_bottom [expr {$reset_drain_x + 0.115}] $gate_top

# Label the ports in the schematic's order
set sense_x [drain_x $unit_x(xmo) $unit_l]
set vdd_x [source_x $unit_x(xmo)]
set reset_gate_y [expr {$reset_y + $gate_bottom}]
pin mirror metal1 1 $gate_left $gate_bottom [expr {$gate_left + 2.0}] $gate_top
pin sense metal1 2 [expr {$sense_x - 0.115}] $diff_bottom [expr {$sense_x + 0.115}] $diff_top
pin rst_n metal1 3 [expr {$reset_x + 0.835}] $reset_gate_y [expr {$reset_x + $reset_l + 0.795}] [expr {$reset_gate_y + 0.23}]
pin vdd metal1 4 [expr {$vdd_x - 0.115}] $diff_bottom [expr {$vdd_x + 0.115}] $diff_top

# Write the cell
gds write ../tsense_mirror.gds
quit -noprompt
