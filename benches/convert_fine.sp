Menkap ramp conversions on transistors at a tenfold finer maximum step

* The check of the ramp bench's time step: its codes and decision times must agree with this run
.param duty=0.5 max_step=0.5n
.include ramp.spice
.end
