Menkap ramp conversions on transistors

.include ../spice/menkap.spice

.param period=312.5n rise=1n
.param full_scale=1.2 span=0.9
.param release=1u stop=52u

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 200

* CLOCK AND POWER-DOWN
vclock clk_source 0 pulse(0 {vdd} 0 {rise} {rise} {period/2-rise} {period})
rclock clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+rise} 0)
rpd pd_source pd 100

* INPUT RAMP
* The differential input sweeps 90% of full scale each way over the run, about 0.6 V common mode.
vin_p in_p_source 0 pwl(0 {0.6-span*full_scale/2} {stop} {0.6+span*full_scale/2})
vin_n in_n_source 0 pwl(0 {0.6+span*full_scale/2} {stop} {0.6-span*full_scale/2})
rin_p in_p_source vinp 1k
rin_n in_n_source vinn 1k

xdut vinp vinn vref clk pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 menkap

* OUTPUT LOADS
ccode9 code9 0 10f
ccode8 code8 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f

.control
save v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.2n 52u 0 1n
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
