* Menkap with its supplies, clock, power-down and output loads

.include ../spice/menkap.spice

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 200

* CLOCK AND POWER-DOWN
vclock clk_source 0 pulse(0 {vdd} 0 {rise} {rise} {period*duty-rise} {period})
rclock clk_source clk 100
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+rise} 0)
rpd pd_source pd 100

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
