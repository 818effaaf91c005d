# Gate multiplexer layout

load tsense_gate_mux
snap internal

# Convert um to internal units (5 nm)
# Magic truncates a value given in um, which moved some edges by 5 nm, so round it here.
proc grid {value} {
    return [expr {round($value * 200)}]
}

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Paint a minimum square contact centred on a point
proc contact {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop a metal1 line onto a metal2 track
proc drop {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    contact via1 0.26 $x $y
}

# Place a kit device with its fixed box centred on a point
proc device {type name x y half_w half_h args} {
    set left [grid [expr {$x - $half_w}]]
    set bottom [grid [expr {$y - $half_h}]]
    box $left $bottom $left $bottom
    magic::gencell sky130::$type $name {*}$args
}

# Set the rows, track levels and columns
set row_p 5.6
set level(sel_bias) 2.6
set level(pd_n) 2.6
set level(pd) 1.9
set level(sel_n) 4.0
set level(tg_n) 4.0
set level(tg_raw) 3.3
set level(tg) 3.3
set level(pd_raw) 1.2
set jog 4.7
for {set i 1} {$i <= 9} {incr i} {
    set col($i) [expr {1.5 + ($i - 1) * 1.58}]
}
set col(10) [expr {$col(9) + 3.16}]
set col(11) [expr {$col(10) + 3.505}]
set exit_x [expr {$col(9) + 1.28}]
set stack_x [expr {$col(11) + 3.3}]
set cap_x [expr {$stack_x + 7.8}]
set cap_y 3.0

# Place the logic columns, PMOS above the channel and NMOS below
# Each column shares one gate net. The select inverter comes first, then the two break-before-make chains.
set columns {
    1 XSELN_P XSELN_N sel_bias
    2 XNOR1_PA XNOR1_NA sel_n
    3 XNOR1_PB XNOR1_NB pd
    4 XTGN_P XTGN_N tg_raw
    5 XTG_P XTG_N tg_n
    6 XNOR2_PA XNOR2_NA sel_bias
    7 XNOR2_PB XNOR2_NB tg
    8 XPDN_P XPDN_N pd_raw
    9 XPD_P XPD_N pd_n
}
foreach {i pname nname gate_net} $columns {
    set x $col($i)
    device sky130_fd_pr__pfet_01v8 $pname $x $row_p 0.79 1.075 w 0.84 l 0.15 botc 0
    device sky130_fd_pr__nfet_01v8 $nname $x 0 0.79 0.84 w 0.42 l 0.15 topc 0

    # Bring the PMOS gate from its top contact down to metal3
    rect metal1 [expr {$x - 0.145}] [expr {$row_p + 0.445}] [expr {$x + 0.145}] [expr {$row_p + 0.765}]
    contact via1 0.26 $x [expr {$row_p + 0.605}]
    rect metal2 [expr {$x - 0.14}] [expr {$row_p - 0.135}] [expr {$x + 0.14}] [expr {$row_p + 0.765}]
    contact via2 0.28 $x [expr {$row_p + 0.05}]

    # Bring the NMOS gate from its bottom contact up to metal3
    rect metal1 [expr {$x - 0.145}] -0.535 [expr {$x + 0.145}] -0.215
    contact via1 0.26 $x -0.375
    rect metal2 [expr {$x - 0.14}] -0.535 [expr {$x + 0.14}] 0.285
    contact via2 0.28 $x 0.1

    # Join both gates and drop onto the gate net's track
    rect metal3 [expr {$x - 0.17}] -0.065 [expr {$x + 0.17}] [expr {$row_p + 0.215}]
    contact via2 0.28 $x $level($gate_net)

    # Tie the NMOS source and guard ring to vss
    rect metal1 [expr {$x - 0.6}] -0.055 [expr {$x - 0.105}] 0.365
    rect metal1 [expr {$x - 0.6}] -0.965 [expr {$x - 0.45}] 0.365
    rect mcon [expr {$x - 0.395}] -0.925 [expr {$x + 0.395}] -0.755

    # Tie the PMOS guard ring to vdd
    rect mcon [expr {$x - 0.395}] [expr {$row_p + 0.99}] [expr {$x + 0.395}] [expr {$row_p + 1.16}]
}

# Tie the PMOS sources to vdd, except the upper devices of the two series pairs
foreach i {1 2 4 5 6 8 9} {
    set x $col($i)
    rect metal1 [expr {$x - 0.6}] [expr {$row_p - 0.1}] [expr {$x - 0.105}] [expr {$row_p + 0.24}]
    rect metal1 [expr {$x - 0.6}] [expr {$row_p - 0.1}] [expr {$x - 0.45}] [expr {$row_p + 1.2}]
}

# Join PMOS and NMOS drains across the channel
foreach {i net} {1 sel_n 3 tg_raw 4 tg_n 5 tg 7 pd_raw 8 pd_n 9 pd} {
    set x [expr {$col($i) + 0.22}]
    rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$row_p - 0.55}]
    drop $x $level($net)
}

