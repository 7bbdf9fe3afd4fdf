Comparator offset on a slow differential ramp, strobed at 3.2 MHz, one mismatch sample a run

* SUPPLIES AND BIAS
* The bias cell at the corner feeds the tail and sets the input common mode.
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
xbias 0 ibias vcm vdd 0 bias
.nodeset v(xbias.vn)=0.5 v(xbias.vp)={vdd-1.1} v(xbias.vgn)=1.4 v(xbias.x)=0.75
+ v(xbias.vgp)=0.35 v(vcm)=0.75

* INPUTS
* The differential input ramps from -20 mV to +20 mV in 20 us about vcm: 0.625 mV between
* decisions. Each input is a top plate, about 3.3 pF, here fed through 10 kohm so that each
* decision's kickback has died out (33 ns) long before the next.
vrampp rampp vcm pwl(0 -0.01 0.5u -0.01 20.5u 0.01 22u 0.01)
vrampn rampn vcm pwl(0 0.01 0.5u 0.01 20.5u -0.01 22u -0.01)
rinp rampp inp 10k
rinn rampn inn 10k
ctopp inp 0 3.3p
ctopn inn 0 3.3p

* STROBE
* 3.2 MHz, high to decide, from the logic through a kit buffer with 1 ns edges behind 100 ohm.
vstrobe strobe_src 0 pulse(0 {vdd} 0.3u 1n 1n 155.25n 312.5n)
rstrobe strobe_src strobe_in 100
xbstrobe strobe_in 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_2

* COMPARATOR AND ITS LOADS
* Each output drives a kit inverter, as in the top cell.
xdut inp inn strobe ibias outp outn vdd 0 comparator
xloadp outp 0 0 vdd_logic vdd_logic outp_b sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd_logic vdd_logic outn_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(strobe) v(rampp) v(rampn)
tran 1n 21u
let supply = vecmax(v(vdd))
* The first decision is at 0.3 us, with the input 20 mV low, so outp is low from then on until the
* input passes the offset. A comparator that never flips leaves the measure empty and the run fails.
meas tran flip when v(outp)=$&supply/2 rise=1 td=0.5u
* The decision that flipped came at the last rising strobe before the output rose.
let decided = 0.3u + floor((flip - 0.3u)/312.5n)*312.5n
meas tran vp find v(rampp) at=$&decided
meas tran vn find v(rampn) at=$&decided
* The decision just before it saw 0.625 mV less: the threshold is taken half a step below.
let offset_mv = (vp - vn)*1e3 - 0.3125
echo "offset_mv = $&offset_mv"
* Decision time, from the buffered strobe's rise to outp's, at the decision that flipped. Its input
* was within one 0.625 mV step of the threshold, less than the 1.17 mV of half an LSB, so it decides
* no faster than the plan's case of half an LSB.
let before = decided - 10n
meas tran strobed when v(strobe)=$&supply/2 rise=1 td=$&before
let decide_ns = (flip - strobed)*1e9
echo "decide_ns = $&decide_ns"
.endc
.end
