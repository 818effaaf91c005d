# Precharge switch
load tsense_precharge
snap internal

# Set the size (um)
set switch_w 1.2
set switch_l 10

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

# Drop a diffusion's metal1 onto metal2
proc drop {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Set the ring pitch and the diffusion levels
# The twin shares the switch's right ring side, so both sit in one n-well with the same
# contact pitch on the shared side.
set ring_w [expr {$switch_l + 1.63}]
set twin_x $ring_w
set diff_bottom 1.01
set diff_top [expr {$diff_bottom + $switch_w}]
set diff_mid [expr {$diff_bottom + $switch_w / 2.0}]
set source_x 0.67
set drain_x [expr {$switch_l + 0.96}]

# Place the switch and its twin in the same orientation
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 xmp w $switch_w l $switch_l nf 1
box [grid $twin_x] 0 [grid $twin_x] 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 xmpt w $switch_w l $switch_l nf 1

# Tie the switch's source to the well ring
rect locali 0.07 $diff_bottom 0.7 $diff_top

# Tie the twin's gate to the ring below it
set twin_mid [expr {$twin_x + $ring_w / 2.0}]
rect locali [expr {$twin_mid - 0.3}] 0 [expr {$twin_mid + 0.3}] 0.7

# Drop each of the twin's diffusions onto its own metal2 pad
set twin_left [expr {$twin_x + $source_x}]
set twin_right [expr {$twin_x + $drain_x}]
foreach x [list $twin_left $twin_right] {
    drop $x $diff_mid
    rect metal2 [expr {$x - 0.13}] [expr {$diff_mid - 0.3}] [expr {$x + 0.13}] [expr {$diff_mid + 0.3}]
}

# Label the ports in the schematic's order
set gate_y [expr {$diff_top + 0.205}]
pin sense metal1 1 [expr {$drain_x - 0.115}] $diff_bottom [expr {$drain_x + 0.115}] $diff_top
pin pre_n metal1 2 0.835 $gate_y [expr {$switch_l + 0.795}] [expr {$gate_y + 0.23}]
pin mirror metal2 3 [expr {$twin_right - 0.13}] [expr {$diff_mid - 0.3}] [expr {$twin_right + 0.13}] [expr {$diff_mid + 0.3}]
pin twin metal2 4 [expr {$twin_left - 0.13}] [expr {$diff_mid - 0.3}] [expr {$twin_left + 0.13}] [expr {$diff_mid + 0.3}]
pin vdd metal1 5 0.555 $diff_bottom 0.785 $diff_top

# Write the cell
gds write ../tsense_precharge.gds
quit -noprompt