# Run the NOR pull-down drains up to their tracks
foreach {i net} {2 tg_raw 6 pd_raw} {
    set x [expr {$col($i) + 0.22}]
    rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] $level($net)
    drop $x $level($net)
}

# Join the series PMOS pairs (n1, n2) under the PMOS row
foreach {i j} {2 3 6 7} {
    set left [expr {$col($i) + 0.105}]
    set right [expr {$col($j) - 0.105}]
    rect metal1 $left [expr {$jog - 0.1}] [expr {$left + 0.23}] [expr {$row_p - 0.55}]
    rect metal1 $left [expr {$jog - 0.1}] $right [expr {$jog + 0.1}]
    rect metal1 [expr {$right - 0.23}] [expr {$jog - 0.1}] $right [expr {$row_p - 0.55}]
}

# Draw the channel tracks on metal2
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}
track $level(sel_bias) 0.0 [expr {$col(6) + 0.185}]
track $level(pd_n) [expr {$col(8) + 0.04}] [expr {$col(9) + 0.185}]
track $level(pd) [expr {$col(3) - 0.185}] [expr {$exit_x + 0.185}]
track $level(sel_n) [expr {$col(1) + 0.04}] [expr {$col(2) + 0.185}]
track $level(tg_n) [expr {$col(4) + 0.04}] [expr {$col(10) - 0.415}]
track $level(tg_raw) [expr {$col(2) + 0.04}] [expr {$col(4) + 0.185}]
track $level(tg) [expr {$col(5) + 0.04}] [expr {$col(10) - 0.415}]
track $level(pd_raw) [expr {$col(6) + 0.04}] [expr {$col(8) + 0.185}]

# Place the transmission gate and the pull-down
set x $col(10)
set pass_p_y [expr {$row_p + 0.21}]
device sky130_fd_pr__pfet_01v8 XPASS_P $x $pass_p_y 0.79 0.865 w 0.42 l 0.15 botc 0
device sky130_fd_pr__nfet_01v8 XPASS_N $x 0 0.79 0.84 w 0.42 l 0.15 topc 0
device sky130_fd_pr__nfet_01v8 XPULL $col(11) 0 2.715 0.84 w 0.42 l 4 topc 0
rect mcon [expr {$x - 0.395}] [expr {$row_p + 0.99}] [expr {$x + 0.395}] [expr {$row_p + 1.16}]
rect mcon [expr {$x - 0.395}] -0.925 [expr {$x + 0.395}] -0.755
rect mcon [expr {$col(11) - 2.3}] -0.925 [expr {$col(11) + 2.3}] -0.755

# Join the pass devices' vbias and gate sides
rect metal1 [expr {$x - 0.335}] 0.3 [expr {$x - 0.105}] [expr {$pass_p_y - 0.3}]
rect metal1 [expr {$x + 0.105}] 0.3 [expr {$x + 0.335}] [expr {$pass_p_y - 0.3}]

# Feed tg_n to XPASS_P and tg to XPASS_N on metal3, to the left of the vbias side
rect metal1 [expr {$x - 0.145}] [expr {$pass_p_y + 0.235}] [expr {$x + 0.145}] [expr {$pass_p_y + 0.565}]
contact via1 0.26 $x [expr {$pass_p_y + 0.405}]
rect metal2 [expr {$x - 0.785}] [expr {$pass_p_y + 0.235}] [expr {$x + 0.16}] [expr {$pass_p_y + 0.575}]
contact via2 0.28 [expr {$x - 0.6}] [expr {$pass_p_y + 0.405}]
rect metal3 [expr {$x - 0.77}] [expr {$level(tg_n) - 0.165}] [expr {$x - 0.43}] [expr {$pass_p_y + 0.57}]
contact via2 0.28 [expr {$x - 0.6}] $level(tg_n)
rect metal1 [expr {$x - 0.145}] -0.535 [expr {$x + 0.145}] -0.215
contact via1 0.26 $x -0.375
rect metal2 [expr {$x - 0.785}] -0.535 [expr {$x + 0.16}] -0.205
contact via2 0.28 [expr {$x - 0.6}] -0.37
rect metal3 [expr {$x - 0.77}] -0.535 [expr {$x - 0.43}] [expr {$level(tg) + 0.165}]
contact via2 0.28 [expr {$x - 0.6}] $level(tg)

