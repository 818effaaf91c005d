Reading shift of the core across the supply range

.include core_rig.inc

.control
* Convert at the low end of the supply
alterparam vsup = 1.62
.include core_conversion.ctl
echo "t_bias_low_s = $t_bias"
echo "t_gnd_low_s = $t_gnd"

* Convert at the high end
alterparam vsup = 1.98
.include core_conversion.ctl
echo "t_bias_high_s = $t_bias"
echo "t_gnd_high_s = $t_gnd"
.endc
.end
