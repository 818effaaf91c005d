Log-ratio of the core in the cold range from -40 to 25 C

.include core_rig.inc

.control
* Step the temperature in 5 C steps
alterparam range_level = 1
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25
  set run_temp = $celsius
  .include core_conversion.ctl
  echo "t_bias_s_$celsius = $t_bias"
  echo "t_gnd_s_$celsius = $t_gnd"
end
.endc
.end
