DAC settling of the largest step on the drivers, the array, its reset switches and the comparator input

.options reltol=1e-4
.param max_step=50p
.csparam max_step={max_step}

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 200

* BIAS
xbias 0 bias_out vcm vdd 0 bias
vbias bias_out ibias dc 0
.nodeset v(xbias.vn)=0.5 v(xbias.vp)={vdd-1.1} v(xbias.vgn)=1.4 v(xbias.x)=0.75
+ v(xbias.vgp)=0.35 v(vcm)=0.75

* LOGIC SOURCES
* The plates start neutral with drive high, pairs 1, 2, 3, 6, 7, 8 and 10 at VREF and 0, 4, 5 and 9
* at GND (NEUTRAL_HIGH). reset_top falls at 50 ns and dac_p[0] rises at 200 ns, when the kick of the
* reset switches has died away. The strobe stays low, as it is while a step settles in a conversion.
vhigh logic_high 0 dc {vdd}
vlow logic_low 0 dc 0
vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vstep step_source 0 pwl(0 0 200n 0 200.1n {vdd})
vstrobe strobe 0 dc 0

* INPUTS
* The input switches are open, so the inputs only set their junctions.
vinp vinp 0 dc {vref/2}
vinn vinn 0 dc {vref/2}

* LOGIC BUFFERS
xbuf_sample logic_low 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_reset reset_source 0 0 vdd vdd reset_top sky130_fd_sc_hd__buf_2
xbuf_drive logic_high 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbuf_dac_p0 step_source 0 0 vdd vdd dac_p0 sky130_fd_sc_hd__buf_2
xbuf_dac_p1 logic_high 0 0 vdd vdd dac_p1 sky130_fd_sc_hd__buf_2
xbuf_dac_p2 logic_high 0 0 vdd vdd dac_p2 sky130_fd_sc_hd__buf_2
xbuf_dac_p3 logic_high 0 0 vdd vdd dac_p3 sky130_fd_sc_hd__buf_2
xbuf_dac_p4 logic_low 0 0 vdd vdd dac_p4 sky130_fd_sc_hd__buf_2
xbuf_dac_p5 logic_low 0 0 vdd vdd dac_p5 sky130_fd_sc_hd__buf_2
xbuf_dac_p6 logic_high 0 0 vdd vdd dac_p6 sky130_fd_sc_hd__buf_2
xbuf_dac_p7 logic_high 0 0 vdd vdd dac_p7 sky130_fd_sc_hd__buf_2
xbuf_dac_p8 logic_high 0 0 vdd vdd dac_p8 sky130_fd_sc_hd__buf_2
xbuf_dac_p9 logic_low 0 0 vdd vdd dac_p9 sky130_fd_sc_hd__buf_2
xbuf_dac_p10 logic_high 0 0 vdd vdd dac_p10 sky130_fd_sc_hd__buf_2
xbuf_dac_n0 logic_low 0 0 vdd vdd dac_n0 sky130_fd_sc_hd__buf_2
xbuf_dac_n1 logic_high 0 0 vdd vdd dac_n1 sky130_fd_sc_hd__buf_2
xbuf_dac_n2 logic_high 0 0 vdd vdd dac_n2 sky130_fd_sc_hd__buf_2
xbuf_dac_n3 logic_high 0 0 vdd vdd dac_n3 sky130_fd_sc_hd__buf_2
xbuf_dac_n4 logic_low 0 0 vdd vdd dac_n4 sky130_fd_sc_hd__buf_2
xbuf_dac_n5 logic_low 0 0 vdd vdd dac_n5 sky130_fd_sc_hd__buf_2
xbuf_dac_n6 logic_high 0 0 vdd vdd dac_n6 sky130_fd_sc_hd__buf_2
xbuf_dac_n7 logic_high 0 0 vdd vdd dac_n7 sky130_fd_sc_hd__buf_2
xbuf_dac_n8 logic_high 0 0 vdd vdd dac_n8 sky130_fd_sc_hd__buf_2
xbuf_dac_n9 logic_low 0 0 vdd vdd dac_n9 sky130_fd_sc_hd__buf_2
xbuf_dac_n10 logic_high 0 0 vdd vdd dac_n10 sky130_fd_sc_hd__buf_2

* DRIVERS, ARRAY, SWITCH AND COMPARATOR
xdriver dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 drive
+ bp_p11 bp_p10 bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n11 bp_n10 bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ vref vdd 0 dac_driver
xdac bp_p11 bp_p10 bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n11 bp_n10 bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ top_p top_n bridge_p bridge_n reset_top vcm 0 cdac
xswitch vinp vinn sample
+ bp_p11 bp_p10 bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n11 bp_n10 bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ vdd 0 sample_switch
xcomp top_p top_n strobe ibias outp outn vdd 0 comparator
.nodeset v(xcomp.qa)={vdd} v(xcomp.qb)=0

