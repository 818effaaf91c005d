# Precharge switch
load tsense_precharge

# Place the hvt PMOS, 1.7/1 um, in its guarded n-well
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt xmp w 1.7 l 1 nf 1

# Tie the source to the well ring
box 0.07um 1.18um 0.6um 2.18um
paint locali

# Label the ports
box 1.745um 0.83um 1.975um 2.53um
paint metal1
label sense c metal1
port make 1
box 0.735um 2.735um 1.695um 2.965um
paint metal1
label pre_n c metal1
port make 2
box 0.455um 0.83um 0.685um 2.53um
paint metal1
label vdd c metal1
port make 3

gds write ../tsense_precharge.gds
quit -noprompt
