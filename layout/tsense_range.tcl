# Range switches
load tsense_range
snap internal

# Set the sizes (um)
set switch_w 0.42
set width_n_l 4
set width_p_l 0.5
set hold_l 4
set pull_w 5
set pull_l 1
set pull_fingers 1

# Convert um to internal units (5 nm)
proc grid {value} {
    return [expr {round($value * 200)}]
}

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Paint a square contact centred on a point
proc contact {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop a metal1 shape onto metal2
proc drop {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    contact via1 0.26 $x $y
}

# Paint a metal1 line between two points, 0.23 um wide
proc wire {x1 y1 x2 y2} {
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {min($y1, $y2) - 0.115}] \
        [expr {max($x1, $x2) + 0.115}] [expr {max($y1, $y2) + 0.115}]
}

# Label a port on a rectangle given in um
proc pin {name layer index x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Place a kit device with its guard ring's lower left corner on a point
proc place {type name x y args} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$type $name {*}$args
}

# Locate the generator's diffusions
# The first diffusion's centre lies 0.57 um (thin oxide) or 0.67 um (thick oxide) in from the
# ring's centre line, and the next ones follow every gate length plus 0.29 um.
proc stripe {x l index {offset 0.57}} {
    return [expr {$x + $offset + $index * ($l + 0.29)}]
}

# Set the thick-oxide NMOS column and the PMOS row above it
# The n-well stands 0.825 um clear of the thick-oxide ring's tap (hvi.5).
set hv_h [expr {$switch_w + 1.62}]
set hv_w [expr {1.63 + max($width_n_l, $hold_l)}]
set width_n_y $hv_h
set twin_n_x [expr {-(1.63 + $width_n_l) - 0.05}]
set pmos_y [expr {2 * $hv_h + 0.145 + 0.825 + 0.27}]
set pull_x 2.53
set twin_p_x 7.2
set width_p_x [expr {$twin_p_x + 1.63 + $width_p_l}]
set low_track [expr {2 * $hv_h + 0.4}]
set jog_plate [expr {$low_track + 0.4}]

# Place the NMOS, XMH below XMWN in one guard ring, gates contacted below
place sky130_fd_pr__nfet_g5v0d10v5 xmh 0 0 w $switch_w l $hold_l topc 0
place sky130_fd_pr__nfet_g5v0d10v5 xmwn 0 $width_n_y w $switch_w l $width_n_l topc 0

# Place XMWNT left of XMWN, next to XMWN's sense diffusion
# Its ring's right side overlaps XMWN's left side 0.05 um off, which brings the two hvntm shapes
# apart to 0.7 um (hvntm.2). That side is drawn without contacts, so none land beside XMWN's.
place sky130_fd_pr__nfet_g5v0d10v5 xmwnt $twin_n_x $width_n_y w $switch_w l $width_n_l topc 0 grc 0

# Place the hvt pull-up, gate contacted above
place sky130_fd_pr__pfet_01v8_hvt xmpp $pull_x $pmos_y w $pull_w l $pull_l nf $pull_fingers botc 0

# Place the thick-oxide PMOS right of the NMOS column, gates contacted below
# XMWPT comes first, so that it faces XMWP's sense diffusion across their shared ring side. Its
# n-well stands 0.95 um clear of the NMOS ring's tap, and its hvi 0.765 um from the column's.
place sky130_fd_pr__pfet_g5v0d10v5 xmwpt $twin_p_x 0 w $switch_w l $width_p_l topc 0
place sky130_fd_pr__pfet_g5v0d10v5 xmwp $width_p_x 0 w $switch_w l $width_p_l topc 0

