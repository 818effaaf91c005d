Untrimmed reading of the core at its corner

.include core_rig.inc

.control
.include core_conversion.ctl
echo "t_bias_s = $t_bias"
echo "t_gnd_s = $t_gnd"
.endc
.end
