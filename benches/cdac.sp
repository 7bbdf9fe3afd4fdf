DAC weights of the drawn array with its reset switches, loaded by the comparator input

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
* Each plate sits at half the reference, as between steps, and takes its turn as the AC drive.
vbp_p0 bpp0 0 dc {vref/2} ac 0
vbp_p1 bpp1 0 dc {vref/2} ac 0
vbp_p2 bpp2 0 dc {vref/2} ac 0
vbp_p3 bpp3 0 dc {vref/2} ac 0
vbp_p4 bpp4 0 dc {vref/2} ac 0
vbp_p5 bpp5 0 dc {vref/2} ac 0
vbp_p6 bpp6 0 dc {vref/2} ac 0
vbp_p7 bpp7 0 dc {vref/2} ac 0
vbp_p8 bpp8 0 dc {vref/2} ac 0
vbp_p9 bpp9 0 dc {vref/2} ac 0
vbp_p10 bpp10 0 dc {vref/2} ac 0
vbp_p11 bpp11 0 dc {vref/2} ac 0
vbp_n0 bpn0 0 dc {vref/2} ac 0
vbp_n1 bpn1 0 dc {vref/2} ac 0
vbp_n2 bpn2 0 dc {vref/2} ac 0
vbp_n3 bpn3 0 dc {vref/2} ac 0
vbp_n4 bpn4 0 dc {vref/2} ac 0
vbp_n5 bpn5 0 dc {vref/2} ac 0
vbp_n6 bpn6 0 dc {vref/2} ac 0
vbp_n7 bpn7 0 dc {vref/2} ac 0
vbp_n8 bpn8 0 dc {vref/2} ac 0
vbp_n9 bpn9 0 dc {vref/2} ac 0
vbp_n10 bpn10 0 dc {vref/2} ac 0
vbp_n11 bpn11 0 dc {vref/2} ac 0

* ARRAY AND ITS NEXT STAGE
* The drawn cell holds its reset switches, held open here.
xdac bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ top_p top_n bridge_p bridge_n reset_top vcm 0 cdac
xcomp top_p top_n strobe ibias outp outn vdd 0 comparator
.nodeset v(xcomp.qa)={vdd} v(xcomp.qb)=0

* TOP CELL WIRING
* python3 -m menkap.cdac puts the top cell's wire estimates on these nodes here.

* DAC NODES
* The top plates and bridge nodes float at vcm, where the reset left them. 100 Mohm holds them there for
* the operating point and is nothing beside the array's admittance at 1 MHz.
rhold_top_p top_p vcm 100meg
rhold_top_n top_n vcm 100meg
rhold_bridge_p bridge_p vcm 100meg
rhold_bridge_n bridge_n vcm 100meg
iprobe_top_p 0 top_p dc 0 ac 0
iprobe_top_n 0 top_n dc 0 ac 0
iprobe_bridge_p 0 bridge_p dc 0 ac 0
iprobe_bridge_n 0 bridge_n dc 0 ac 0

.control
op

* OPERATING POINT
* ngspice falls back on a transient when the operating point fails. Stop unless the state is the one
* this bench holds.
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

* PLATE SHARES
* One volt at 1 MHz on one bottom plate at a time moves the top plate of its half by the plate's share.
* The dummy plate takes no step and stays held.
setplot const
let shares_p = vector(11)
let shares_n = vector(11)
foreach side p n
  foreach plate 0 1 2 3 4 5 6 7 8 9 10
    alter vbp_$side$plate acmag = 1
    ac lin 1 1meg 1meg
    let share = mag(v(top_$side))
    set found = "$&share"
    setplot const
    let shares_{$side}[$plate] = $found
    alter vbp_$side$plate acmag = 0
  end
end

* NODE CAPACITANCE
* 1 A into one node, every plate held: the imaginary part of its admittance over omega
foreach node top_p top_n bridge_p bridge_n
  alter iprobe_$node acmag = 1
  ac lin 1 1meg 1meg
  let load = imag(1/v($node))/(2*pi*1e6)*1e15
  set found = "$&load"
  setplot const
  let cap_$node = $found
  alter iprobe_$node acmag = 0
end

* WEIGHTS
* Against the integer weights that the logic sums (rtl/menkap_weights.svh), after the best-fit gain
* of each half. R is the share of one unit of the first MSB-side plate (17 units) over one unit of the
* first LSB-side plate (20 units).
compose logic values 204 120 72 48 24 20 11 6 3 2 1
let worst = 0
foreach side p n
  let steps = shares_{$side}
  let gain = mean(steps*logic)/mean(logic*logic)
  let worst = max(worst, vecmax(abs(steps/gain - logic)))
  let ratio_$side = (shares_{$side}[0]/17)/(shares_{$side}[5]/20)
end
echo "weight_error_lsb = $&worst"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "top_cap_ff_p = $&cap_top_p"
echo "top_cap_ff_n = $&cap_top_n"
echo "bridge_cap_ff_p = $&cap_bridge_p"
echo "bridge_cap_ff_n = $&cap_bridge_n"
.endc
.end
