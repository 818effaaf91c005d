# Leakage device
load tsense_leak

# Place the sense capacitor, 22 x 22 um
box 0um 6um 0um 6um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs w 22 l 22

# Place M1, two 2.5/1 um fingers on one drain
box 9um 0um 9um 0um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm1 w 2.5 l 1 nf 2

# Tie both sources to the guard ring
box 9.08um 1.285um 9.56um 2.785um
paint locali
box 12.16um 1.285um 12.64um 2.785um
paint locali

# Join the two gates at top and bottom
box 9.735um 3.445um 11.985um 3.675um
paint metal1
box 9.735um 0.395um 11.985um 0.625um
paint metal1

# Lift the drain to metal4
box 10.66um 1.735um 11.06um 2.335um
paint metal1
box 10.66um 1.835um 11.06um 2.235um
paint via1
paint via2
paint via3
box 10.61um 1.735um 11.11um 2.335um
paint metal3

# Run sense on metal4 into the top plate
box 10.56um 1.735um 11.16um 6.8um
paint metal4

# Bring the bottom plate down to the source and ring
box 12.035um 1.635um 13.46um 2.435um
paint metal1
box 12.86um 1.785um 13.36um 2.285um
paint via1
paint via2
box 12.76um 1.685um 13.46um 6.2um
paint metal3

# Label the ports
box 10.56um 4.6um 11.16um 5.2um
label sense c metal4
port make 1
box 9.735um 3.445um 11.985um 3.675um
label gate c metal1
port make 2
box 12.035um 1.635um 12.6um 2.435um
label vss c metal1
port make 3

gds write ../tsense_leak.gds
quit -noprompt