* WIRE ESTIMATES OF THE TOP CELL
cw_top_p top_p 0 0.5f
cw_top_n top_n 0 0.5f
cw_bp_p0 bp_p0 0 1.5f
cw_bp_p1 bp_p1 0 1.5f
cw_bp_p2 bp_p2 0 1.5f
cw_bp_p3 bp_p3 0 1.5f
cw_bp_p4 bp_p4 0 1.5f
cw_bp_p5 bp_p5 0 1.5f
cw_bp_p6 bp_p6 0 1.5f
cw_bp_p7 bp_p7 0 1.5f
cw_bp_p8 bp_p8 0 1.5f
cw_bp_p9 bp_p9 0 1.5f
cw_bp_p10 bp_p10 0 1.5f
cw_bp_p11 bp_p11 0 1.5f
cw_bp_n0 bp_n0 0 1.5f
cw_bp_n1 bp_n1 0 1.5f
cw_bp_n2 bp_n2 0 1.5f
cw_bp_n3 bp_n3 0 1.5f
cw_bp_n4 bp_n4 0 1.5f
cw_bp_n5 bp_n5 0 1.5f
cw_bp_n6 bp_n6 0 1.5f
cw_bp_n7 bp_n7 0 1.5f
cw_bp_n8 bp_n8 0 1.5f
cw_bp_n9 bp_n9 0 1.5f
cw_bp_n10 bp_n10 0 1.5f
cw_bp_n11 bp_n11 0 1.5f
cw_vcm vcm 0 8f
cw_sample sample 0 30f
cw_reset reset_top 0 20f
cw_drive drive 0 30f

.control
op

* OPERATING POINT
* Stop unless the bias runs, the reset holds the DAC nodes at vcm, every plate sits at its neutral
* level, the comparator is in its reset phase and the input switches are off.
let supply = v(vdd)
let reference = v(vref)
let common = v(vcm)
let bias_ua = i(vbias)*1e6
let drift = 0
foreach node top_p top_n bridge_p bridge_n
  let drift = max(drift, abs(v($node) - common))
end
let plate_error = 0
foreach i 1 2 3 6 7 8 10 11
  let plate_error = max(plate_error, abs(v(bp_p$i) - reference))
  let plate_error = max(plate_error, abs(v(bp_n$i) - reference))
end
foreach i 0 4 5 9
  let plate_error = max(plate_error, abs(v(bp_p$i)))
  let plate_error = max(plate_error, abs(v(bp_n$i)))
end
let controls = min(v(drive), v(reset_top)) - max(v(sample), v(dac_p0))
let precharge = min(min(v(xcomp.la), v(xcomp.lb)), min(v(xcomp.xa), v(xcomp.xb)))
let held = abs(v(xcomp.qa) - v(xcomp.qb))
let gates = max(v(xswitch.gate_p), v(xswitch.gate_n))
let wrong = (common lt 0.6) + (common gt 0.9) + (bias_ua lt 1) + (drift gt 2m)
let wrong = wrong + (plate_error gt 10m) + (controls lt supply - 0.05)
let wrong = wrong + (precharge lt supply - 0.05) + (held lt supply/2) + (gates gt 0.1)
if wrong gt 0
  echo "Error: the operating point is not the neutral state: vcm $&common V, bias $&bias_ua uA, nodes $&drift V off vcm, plates $&plate_error V off their levels, controls $&controls V, latch precharge $&precharge V, SR latch $&held V, switch gates $&gates V"
  quit 1
end
echo "vcm $&common V, comparator bias $&bias_ua uA, DAC nodes within $&drift V of vcm, plates within $&plate_error V of their levels"
setplot const
let supply = op1.vdd
let reference = op1.vref

tran 10p 800n 0 $&max_step

* STEP
let half = supply/2
let differential = v(top_p) - v(top_n)
meas tran edge when v(dac_p0)=$&half rise=1
meas tran before avg differential from=180n to=200n
meas tran after avg differential from=750n to=800n
let move = after - before
let share = move/reference
if (share lt 0.3) + (share gt 0.45)
  echo "Error: the step moved the top plates by $&move V, $&share of VREF, where 17 units of about 45 on the top plate give 0.38"
  quit 1
end

* SETTLED LEVEL
* The last 150 ns must lie within 0.1 % of the move of their own final mean.
let late = time ge 650n
let spread = vecmax(late*abs(differential - after))/move
if spread gt 1m
  echo "Error: the step has not settled: the last 150 ns stray $&spread of the move from the final level"
  quit 1
end

* CROSSINGS
* The step is not a single pole. The plate slews up on its pull-up, and the neighbouring plates, kicked
* up with the top plate, hold it above its final level until their drivers bring them back. Each figure
* is the last fall of the error magnitude through its level, so the return from the overshoot counts.
let error = abs(differential - after)/move
let overshoot = vecmax((time gt edge)*(differential - after))/move
meas tran cross_10 when error=0.1 fall=last
meas tran cross_1 when error=0.01 fall=last
let check = edge + 146n
meas tran at_check find differential at=$&check
let wrong = (cross_10 le edge) + (cross_1 le cross_10) + (cross_1 ge 650n)
if wrong gt 0
  echo "Error: the crossings are out of order: edge $&edge s, 10 % at $&cross_10 s, 1 % at $&cross_1 s"
  quit 1
end

let dac_final_v = after
let dac_move_v = move
let dac_tau_ns = (cross_1 - cross_10)/ln(10)*1e9
let dac_delay_ns = (cross_10 - edge)*1e9
let dac_residual_146ns = abs(after - at_check)/move
* step 1 weighs 204 LSB (rtl/menkap_weights.svh)
let dac_settle_error_lsb = abs(after - at_check)/(move/204)
let dac_overshoot = overshoot
let max_step_ps = $&max_step*1e12
echo "maximum time step $&max_step_ps ps"
echo "dac_final_v = $&dac_final_v"
echo "dac_move_v = $&dac_move_v"
echo "dac_tau_ns = $&dac_tau_ns"
echo "dac_delay_ns = $&dac_delay_ns"
echo "dac_residual_146ns = $&dac_residual_146ns"
echo "dac_settle_error_lsb = $&dac_settle_error_lsb"
echo "dac_overshoot = $&dac_overshoot"
.endc
.end
