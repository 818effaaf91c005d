# Precharge switch
load tsense_precharge
snap internal

# Set the size (um)
set switch_w 1.2
set switch_l 1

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

# Place the thick-oxide PMOS in its guarded n-well
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 xmp w $switch_w l $switch_l nf 1

# Tie the source to the well ring
set diff_bottom 1.01
set diff_top [expr {$diff_bottom + $switch_w}]
rect locali 0.07 $diff_bottom 0.7 $diff_top

# Label the ports in the schematic's order
set drain_x [expr {$switch_l + 0.845}]
set gate_y [expr {$diff_top + 0.205}]
pin sense metal1 1 $drain_x $diff_bottom [expr {$drain_x + 0.23}] $diff_top
pin pre_n metal1 2 0.835 $gate_y [expr {$switch_l + 0.795}] [expr {$gate_y + 0.23}]
pin vdd metal1 3 0.555 $diff_bottom 0.785 $diff_top

# Write the cell
gds write ../tsense_precharge.gds
quit -noprompt
