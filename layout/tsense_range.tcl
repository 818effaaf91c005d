# Range switches
load tsense_range
snap internal

# Set the sizes (um)
set switch_w 0.42
set width_n_l 20
set width_p_l 1
set hold_l 4
set pull_w 5
set pull_l 1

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

# Set the rows
# The NMOS stack sits above one row of PMOS and XMH, with every n-well 0.825 um or more clear of
# the thick-oxide ring's tap (hvi.5). XMWP's wide diffusion lies under XMWN's, so wide drops
# straight down.
set hv_h [expr {$switch_w + 1.62}]
set hold_w [expr {1.63 + $hold_l}]
set width_n_w [expr {1.63 + $width_n_l}]
set pull_ring_w [expr {$pull_l + 1.43}]
set pull_ring_h [expr {$pull_w + 1.31}]
set row_gap 1.24
set width_n_y [expr {$pull_ring_w + $row_gap}]
set twin_n_y [expr {$width_n_y + $hv_h}]
set hold_y [expr {$width_n_y - $hv_h}]
set pull_x [expr {$hold_w + $row_gap}]
set width_p_x [expr {$width_n_w - 1.63 - $width_p_l}]
set twin_p_x [expr {$width_p_x - 1.63 - $width_p_l}]

# Place the thick-oxide NMOS stack, gates contacted below
# XMH shares only part of XMWN's lower ring side, so its own contacts on that side are left out
# to keep clear of XMWN's, which fall on another pitch (licon.2).
place sky130_fd_pr__nfet_g5v0d10v5 xmh 0 $hold_y w $switch_w l $hold_l topc 0 gtc 0
place sky130_fd_pr__nfet_g5v0d10v5 xmwn 0 $width_n_y w $switch_w l $width_n_l topc 0
place sky130_fd_pr__nfet_g5v0d10v5 xmwnt 0 $twin_n_y w $switch_w l $width_n_l topc 0

# Place the hvt pull-up on its side, gate contacted on the right
# It is turned clockwise, so its source runs along the top and its drain along the bottom. The
# turn does not keep the ring's corner in place, so the instance is moved back onto the row.
place sky130_fd_pr__pfet_01v8_hvt xmpp 0 0 w $pull_w l $pull_l nf 1 botc 0
select cell xmpp
set margin [expr {[lindex [box values] 0] / 200.0}]
clockwise 90
select cell xmpp
move to [grid [expr {$pull_x + $margin}]] [grid $margin]
select clear

# Place the thick-oxide PMOS right of the pull-up, gates contacted below
# XMWPT comes first, so that it faces XMWP's sense diffusion across their shared ring side.
place sky130_fd_pr__pfet_g5v0d10v5 xmwpt $twin_p_x 0 w $switch_w l $width_p_l topc 0
place sky130_fd_pr__pfet_g5v0d10v5 xmwp $width_p_x 0 w $switch_w l $width_p_l topc 0

# Set the diffusion levels and columns
set hold_bottom [expr {$hold_y + 0.965}]
set hold_mid [expr {$hold_bottom + $switch_w / 2.0}]
set width_n_mid [expr {$width_n_y + 0.965 + $switch_w / 2.0}]
set twin_n_mid [expr {$twin_n_y + 0.965 + $switch_w / 2.0}]
set p_diff_mid [expr {1.015 + $switch_w / 2.0}]
set sense_x [stripe 0 $width_n_l 0 0.67]
set wide_n_x [stripe 0 $width_n_l 1 0.67]
set sense_p_x [stripe $width_p_x $width_p_l 0 0.67]
set wide_p_x [stripe $width_p_x $width_p_l 1 0.67]
set hold_source_x [stripe 0 $hold_l 0 0.67]
set hold_drain_x [stripe 0 $hold_l 1 0.67]
set twin_n_left [stripe 0 $width_n_l 0 0.67]
set twin_n_right [stripe 0 $width_n_l 1 0.67]
set twin_p_left [stripe $twin_p_x $width_p_l 0 0.67]
set twin_p_right [stripe $twin_p_x $width_p_l 1 0.67]
set pull_source_y [expr {$pull_ring_w - 0.57}]
set pull_drain_y [expr {$pull_ring_w - 0.57 - $pull_l - 0.29}]
set pull_left [expr {$pull_x + 0.475}]
set pull_right [expr {$pull_left + $pull_w}]

# Take sense from XMWN across its gate and down to XMWP on metal2
drop $sense_x $width_n_mid
drop $sense_p_x $p_diff_mid
rect metal2 [expr {$sense_x - 0.16}] [expr {$width_n_mid - 0.15}] [expr {$sense_p_x + 0.15}] [expr {$width_n_mid + 0.15}]
rect metal2 [expr {$sense_p_x - 0.15}] [expr {$p_diff_mid - 0.16}] [expr {$sense_p_x + 0.15}] [expr {$width_n_mid + 0.15}]

# Drop wide straight down to XMWP on metal2
drop $wide_n_x $width_n_mid
drop $wide_p_x $p_diff_mid
rect metal2 [expr {$wide_p_x - 0.15}] [expr {$p_diff_mid - 0.16}] [expr {$wide_p_x + 0.15}] [expr {$width_n_mid + 0.16}]

