* Menkap wake-up from power-down on transistors, PD released at the given instant

.param period=312.5n duty=0.5 rise=1n max_step=5n
.param stop=29u
.include macro_fixture.spice

* INPUT STEPS
* A new differential level (0.6, -1.0, 0.2, 1.05, -0.5 and 0.8 V) before every sampling instant, so that a
* converter that only repeats its last code never passes.
vin_p in_p_source 0 pwl(0 0.6 2u 0.6 2.001u 0.9 7u 0.9 7.001u 0.1 12u 0.1 12.001u 0.7
+ 17u 0.7 17.001u 1.125 22u 1.125 22.001u 0.35 27u 0.35 27.001u 1.0)
vin_n in_n_source 0 pwl(0 0.6 2u 0.6 2.001u 0.3 7u 0.3 7.001u 1.1 12u 1.1 12.001u 0.5
+ 17u 0.5 17.001u 0.075 22u 0.075 22.001u 0.85 27u 0.85 27.001u 0.2)
rin_p in_p_source vinp 1k
rin_n in_n_source vinn 1k

.csparam max_step={max_step}

.control
save v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 5n 29u 0 $&max_step
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
