* Eight ramp conversions after one discarded, each code read at valid

.param period=312.5n rise=1n
.param full_scale=1.2 span=0.9
.param release=1u stop=49.2u
.include macro_fixture.spice

* INPUT RAMP
* The differential input sweeps 90% of full scale each way over the run, about 0.6 V common mode.
vin_p in_p_source 0 pwl(0 {0.6-span*full_scale/2} {stop} {0.6+span*full_scale/2})
vin_n in_n_source 0 pwl(0 {0.6+span*full_scale/2} {stop} {0.6-span*full_scale/2})
rin_p in_p_source vinp 1k
rin_n in_n_source vinn 1k

* TIME STEP
* The maximum step bounds the steps taken through each latch decision, and each deck sets it. A
* step that is too coarse can make a balanced latch look metastable, so the step is checked
* against a run at a tenfold finer one (convert_fine.sp).
.csparam max_step={max_step}

.control
save v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.strobe) v(xdut.xcomparator.la) v(xdut.xcomparator.lb)
tran 5n 49.2u 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(xdut.strobe) v(xdut.xcomparator.la) v(xdut.xcomparator.lb)
linearize
wrdata codes.txt v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
