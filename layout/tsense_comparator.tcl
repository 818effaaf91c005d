# Threshold comparator
load tsense_comparator
snap internal

# Give each net that leaves its row a vertical metal2 spine. Keep the sense
# input and the bias nets away from kick and the logic nets, and trim each
# spine to its own span, because long neighbouring spines couple several fF.
set spines {
    vss 8.5 vdd 10.5 inp 12 inm 13 tail 14 load_inp 15 degen 16 load_inm 17
    nbias 18 hyst_src 19 pbias 20 en 21 mirror 22 kick 23 level 24 en_n 25
    level_n 26 out 27
}
array set spine $spines

proc f {value} {
    return [format %.3f $value]um
}

proc rect {layer x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# Draw a via1 with its metal1 and metal2 pads (width, height)
proc via1 {x y m1w m1h m2w m2h} {
    rect metal1 [expr {$x-$m1w/2}] [expr {$y-$m1h/2}] [expr {$x+$m1w/2}] [expr {$y+$m1h/2}]
    rect metal2 [expr {$x-$m2w/2}] [expr {$y-$m2h/2}] [expr {$x+$m2w/2}] [expr {$y+$m2h/2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    global spine span
    foreach net [array names spine] {
        if {abs($x - $spine($net)) < 0.01} {
            if {![info exists span($net,low)] || $y < $span($net,low)} {set span($net,low) $y}
            if {![info exists span($net,high)] || $y > $span($net,high)} {set span($net,high) $y}
        }
    }
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Place a guarded transistor with its lower left ring corner at x0 y0
# Gates are contacted on the bottom side only, and the bottom ring side
# carries metal1. The offsets below are those of the kit's generator.
proc device {name type w l nf x0 y0} {
    global G row
    box [f $x0] [f $y0] [f $x0] [f $y0]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 1 topc 0 botc 1 viagb 100
    set pmos [string match p* $type]
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf*$pitch/2.0 + 0.57}]
    set G($name,nf) $nf
    set G($name,pitch) $pitch
    set G($name,x0) $x0
    set G($name,cx) [expr {$x0 + $half}]
    set G($name,diff) [expr {$y0 + ($pmos ? 0.835 : 0.785)}]
    set G($name,gy) [expr {$G($name,diff) - ($pmos ? 0.32 : 0.275)}]
    set right [expr {$x0 + 2*$half}]
    if {$right > $row(xmax)} {set row(xmax) $right}
}

proc sdx {name k} {
    global G
    return [expr {$G($name,cx) + ($k - $G($name,nf)/2.0)*$G($name,pitch)}]
}

proc gx {name j} {
    global G
    return [expr {$G($name,cx) + ($j + 0.5 - $G($name,nf)/2.0)*$G($name,pitch)}]
}

# Give the nets listed in order the first tracks below the row, so that nets
# which move against each other do not run side by side
proc row_begin {y0 supply {order {}}} {
    global row
    array unset row
    set row(y0) $y0
    set row(supply) $supply
    set row(nets) {}
    set row(xmax) 0
    foreach net $order {
        lappend row(nets) $net
        set row(track,$net) [expr {$y0 - 0.8*[llength $row(nets)]}]
        set row(min,$net) 1e9
        set row(max,$net) -1e9
    }
}

# Drop a metal2 stub from a via down to the supply ring or the net's track
proc drop {x y net} {
    global row
    if {$net eq $row(supply)} {
        rect metal2 [expr {$x-0.13}] $row(y0) [expr {$x+0.13}] $y
        via1 $x $row(y0) 0.32 0.26 0.26 0.32
        return
    }
    if {![info exists row(track,$net)]} {
        lappend row(nets) $net
        set row(track,$net) [expr {$row(y0) - 0.8*[llength $row(nets)]}]
        set row(min,$net) $x
        set row(max,$net) $x
    }
    set ty $row(track,$net)
    rect metal2 [expr {$x-0.13}] $ty [expr {$x+0.13}] $y
    via2 $x $ty
    if {$x < $row(min,$net)} {set row(min,$net) $x}
    if {$x > $row(max,$net)} {set row(max,$net) $x}
}

proc sd {name k net} {
    global G
    set x [sdx $name $k]
    set y [expr {$G($name,diff) + 0.16}]
    via1 $x $y 0.26 0.32 0.26 0.32
    drop $x $y $net
}

proc gate {name j net} {
    global G
    set x [gx $name $j]
    via1 $x $G($name,gy) 0.32 0.26 0.32 0.26
    drop $x $G($name,gy) $net
}

proc gatebar {name1 j1 name2 j2} {
    global G
    set y $G($name1,gy)
    rect metal1 [expr {[gx $name1 $j1]-0.1}] [expr {$y-0.115}] [expr {[gx $name2 $j2]+0.1}] [expr {$y+0.115}]
}

# Take a single gate out to the left of its ring
proc gateleft {name net} {
    global G
    set x [expr {$G($name,x0) - 0.6}]
    set y $G($name,gy)
    rect metal1 [expr {$x-0.16}] [expr {$y-0.115}] $G($name,cx) [expr {$y+0.115}]
    via1 $x $y 0.32 0.26 0.32 0.26
    drop $x $y $net
}

# Run the tracks to their spines and the ring side to the supply spine
proc row_end {} {
    global row spine
    foreach net $row(nets) {
        set ty $row(track,$net)
        if {[info exists spine($net)]} {
            rect metal3 [expr {$spine($net)-0.2}] [expr {$ty-0.2}] [expr {$row(max,$net)+0.2}] [expr {$ty+0.2}]
            via2 $spine($net) $ty
        } else {
            rect metal3 [expr {$row(min,$net)-0.2}] [expr {$ty-0.2}] [expr {$row(max,$net)+0.2}] [expr {$ty+0.2}]
        }
    }
    set x [expr {$spine($row(supply)) - 0.5}]
    rect metal1 $x [expr {$row(y0)-0.115}] [expr {$row(xmax)-0.025}] [expr {$row(y0)+0.115}]
    via1 $spine($row(supply)) $row(y0) 0.32 0.26 0.26 0.32
}

# Place the degeneration resistor, five segments between two dummies
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr w 0.35 l 100 nx 7 \
    guard 1 viagb 100 viagt 100
set ring_top 105.29
for {set k 0} {$k < 7} {incr k} {
    set seg($k) [expr {3.23 + ($k-3)*0.83}]
}

# Tie both dummies and the vss end of XR5 to the ring
foreach k {0 6} {
    rect metal1 [expr {$seg($k)-0.125}] 104.6 [expr {$seg($k)+0.125}] $ring_top
    rect metal1 [expr {$seg($k)-0.125}] 0 [expr {$seg($k)+0.125}] 0.7
}
rect metal1 [expr {$seg(5)-0.125}] 104.6 [expr {$seg(5)+0.125}] $ring_top

# Chain the segments, degen at the bottom of XR1
foreach {a b y} {1 2 103.3 2 3 1.0 3 4 103.3 4 5 1.0} {
    rect metal1 [expr {$seg($a)-0.125}] $y [expr {$seg($b)+0.125}] [expr {$y+0.6}]
}
via1 $seg(1) 1.6 0.26 0.32 0.26 0.32
rect metal2 [expr {$seg(1)-0.13}] -0.6 [expr {$seg(1)+0.13}] 1.6
via2 $seg(1) -0.6
rect metal3 [expr {$seg(1)-0.2}] -0.8 [expr {$spine(degen)+0.2}] -0.4
via2 $spine(degen) -0.6

# Run the resistor ring to vss
foreach y [list 0 $ring_top] {
    rect metal1 6.4 [expr {$y-0.115}] 9.0 [expr {$y+0.115}]
    via1 $spine(vss) $y 0.32 0.26 0.26 0.32
}

# Place the NMOS mirror, XMNA and XMSENSE beside the eight XMNB copies
row_begin 5.0 vss
device nmirror nfet_01v8 4 1 2 30.0 5.0
device nratio nfet_01v8 4 1 8 33.72 5.0
gatebar nmirror 0 nratio 7
gate nmirror 0 nbias
sd nmirror 0 nbias
sd nmirror 1 vss
sd nmirror 2 kick
for {set k 0} {$k <= 8} {incr k} {
    sd nratio $k [expr {$k % 2 ? "pbias" : "degen"}]
}
row_end

# Place the loads, diode pair and cross pair side by side, and the second stage
# The diode pair keeps single 1 um fingers, because two 0.5 um fingers fall
# in another model bin and carry up to 1.4 times the current of one.
row_begin 15.0 vss {load_inp level mirror load_inm}
device nload nfet_01v8 1 2 2 30.0 15.0
device ncross nfet_01v8 0.8 2 2 38.02 15.0
device nsecond nfet_01v8 1 1 2 45.74 15.0
foreach {k net} {0 load_inp 1 vss 2 load_inm} {
    sd nload $k $net
}
gate nload 0 load_inp
gate nload 1 load_inm
foreach {k net} {0 load_inp 1 vss 2 load_inm} {
    sd ncross $k $net
}
gate ncross 0 load_inm
gate ncross 1 load_inp
foreach {k net} {0 mirror 1 vss 2 level} {
    sd nsecond $k $net
}
gate nsecond 0 load_inp
gate nsecond 1 load_inm
row_end

# Place the small NMOS switches and XMKICK
row_begin 26.0 vss {en_n level en level_n out kick nbias kick_foot pbias}
set x 30.0
foreach {name w l drain gate} {
    xmenn 0.42 0.15 en_n en
    xmnoff 0.42 0.15 nbias en_n
    xmloff 0.42 0.15 level en_n
    xmb1n 0.42 0.15 level_n level
    xmnrn1 0.84 0.15 out level_n
    xmnrn2 0.84 0.15 out en_n
    xmken 0.42 0.15 kick_foot en
} {
    device $name nfet_01v8 $w $l 1 $x 26.0
    sd $name 0 $drain
    sd $name 1 vss
    gateleft $name $gate
    set x [expr {$x + 3.78}]
}
device xmkick nfet_01v8 0.42 8 1 $x 26.0
sd xmkick 0 pbias
sd xmkick 1 kick_foot
gateleft xmkick kick
row_end

# Place the PMOS current sources, one row of 2/4 um units on pbias
# XMPA, the four units of XMTAIL between two dummies on each side, and XMPB
# share one diffusion, and the six series units of the hysteresis source
# share the next. The dummies have both sides on vdd.
row_begin 33.0 vdd
device psource pfet_01v8 2 4 10 30.0 33.0
device physt pfet_01v8 2 4 6 74.04 33.0
gatebar psource 0 physt 5
gate psource 0 pbias
foreach {k net} {0 nbias 1 vdd 2 vdd 3 vdd 4 tail 5 vdd 6 tail 7 vdd 8 vdd 9 vdd 10 pbias} {
    sd psource $k $net
}
sd physt 0 vdd
sd physt 6 hyst_src
row_end

# Place the input pair as ABBA between two dummies in one n-well
row_begin 42.0 vdd
device pdummy1 pfet_01v8_lvt 4 2 1 30.0 42.0
device pinput pfet_01v8_lvt 4 2 4 33.43 42.0
device pdummy2 pfet_01v8_lvt 4 2 1 43.73 42.0
foreach name {pdummy1 pdummy2} {
    sd $name 0 vdd
    sd $name 1 vdd
    set x $G($name,cx)
    rect metal1 [expr {$x-0.3}] 42.0 [expr {$x+0.3}] $G($name,gy)
}
foreach {k net} {0 load_inp 1 tail 2 load_inm 3 tail 4 load_inp} {
    sd pinput $k $net
}
gate pinput 0 inp
gatebar pinput 1 pinput 2
gate pinput 1 inm
gate pinput 3 inp
row_end

# Place the small PMOS switches, the output NOR and the second-stage mirror
row_begin 58.0 vdd {pbias en_n kick en level hyst_src level_n nor_mid mirror out load_inp}
set x 30.0
foreach {name w l drain source gate} {
    xmenp 0.42 0.15 en_n vdd en
    xmpoff 0.42 0.15 pbias vdd en
    xmpre 0.42 0.15 kick vdd en
    xmleak 0.42 0.15 kick vdd vdd
    xmb1p 0.42 0.15 level_n vdd level
    xmnrp1 1.68 0.15 nor_mid vdd level_n
    xmnrp2 1.68 0.15 out nor_mid en_n
    xmhsw 0.42 1 load_inp hyst_src level_n
} {
    device $name pfet_01v8 $w $l 1 $x 58.0
    sd $name 0 $drain
    sd $name 1 $source
    gateleft $name $gate
    set x [expr {2*$G($name,cx) - $x + 2.2}]
}
device pmirror pfet_01v8 1 1 2 $x 58.0
foreach {k net} {0 mirror 1 vdd 2 level} {
    sd pmirror $k $net
}
gatebar pmirror 0 pmirror 1
gate pmirror 0 mirror
row_end

# Place the kick capacitor, top plate on vdd
box 30um 66um 30um 66um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xck w 4 l 4
rect metal3 [expr {$spine(kick)-0.2}] 68.0 30.5 68.4
via2 $spine(kick) 68.2
rect metal4 31.2 69.5 33.2 73.0
rect metal4 [expr {$spine(vdd)-0.5}] 72.2 33.2 73.0
rect metal3 [expr {$spine(vdd)-0.4}] 71.6 [expr {$spine(vdd)+0.4}] 73.0
rect via2 [expr {$spine(vdd)-0.14}] 71.76 [expr {$spine(vdd)+0.14}] 72.04
rect via3 [expr {$spine(vdd)-0.16}] 72.44 [expr {$spine(vdd)+0.16}] 72.76

# Draw the spines, the supplies over the whole height
foreach {net x} $spines {
    if {$net eq "vdd" || $net eq "vss"} {
        rect metal2 [expr {$x-0.5}] -1.0 [expr {$x+0.5}] 106.0
    } else {
        rect metal2 [expr {$x-0.2}] [expr {$span($net,low)-0.2}] [expr {$x+0.2}] [expr {$span($net,high)+0.2}]
    }
}

# Label the ports in the schematic's order, at the foot of each spine
set index 1
foreach name {inp inm en out vdd vss} {
    set x $spine($name)
    if {$name eq "vdd" || $name eq "vss"} {
        set y -0.7
    } else {
        set y $span($name,low)
    }
    box [f [expr {$x-0.2}]] [f [expr {$y-0.2}]] [f [expr {$x+0.2}]] [f [expr {$y+0.2}]]
    label $name c metal2
    port make $index
    incr index
}

gds write ../tsense_comparator.gds
quit -noprompt
