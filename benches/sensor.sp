Whole sensor with its controller, auto range

.param range_mode = 0
.param vref_level = {vref}
.include sensor_rig.inc

.control
let range_mode_value = 0
.include sensor.ctl
.endc
.end
