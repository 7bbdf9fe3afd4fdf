Comparator input-referred noise, a .noise estimate with the latch in reset and at its decision point

* SUPPLY AND BIAS
* The bias cell's 2 uA reaches the comparator's diode as an ideal current: its noise is common to
* both halves and leaves the differential output.
vsupply vdd 0 {vdd}
ibias vdd ibias 2u

* INPUTS
* During a conversion the top plates drive the inputs from about 1.5 pF each with no resistance in
* the path, so ideal sources at vcm stand in for them. The AC source is on inp: the gain and the
* input-referred noise are differential.
vinp inp 0 dc 0.75 ac 1
vinn inn 0 dc 0.75

* COMPARATOR AND ITS LOADS
* Each output drives a kit inverter, as in the top cell.
vstrobe strobe 0 dc 0
xdut inp inn strobe ibias outp outn vdd 0 comparator
xloadp outp 0 0 vdd vdd outp_b sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd vdd outn_b sky130_fd_sc_hd__inv_1

* LATCH AT ITS DECISION POINT
* The latch outputs are held through 1 GH: fixed for the operating point, open for the noise. In the
* first run the strobe is low and the hold sits at VDD, where the precharge puts them anyway. In the
* second it sits at VDD - 0.5 V, where the cross-coupled NMOS pair begins to conduct and the latch's
* input pair carries the clocked tail's current near the edge of saturation, as when a decision starts.
vhold hold 0 dc {vdd}
lholda hold xdut.la 1e9
lholdb hold xdut.lb 1e9
.nodeset v(xdut.qa)={vdd} v(xdut.qb)=0

.control
op
let supply = v(vdd)
let decide_level = supply - 0.5
set supply = "$&supply"
set decide_level = "$&decide_level"

* PREAMPLIFIER, LATCH IN RESET
* Output noise across the preamplifier outputs, integrated from 50 Hz to 1 GHz, divided by the
* low-frequency gain from the input.
noise v(xdut.op, xdut.om) vinp dec 20 50 1G
let preamp_out = onoise_total
setplot noise1
let preamp_gain = onoise_spectrum[0]/inoise_spectrum[0]
let noise_preamp = noise2.preamp_out/preamp_gain

* WHOLE COMPARATOR, LATCH AT ITS DECISION POINT
* Output noise across the latch outputs, divided by the low-frequency gain from the input. This is
* the preamplifier's noise and the latch's own noise divided by the preamplifier's gain, added as a
* root sum of squares.
alter vstrobe dc = $supply
alter vhold dc = $decide_level
noise v(xdut.la, xdut.lb) vinp dec 20 50 1G
let decide_out = onoise_total
setplot noise3
let decide_gain = onoise_spectrum[0]/inoise_spectrum[0]
let noise_decide = noise4.decide_out/decide_gain

* The latch's share is what the decision-point run adds to the preamplifier alone.
let latch_squared = noise_decide^2 - noise1.noise_preamp^2
let noise_latch = sqrt(latch_squared*(latch_squared gt 0))
let noise = sqrt(noise1.noise_preamp^2 + noise_latch^2)

let preamp_gain = noise1.preamp_gain
let latch_gain = decide_gain/preamp_gain
let noise_preamp_uv = noise1.noise_preamp*1e6
let noise_decide_uv = noise_decide*1e6
let noise_latch_uv = noise_latch*1e6
let noise_uv = noise*1e6
echo "preamp_gain = $&preamp_gain"
echo "latch_gain = $&latch_gain"
echo "noise_preamp_uv = $&noise_preamp_uv"
echo "noise_decide_uv = $&noise_decide_uv"
echo "noise_latch_uv = $&noise_latch_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
