Both ranges of the core, forced, at one temperature

.include core_rig.inc

.control
* Convert in the normal range
alterparam range_level = 0
.include core_conversion.ctl
echo "t_bias_normal_s = $t_bias"
echo "t_gnd_normal_s = $t_gnd"

* Convert in the cold range, watching the bottom plate in the ground phase
alterparam range_level = 1
set plate_watch
.include core_conversion.ctl
echo "t_bias_cold_s = $t_bias"
echo "t_gnd_cold_s = $t_gnd"
echo "plate_low_v = $plate_low"
.endc
.end
