* Menkap held in power-down with the clock running, supply currents averaged once settled

.param period=312.5n duty=0.5 rise=1n
.param release=1 stop=4u
.include macro_fixture.spice

* INPUT
* A full-scale differential input, so that leakage through the off switches is at its largest
vin_p in_p_source 0 1.2
vin_n in_n_source 0 0
rin_p in_p_source vinp 1k
rin_n in_n_source vinn 1k

.control
save i(vsupply) i(vreference)
tran 5n 4u
meas tran vdd_current avg i(vsupply) from=2u to=4u
meas tran vref_current avg i(vreference) from=2u to=4u
let analog_ua = -(vdd_current + vref_current) * 1e6
echo "analog_pd_ua = $&analog_ua"
.endc