# Tie the thick-oxide PMOS ring to the pull-up ring on local interconnect, so its n-well sits at vdd
rect locali [expr {$pull_x + $pull_ring_h - 0.085}] -0.085 [expr {$twin_p_x + 0.085}] 0.085

# Run plate from the pull-up drain under XMH and up its ring side to the XMH drain
set side_x [expr {$hold_w - 0.28}]
wire [expr {$pull_left + 0.6}] $pull_drain_y $side_x $pull_drain_y
wire $side_x $pull_drain_y $side_x $hold_mid
wire $side_x $hold_mid $hold_drain_x $hold_mid

# Tie the XMH source to the ring above it
rect locali [expr {$hold_source_x - 0.085}] [expr {$hold_bottom + $switch_w - 0.1}] [expr {$hold_source_x + 0.085}] $width_n_y

# Tie the pull-up source to the ring on its left
rect locali $pull_x [expr {$pull_source_y - 0.085}] [expr {$pull_left + 0.1}] [expr {$pull_source_y + 0.085}]

# Tie each twin's gate to its ring below
set twin_n_gate_x [expr {0.815 + $width_n_l / 2.0}]
rect locali [expr {$twin_n_gate_x - 0.085}] $twin_n_y [expr {$twin_n_gate_x + 0.085}] [expr {$twin_n_y + 0.7}]
set twin_p_gate_x [expr {$twin_p_x + 0.815 + $width_p_l / 2.0}]
rect locali [expr {$twin_p_gate_x - 0.085}] 0 [expr {$twin_p_gate_x + 0.085}] 0.7

# Take cold_n from the XMH gate down and across to the XMWP gate on metal2
set width_p_gate_x [expr {$width_p_x + 0.815 + $width_p_l / 2.0}]
set width_p_gate_y 0.695
set hold_gate_x [expr {0.835 + 0.4}]
set hold_gate_y [expr {$hold_y + 0.66}]
drop $width_p_gate_x $width_p_gate_y
rect metal1 [expr {$hold_gate_x - 0.2}] [expr {$hold_gate_y - 0.175}] [expr {$hold_gate_x + 0.2}] [expr {$hold_y + 0.805}]
contact via1 0.26 $hold_gate_x $hold_gate_y
rect metal2 [expr {$hold_gate_x - 0.15}] [expr {$width_p_gate_y - 0.16}] [expr {$hold_gate_x + 0.15}] [expr {$hold_gate_y + 0.16}]
rect metal2 [expr {$hold_gate_x - 0.15}] [expr {$width_p_gate_y - 0.16}] [expr {$width_p_gate_x + 0.16}] [expr {$width_p_gate_y + 0.16}]

# Label the ports in the schematic's order
pin sense metal2 1 [expr {$sense_x + 1.0}] [expr {$width_n_mid - 0.15}] [expr {$sense_x + 2.0}] [expr {$width_n_mid + 0.15}]
pin wide metal2 2 [expr {$wide_p_x - 0.15}] [expr {$width_n_y - 0.6}] [expr {$wide_p_x + 0.15}] [expr {$width_n_y - 0.2}]
pin plate metal1 3 [expr {$side_x - 0.115}] [expr {$hold_mid - 1.0}] [expr {$side_x + 0.115}] [expr {$hold_mid - 0.5}]
pin mirror_n metal1 4 [expr {$twin_n_left - 0.115}] [expr {$twin_n_mid - 0.15}] [expr {$twin_n_left + 0.115}] [expr {$twin_n_mid + 0.15}]
pin twin_n metal1 5 [expr {$twin_n_right - 0.115}] [expr {$twin_n_mid - 0.15}] [expr {$twin_n_right + 0.115}] [expr {$twin_n_mid + 0.15}]
pin mirror_p metal1 6 [expr {$twin_p_left - 0.115}] [expr {$p_diff_mid - 0.15}] [expr {$twin_p_left + 0.115}] [expr {$p_diff_mid + 0.15}]
pin twin_p metal1 7 [expr {$twin_p_right - 0.115}] [expr {$p_diff_mid - 0.15}] [expr {$twin_p_right + 0.115}] [expr {$p_diff_mid + 0.15}]
pin cold metal1 8 0.835 [expr {$width_n_y + 0.575}] [expr {0.795 + $width_n_l}] [expr {$width_n_y + 0.805}]
pin cold_n metal2 9 [expr {$hold_gate_x + 1.0}] [expr {$width_p_gate_y - 0.16}] [expr {$hold_gate_x + 2.0}] [expr {$width_p_gate_y + 0.16}]
set gate_x [expr {$pull_right + 0.205}]
pin plate_pre_n metal1 10 $gate_x [expr {$pull_ring_w - 0.695 - $pull_l}] [expr {$gate_x + 0.23}] [expr {$pull_ring_w - 0.735}]
pin vdd metal1 11 $pull_left [expr {$pull_source_y - 0.115}] $pull_right [expr {$pull_source_y + 0.115}]
pin vss metal1 12 [expr {$hold_source_x - 0.115}] $hold_bottom [expr {$hold_source_x + 0.115}] [expr {$hold_bottom + $switch_w}]

# Write the cell
gds write ../tsense_range.gds
quit -noprompt