# Set the diffusion levels and columns
set hold_bottom 0.965
set hold_mid [expr {$hold_bottom + $switch_w / 2.0}]
set width_n_bottom [expr {$width_n_y + 0.965}]
set width_n_mid [expr {$width_n_bottom + $switch_w / 2.0}]
set p_bottom [expr {$pmos_y + 0.475}]
set pull_top [expr {$p_bottom + $pull_w}]
set sense_x [stripe 0 $width_n_l 0 0.67]
set wide_n_x [stripe 0 $width_n_l 1 0.67]
set sense_p_x [stripe $width_p_x $width_p_l 0 0.67]
set wide_p_x [stripe $width_p_x $width_p_l 1 0.67]
set hold_source_x [stripe 0 $hold_l 0 0.67]
set hold_drain_x [stripe 0 $hold_l 1 0.67]
set plate_x [stripe $pull_x $pull_l 1]
set side_x [expr {$hv_w - 0.28}]
set twin_n_left [stripe $twin_n_x $width_n_l 0 0.67]
set twin_n_right [stripe $twin_n_x $width_n_l 1 0.67]
set twin_p_left [stripe $twin_p_x $width_p_l 0 0.67]
set twin_p_right [stripe $twin_p_x $width_p_l 1 0.67]

# Run sense and wide up from XMWN
set sense_track [expr {$low_track + 0.57}]
set wide_track 4.0
wire $sense_x $width_n_mid $sense_x $sense_track
wire $wide_n_x $width_n_mid $wide_n_x $wide_track

# Take sense and wide over to XMWP on metal2
set p_diff_mid 1.225
drop $sense_x $sense_track
drop $sense_p_x $sense_track
wire $sense_p_x $p_diff_mid $sense_p_x $sense_track
rect metal2 [expr {$sense_x - 0.16}] [expr {$sense_track - 0.15}] [expr {$sense_p_x + 0.16}] [expr {$sense_track + 0.15}]
drop $wide_n_x $wide_track
drop $wide_p_x $wide_track
wire $wide_p_x $p_diff_mid $wide_p_x $wide_track
rect metal2 [expr {$wide_n_x - 0.16}] [expr {$wide_track - 0.15}] [expr {$wide_p_x + 0.16}] [expr {$wide_track + 0.15}]

# Tie the thick-oxide PMOS ring to the hvt ring on local interconnect, so its n-well sits at vdd
set ring_x [expr {$twin_p_x - 0.085}]
set tie_y [expr {$pmos_y - 0.02}]
rect locali $ring_x 2.0 [expr {$ring_x + 0.17}] [expr {$tie_y + 0.17}]
rect locali 4.9 $tie_y [expr {$ring_x + 0.17}] [expr {$tie_y + 0.17}]

# Run plate from the pull-up drain on the upper track, down the ring's side to the XMH drain
wire $plate_x [expr {$p_bottom + 0.115}] $plate_x $jog_plate
wire $plate_x $jog_plate $side_x $jog_plate
wire $side_x $jog_plate $side_x $hold_mid
wire $side_x $hold_mid $hold_drain_x $hold_mid

# Tie the XMH source to the ring between the NMOS
rect locali [expr {$hold_source_x - 0.085}] [expr {$hold_bottom + $switch_w - 0.1}] [expr {$hold_source_x + 0.085}] $hv_h

# Tie the pull-up sources to the ring below them
for {set index 0} {$index <= $pull_fingers} {incr index 2} {
    set x [stripe $pull_x $pull_l $index]
    rect locali [expr {$x - 0.085}] $pmos_y [expr {$x + 0.085}] [expr {$p_bottom + 0.1}]
}

# Join the pull-up gates
set pull_gate_y [expr {$pull_top + 0.205}]
set pull_gate_left [expr {$pull_x + 0.735}]
set pull_gate_right [expr {$pull_x + 0.695 + $pull_l + ($pull_fingers - 1) * ($pull_l + 0.29)}]
rect metal1 $pull_gate_left $pull_gate_y $pull_gate_right [expr {$pull_gate_y + 0.23}]

