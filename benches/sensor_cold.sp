Whole sensor forced into the cold range

.param range_mode = 2
.param vref_level = {vref}
.include sensor_rig.inc

.control
let range_mode_value = 2
.include sensor.ctl
.endc
.end
