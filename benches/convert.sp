Menkap ramp conversions on transistors

.param duty=0.5 max_step=5n
.include ramp.spice
.end
