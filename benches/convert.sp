Menkap ramp conversions on transistors

.param duty=0.5
.include ramp.spice
.end