# Route pd under the vss rail to the pull-down gate
set x $col(11)
rect metal1 [expr {$x - 0.2}] -0.53 [expr {$x + 0.2}] -0.215
contact via1 0.26 $x -0.37
rect metal2 [expr {$x - 0.14}] -1.74 [expr {$x + 0.14}] -0.21
rect metal2 [expr {$exit_x - 0.185}] -1.74 [expr {$x + 0.14}] -1.46
contact via2 0.28 $exit_x -1.6
rect metal3 [expr {$exit_x - 0.17}] -1.765 [expr {$exit_x + 0.17}] [expr {$level(pd) + 0.165}]
contact via2 0.28 $exit_x $level(pd)

# Tie the pull-down source to vss and run a vss line over the pull-down
rect metal1 [expr {$x + 2.03}] -0.055 [expr {$x + 2.45}] 0.365
rect metal1 [expr {$x + 2.3}] -0.965 [expr {$x + 2.45}] 0.85
rect metal1 [expr {$x - 1.75}] 0.55 [expr {$x + 2.45}] 0.85

# Run the gate net right, above the vss line, to the hold capacitor
rect metal1 [expr {$col(10) + 0.105}] 1.3 [expr {$stack_x + 0.2}] 1.6
rect metal1 [expr {$x - 2.26}] 0.3 [expr {$x - 2.03}] 1.6
contact via1 0.26 $stack_x 1.45
rect metal2 [expr {$stack_x - 0.16}] 1.29 [expr {$stack_x + 0.16}] 2.335
contact via2 0.28 $stack_x 2.15
rect metal3 [expr {$stack_x - 0.2}] 1.985 [expr {$stack_x + 0.2}] 3.15
contact via3 0.32 $stack_x 2.95
rect metal4 [expr {$stack_x - 0.2}] 2.7 [expr {$cap_x - 5.3}] 3.2

# Place the hold capacitor, top plate on gate
set left [grid [expr {$cap_x - 5.93}]]
set bottom [grid [expr {$cap_y - 5.2}]]
box $left $bottom $left $bottom
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCH w 10 l 10

# Tie the bottom plate to vss through a tab below the capacitor
rect metal3 [expr {$cap_x - 4.6}] -2.9 [expr {$cap_x - 3.6}] [expr {$cap_y - 5.1}]
contact via2 0.28 [expr {$cap_x - 4.1}] -2.6
rect metal2 [expr {$cap_x - 4.9}] -2.8 [expr {$cap_x - 3.915}] -2.4
contact via1 0.26 [expr {$cap_x - 4.6}] -2.6
rect metal1 [expr {$cap_x - 4.76}] -2.76 [expr {$cap_x - 4.44}] -0.715

# Shield the analog side from the logic with a vss column
rect metal1 [expr {$col(9) + 1.7}] -0.965 [expr {$col(9) + 1.9}] 4.9

# Draw the supply rails and the PMOS n-well
rect metal1 0.6 [expr {$row_p + 0.95}] [expr {$col(10) + 0.875}] [expr {$row_p + 1.2}]
rect metal1 0.6 -0.965 [expr {$cap_x - 4.44}] -0.715
rect nwell [expr {$col(1) - 1.055}] [expr {$row_p - 1.34}] [expr {$col(10) + 1.055}] [expr {$row_p + 1.34}]

# Label the ports in the schematic's order
proc pin {name layer index x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}
pin gate metal1 1 [expr {$stack_x - 1.5}] 1.3 [expr {$stack_x - 1.0}] 1.6
pin vbias metal1 2 [expr {$col(10) - 0.335}] 2.0 [expr {$col(10) - 0.105}] 2.3
pin sel_bias metal2 3 0.0 [expr {$level(sel_bias) - 0.14}] 0.3 [expr {$level(sel_bias) + 0.14}]
pin vdd metal1 4 0.6 [expr {$row_p + 0.95}] 1.0 [expr {$row_p + 1.2}]
pin vss metal1 5 0.6 -0.965 1.0 -0.715

# Write the cell
gds write ../tsense_gate_mux.gds
quit -noprompt
