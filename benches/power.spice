* Menkap converting at 200 kS/s, supply power averaged over four conversions

.param period=312.5n duty=0.5 rise=1n
.param release=1u stop=28.75u
.include macro_fixture.spice

* INPUT
* A 1 kHz sine would barely move in 20 us, so a mid-scale step pattern keeps every bit switching.
vin_p in_p_source 0 pwl(0 0.6 2u 0.6 2.001u 0.9 7u 0.9 7.001u 0.1 12u 0.1 12.001u 0.7
+ 17u 0.7 17.001u 1.125 22u 1.125 22.001u 0.35 27u 0.35 27.001u 1.0)
vin_n in_n_source 0 pwl(0 0.6 2u 0.6 2.001u 0.3 7u 0.3 7.001u 1.1 12u 1.1 12.001u 0.5
+ 17u 0.5 17.001u 0.075 22u 0.075 22.001u 0.85 27u 0.85 27.001u 0.2)
rin_p in_p_source vinp 1k
rin_n in_n_source vinn 1k

.control
save i(vsupply) i(vreference) v(vdd) v(vref)
tran 5n 28.75u
* Four whole conversions after the first, from its valid edge on
let vdd_draw = -v(vdd) * i(vsupply)
let vref_draw = -v(vref) * i(vreference)
meas tran vdd_power avg vdd_draw from=8.75u to=28.75u
meas tran vref_power avg vref_draw from=8.75u to=28.75u
let analog_uw = (vdd_power + vref_power) * 1e6
echo "analog_power_uw = $&analog_uw"
.endc
