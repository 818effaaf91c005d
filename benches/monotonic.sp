Log-ratio of the core from 25 to 125 C

.include core_rig.inc

.control
* Step the temperature in 5 C steps
foreach celsius 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  set run_temp = $celsius
  .include core_conversion.ctl
  echo "t_bias_s_$celsius = $t_bias"
  echo "t_gnd_s_$celsius = $t_gnd"
end
.endc
.end
