Menkap ramp conversions on transistors with the DAC settling time halved

* A 25% duty clock leaves the DAC a quarter cycle before each strobe
.param duty=0.25 max_step=5n
.include ramp.spice
.end