# Join each twin's diffusions above its gate
set mirror_n_y [expr {$width_n_bottom + $switch_w + 0.05}]
rect metal1 [expr {$twin_n_left - 0.115}] [expr {$mirror_n_y - 0.15}] [expr {$twin_n_right + 0.115}] [expr {$mirror_n_y + 0.15}]
set mirror_p_y [expr {$p_diff_mid + 0.26}]
rect metal1 [expr {$twin_p_left - 0.13}] [expr {$mirror_p_y - 0.15}] [expr {$twin_p_right + 0.13}] [expr {$mirror_p_y + 0.15}]

# Tie each twin's gate to its ring below
set twin_n_gate_x [expr {$twin_n_x + 0.815 + $width_n_l / 2.0}]
rect locali [expr {$twin_n_gate_x - 0.085}] $width_n_y [expr {$twin_n_gate_x + 0.085}] [expr {$width_n_y + 0.7}]
set twin_p_gate_x [expr {$twin_p_x + 1.065}]
rect locali [expr {$twin_p_gate_x - 0.085}] 0 [expr {$twin_p_gate_x + 0.085}] 0.7

# Take cold_n from the XMH gate across to the XMWP gate, with a stub on the left for the pin
set width_p_gate_x [expr {$width_p_x + 1.065}]
set width_p_gate_y 0.695
set hold_gate_x [expr {0.835 + 0.4}]
set hold_gate_y 0.66
drop $width_p_gate_x $width_p_gate_y
rect metal1 [expr {$hold_gate_x - 0.2}] [expr {$hold_gate_y - 0.175}] [expr {$hold_gate_x + 0.2}] 0.805
contact via1 0.26 $hold_gate_x $hold_gate_y
rect metal2 -0.14 [expr {$hold_gate_y - 0.16}] 0.14 [expr {$hold_gate_y + 1.0}]
rect metal2 -0.14 [expr {$hold_gate_y - 0.16}] [expr {$width_p_gate_x + 0.16}] [expr {$width_p_gate_y + 0.16}]

# Label the ports in the schematic's order
set gap_bottom [expr {2 * $hv_h + 0.2}]
pin sense metal1 1 [expr {$sense_x - 0.115}] $gap_bottom [expr {$sense_x + 0.115}] [expr {$gap_bottom + 0.4}]
pin wide metal1 2 [expr {$wide_n_x - 0.115}] [expr {$wide_track - 0.6}] [expr {$wide_n_x + 0.115}] [expr {$wide_track - 0.2}]
pin plate metal1 3 [expr {$side_x - 0.115}] [expr {$hold_mid + 0.5}] [expr {$side_x + 0.115}] [expr {$hold_mid + 1.0}]
pin mirror_n metal1 4 [expr {$twin_n_left - 0.115}] [expr {$mirror_n_y - 0.15}] [expr {$twin_n_right + 0.115}] [expr {$mirror_n_y + 0.15}]
pin mirror_p metal1 5 [expr {$twin_p_left - 0.13}] [expr {$mirror_p_y - 0.15}] [expr {$twin_p_right + 0.13}] [expr {$mirror_p_y + 0.15}]
pin cold metal1 6 0.835 [expr {$width_n_y + 0.575}] [expr {0.795 + $width_n_l}] [expr {$width_n_y + 0.805}]
pin cold_n metal2 7 -0.14 [expr {$hold_gate_y + 0.5}] 0.14 [expr {$hold_gate_y + 1.0}]
pin plate_pre_n metal1 8 $pull_gate_left $pull_gate_y $pull_gate_right [expr {$pull_gate_y + 0.23}]
set x [stripe $pull_x $pull_l 0]
pin vdd metal1 9 [expr {$x - 0.115}] $p_bottom [expr {$x + 0.115}] $pull_top
pin vss metal1 10 [expr {$hold_source_x - 0.115}] $hold_bottom [expr {$hold_source_x + 0.115}] [expr {$hold_bottom + $switch_w}]

# Write the cell
gds write ../tsense_range.gds
quit -noprompt
