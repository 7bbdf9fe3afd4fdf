Capacitance of the top plates and bridge nodes: the array, its reset switches and the comparator, in the conversion state

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
xbias 0 bias_out vcm vdd 0 bias
vbias bias_out ibias dc 0
.nodeset v(xbias.vn)=0.5 v(xbias.vp)={vdd-1.1} v(xbias.vgn)=1.4 v(xbias.x)=0.75
+ v(xbias.vgp)=0.35 v(vcm)=0.75

* CONTROLS
* Hold, reset switches open, comparator in its reset phase: the state in which the DAC steps settle.
vreset reset_top 0 dc 0
vstrobe strobe 0 dc 0

* BOTTOM PLATES
* Held at half the reference, as between steps
vplatep plate_p 0 dc {vref/2}
vplaten plate_n 0 dc {vref/2}

* ARRAY AND COMPARATOR
xdac plate_p plate_p plate_p plate_p plate_p plate_p plate_p plate_p plate_p plate_p plate_p plate_p
+ plate_n plate_n plate_n plate_n plate_n plate_n plate_n plate_n plate_n plate_n plate_n plate_n
+ top_p top_n bridge_p bridge_n reset_top vcm 0 cdac
xcomp top_p top_n strobe ibias outp outn vdd 0 comparator
.nodeset v(xcomp.qa)={vdd} v(xcomp.qb)=0

* DAC NODES
* Each node floats at vcm, where the reset left it, and 100 Mohm holds it there for the operating point.
* The off switch's leakage pulls it 5 mV off vcm through 1 Gohm at the fast corner, and 0.4 V
* through 1 Tohm at tt. The resistor adds only a real part to the admittance. While one node is measured
* the other three are held through 1 uF, as the array holds them against these loads: the input pair
* couples the two top plates through its tail.
rhold_top_p top_p vcm 100meg
rhold_top_n top_n vcm 100meg
rhold_bridge_p bridge_p vcm 100meg
rhold_bridge_n bridge_n vcm 100meg
cstill_top_p top_p 0 1u
cstill_top_n top_n 0 1u
cstill_bridge_p bridge_p 0 1u
cstill_bridge_n bridge_n 0 1u
iprobe_top_p 0 top_p dc 0 ac 0
iprobe_top_n 0 top_n dc 0 ac 0
iprobe_bridge_p 0 bridge_p dc 0 ac 0
iprobe_bridge_n 0 bridge_n dc 0 ac 0

.control
op

* OPERATING POINT
* ngspice falls back on a transient when the operating point fails, and a latch or the bias cell can
* come out of it in a state of another circuit. Stop unless the state is the one this bench holds.
let supply = v(vdd)
let common = v(vcm)
let bias_ua = i(vbias)*1e6
let drift = 0
foreach node top_p top_n bridge_p bridge_n
  let drift = max(drift, abs(v($node) - common))
end
let precharge = min(min(v(xcomp.la), v(xcomp.lb)), min(v(xcomp.xa), v(xcomp.xb)))
let held = abs(v(xcomp.qa) - v(xcomp.qb))
let wrong = (common lt 0.6) + (common gt 0.9) + (bias_ua lt 1) + (drift gt 2m)
let wrong = wrong + (precharge lt supply - 0.05) + (held lt supply/2)
if wrong gt 0
  echo "Error: the operating point is not the conversion state: vcm $&common V, bias $&bias_ua uA, nodes $&drift V off vcm, latch precharge $&precharge V, SR latch $&held V"
  quit 1
end
echo "vcm $&common V, comparator bias $&bias_ua uA, DAC nodes within $&drift V of vcm"

* NODE CAPACITANCE
* 1 A into one node at 1 MHz: the imaginary part of its admittance over omega is its capacitance to
* the small-signal ground, reset_top, vcm, the supplies and the held nodes alike. The node under test
* lets go of its hold for its own run.
foreach node top_p top_n bridge_p bridge_n
  alter cstill_$node = 0
  alter iprobe_$node acmag = 1
  ac lin 1 1meg 1meg
  let load = imag(1/v($node))/(2*pi*1e6)*1e15
  setplot const
  alter iprobe_$node acmag = 0
  alter cstill_$node = 1u
end

* The four runs are the plots ac1 to ac4, in the order of the loop.
let top_node_ff_p = ac1.load
let top_node_ff_n = ac2.load
let bridge_node_ff_p = ac3.load
let bridge_node_ff_n = ac4.load
echo "top_node_ff_p = $&top_node_ff_p"
echo "top_node_ff_n = $&top_node_ff_n"
echo "bridge_node_ff_p = $&bridge_node_ff_p"
echo "bridge_node_ff_n = $&bridge_node_ff_n"
.endc
.end
