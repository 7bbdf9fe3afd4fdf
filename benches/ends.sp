Menkap conversions near both ends of full scale at two input common modes

.param period=312.5n duty=0.5 rise=1n max_step=5n
.param release=1u stop=29u
.include macro_fixture.spice

* INPUT
* 98% of full scale, alternating sign, at 0.6 V and then 0.7 V common mode. The first code is
* discarded; the last four are judged.
vin_p in_p_source 0 pwl(0 1.188 7u 1.188 7.001u 0.012 12u 0.012 12.001u 1.188
+ 17u 1.188 17.001u 0.112 22u 0.112 22.001u 1.288)
vin_n in_n_source 0 pwl(0 0.012 7u 0.012 7.001u 1.188 12u 1.188 12.001u 0.012
+ 17u 0.012 17.001u 1.288 22u 1.288 22.001u 0.112)
rin_p in_p_source vinp 1k
rin_n in_n_source vinn 1k

.csparam max_step={max_step}

.control
save v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.top_p) v(xdut.top_n) v(xdut.bridge_p) v(xdut.bridge_n)
tran 5n 29u 0 $&max_step

* LOWEST DAC NODE
* Top plates and bridge nodes from the first conversion on; below ground the reset switches'
* junctions conduct and leak charge off the array.
let lowest = 10
foreach node top_p top_n bridge_p bridge_n
  meas tran node_min min v(xdut.$node) from=3u to=29u
  let lowest = min(lowest, node_min)
  echo "$node minimum = $&node_min"
end
echo "dac_node_min_v = $&lowest"

linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vinp) v(vinn) v(valid) v(xdut.reset_top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
