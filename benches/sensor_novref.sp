Whole sensor with the reference absent

.param range_mode = 0
.param vref_level = 0
.include sensor_rig.inc

.control
let range_mode_value = 0
.include sensor.ctl
.endc
.end
