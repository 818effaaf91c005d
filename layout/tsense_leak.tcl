# Leakage device
load tsense_leak
snap internal

# Set the sizes (um)
set finger_w 2.5
set finger_l 0.5
set cold_fingers 24
set cap_w 20
set cap_l 20
set twin_w 1.43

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

# Lay out the finger row
# M1 is the pair of fingers on the middle drain, with the cold-range fingers on both sides in the
# same diffusion, so every finger sees the same surroundings. Sources are the even diffusions.
set fingers [expr {$cold_fingers + 2}]
set pitch [expr {$finger_l + 0.29}]
set sense_index [expr {2 * ($cold_fingers / 4) + 1}]
set last_drain [expr {$fingers % 2 ? $fingers : $fingers - 1}]
set row_top [expr {$finger_w + 1.26}]
set diff_bottom 0.785
set diff_top [expr {$diff_bottom + $finger_w}]

# Stack the twin on the row's top ring side
set twin_diff_bottom [expr {$row_top + 0.475}]
set twin_diff_top [expr {$twin_diff_bottom + $twin_w}]
set twin_top [expr {$row_top + $twin_w + 1.26}]

# Centre M1's drain under the top plate
# The capacitor must stand 1.2 um clear of the metal3 on M1's drain (capm.2b, capm.11).
set lift_y [expr {$diff_top - 0.55}]
set cap_x 0
set cap_y [expr {max($twin_top + 0.4, $lift_y + 0.3 + 1.2)}]
set sense_x [expr {$cap_x + 0.2 + $cap_w / 2.0}]
set row_x [expr {$sense_x - 0.57 - $sense_index * $pitch}]

# Locate a diffusion's centre by its index
proc stripe {index} {
    return [expr {$::row_x + 0.57 + $index * $::pitch}]
}

# Place the fingers, gates contacted along the bottom only
box [grid $row_x] 0 [grid $row_x] 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm w $finger_w l $finger_l nf $fingers topc 0

# Join the gates
set gate_left [expr {$row_x + 0.735}]
set gate_right [expr {$row_x + 0.695 + $finger_l + ($fingers - 1) * $pitch}]
rect metal1 $gate_left 0.395 $gate_right 0.625

# Tie every source to the top of the guard ring
for {set index 0} {$index <= $fingers} {incr index 2} {
    set x [stripe $index]
    rect locali [expr {$x - 0.085}] [expr {$diff_top - 0.1}] [expr {$x + 0.085}] $row_top
}

# Join the cold-range drains on metal2
set wide_y [expr {$diff_bottom + 0.4}]
for {set index 1} {$index <= $last_drain} {incr index 2} {
    if {$index == $sense_index} continue
    set x [stripe $index]
    rect metal1 [expr {$x - 0.13}] [expr {$wide_y - 0.16}] [expr {$x + 0.13}] [expr {$wide_y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$wide_y - 0.13}] [expr {$x + 0.13}] [expr {$wide_y + 0.13}]
}
set wide_left [expr {[stripe 1] - 0.16}]
set wide_right [expr {[stripe $last_drain] + 0.16}]
rect metal2 $wide_left [expr {$wide_y - 0.15}] $wide_right [expr {$wide_y + 0.15}]

# Lift M1's drain to metal4
rect metal1 [expr {$sense_x - 0.2}] [expr {$lift_y - 0.3}] [expr {$sense_x + 0.2}] [expr {$lift_y + 0.3}]
foreach layer {via1 via2 via3} {
    rect $layer [expr {$sense_x - 0.2}] [expr {$lift_y - 0.2}] [expr {$sense_x + 0.2}] [expr {$lift_y + 0.2}]
}
rect metal3 [expr {$sense_x - 0.25}] [expr {$lift_y - 0.3}] [expr {$sense_x + 0.25}] [expr {$lift_y + 0.3}]

# Place XM1T over M1's drain, gate contacted above
# It is a device of its own in a ring that shares the row's top side, because a gate between a
# mirror diffusion and a vss source in the row would conduct. That side keeps only the row's
# contacts, since the twin's fall on another pitch (licon.2).
set twin_x [expr {$sense_x - 0.57 - $pitch / 2.0}]
box [grid $twin_x] [grid $row_top] [grid $twin_x] [grid $row_top]
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm1t w $twin_w l $finger_l nf 1 botc 0 gbc 0

# Tie the twin's gate to its ring (vss)
rect locali [expr {$sense_x - 0.085}] [expr {$twin_diff_top + 0.1}] [expr {$sense_x + 0.085}] $twin_top

# Locate the twin's diffusions, each left on its own contact metal
set twin_left [expr {$twin_x + 0.57}]
set twin_right [expr {$twin_left + $pitch}]
set mirror_y [expr {$twin_diff_bottom + 0.15}]

# Run sense on metal4 into the top plate
rect metal4 [expr {$sense_x - 0.3}] [expr {$lift_y - 0.3}] [expr {$sense_x + 0.3}] [expr {$cap_y + 1.0}]

# Place the sense capacitor above the row
box [grid $cap_x] [grid $cap_y] [grid $cap_x] [grid $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs w $cap_w l $cap_l

# Label the ports in the schematic's order
pin sense metal4 1 [expr {$sense_x - 0.3}] $row_top [expr {$sense_x + 0.3}] $cap_y
pin gate metal1 2 $gate_left 0.395 [expr {$gate_left + 1.0}] 0.625
set plate_x [expr {$cap_x + $cap_w + 0.5}]
pin plate metal3 3 $plate_x [expr {$cap_y + 1.0}] [expr {$plate_x + 0.5}] [expr {$cap_y + 2.0}]
pin wide metal2 4 $wide_left [expr {$wide_y - 0.15}] [expr {$wide_left + 1.0}] [expr {$wide_y + 0.15}]
pin mirror metal1 5 [expr {$twin_left - 0.115}] [expr {$mirror_y - 0.15}] [expr {$twin_left + 0.115}] [expr {$mirror_y + 0.15}]
pin twin metal1 6 [expr {$twin_right - 0.115}] [expr {$mirror_y - 0.15}] [expr {$twin_right + 0.115}] [expr {$mirror_y + 0.15}]
set x [stripe 0]
pin vss metal1 7 [expr {$x - 0.115}] [expr {$diff_bottom + 0.8}] [expr {$x + 0.115}] [expr {$diff_bottom + 1.4}]

# Write the cell
gds write ../tsense_leak.gds
quit -noprompt
