Comparator input-referred noise, a .noise estimate with the latch in its integration phase

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vpd pd 0 dc 0
xbias pd bias_out vcm vdd 0 bias
vbias bias_out ibias dc 0
.nodeset v(xbias.vn)=0.5 v(xbias.vp)={vdd-1.1} v(xbias.vgn)=1.4 v(xbias.x)=0.75
+ v(xbias.vgp)=0.35 v(vcm)=0.75

* INPUTS
* Ideal sources on vcm stand in for the top plates, about 3.3 pF each with no resistance in the
* path. The AC source is on inp: the gain and the input-referred noise are differential.
vinp inp vcm dc 0 ac 1
vinn inn vcm dc 0

* COMPARATOR AND ITS LOADS
* The strobe is high for the noise runs and rises in 100 ps in the transient.
vstrobe strobe 0 dc {vdd} pulse(0 {vdd} 1n 100p 100p 20n 40n)
xdut inp inn strobe ibias outp outn vdd 0 comparator
xloadp outp 0 0 vdd vdd outp_b sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd vdd outn_b sky130_fd_sc_hd__inv_1
.nodeset v(xdut.qa)={vdd} v(xdut.qb)=0

* LATCH HOLDS
* The x nodes are held through 1 GH: fixed for the operating point, open for the noise. The latch
* outputs stay at VDD until the cross-coupled pair turns on, so the noise runs tie them there
* through 1 ohm, which also keeps the pair from regenerating in a small-signal run. The transient
* opens the 1 ohm ties, and holds the x nodes at VDD, where their inductors carry no current.
vhold hold 0 dc {vdd}
lholda hold xdut.xa 1e9
lholdb hold xdut.xb 1e9
vtop top 0 dc {vdd}
rtopa top xdut.la 1 noisy=0
rtopb top xdut.lb 1 noisy=0

.control
op
setplot const
let supply = op1.vdd
let bias_ua = op1.vbias#branch*1e6

* INTEGRATION WINDOW
* Balanced input, from the strobe to the first latch output 50 mV below VDD, where the
* cross-coupled pair takes over. The x nodes' fall by then spans the hold points.
alter rtopa 1e12
alter rtopb 1e12
let half = supply/2
let start = supply - 0.05
set half = "$&half"
set start = "$&start"
save v(strobe) v(xdut.xa) v(xdut.la)
tran 2p 5n 0 2p
meas tran strobe_time when v(strobe)=$half rise=1
meas tran release_time when v(xdut.la)=$start fall=1
meas tran x_at_release find v(xdut.xa) when v(xdut.la)=$start fall=1
setplot const
let window = tran1.release_time - tran1.strobe_time
let fall = supply - tran1.x_at_release
alter rtopa 1
alter rtopb 1
* A save list leaves .noise with nothing to write: clear it.
delete all

let worst_latch = 0
let worst_drop = 0
let worst_preamp = 0
let worst_gain = 0

* HOLD POINTS
* Each point runs the preamplifier outputs and the x nodes at the same bias. A held x node would
* integrate over its own RC, far longer than a decision, so the latch's density is weighted by the
* integration window instead, sinc squared of pi f T, and taken to 10 GHz, where the window still
* passes some noise.
foreach step 1 2 3 4 5
  destroy all
  setplot const
  let drop = fall*$step/5
  let level = supply - drop
  set level = "$&level"
  alter vhold dc = $level
  noise v(xdut.op, xdut.om) vinp dec 20 50 10G
  noise v(xdut.xa, xdut.xb) vinp dec 20 50 10G
  setplot const

  * trapezoids on the log grid
  let freq = real(noise1.frequency)
  let count = length(freq)
  let steps = freq[1,count-1] - freq[0,count-2]

  * preamplifier, output to 1 GHz over its 50 Hz gain
  let preamp_gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
  let density = noise1.onoise_spectrum^2*(freq le 1e9)
  let area = mean((density[1,count-1] + density[0,count-2])*steps/2)*(count - 1)
  let noise_preamp = sqrt(area)/preamp_gain

  * latch, beyond the preamplifier's input density and referred through its 50 Hz gain
  let response = noise1.onoise_spectrum/noise1.inoise_spectrum/preamp_gain
  let own = noise3.inoise_spectrum^2 - noise1.inoise_spectrum^2
  let angle = pi*freq*window
  let density = own*(own gt 0)*response^2*(sin(angle)/angle)^2
  let area = mean((density[1,count-1] + density[0,count-2])*steps/2)*(count - 1)
  let noise_latch = sqrt(area)

  let noise_latch_uv = noise_latch*1e6
  echo "x nodes $&drop V below VDD: latch $&noise_latch_uv uV"
  if noise_latch gt worst_latch
    let worst_latch = noise_latch
    let worst_drop = drop
    let worst_preamp = noise_preamp
    let worst_gain = preamp_gain
  end
end

* WORST POINT
let noise = sqrt(worst_preamp^2 + worst_latch^2)
let window_ns = window*1e9
let fall_v = fall
let hold_drop_v = worst_drop
let preamp_gain = worst_gain
let noise_preamp_uv = worst_preamp*1e6
let noise_latch_uv = worst_latch*1e6
let noise_uv = noise*1e6
echo "A .noise estimate at the worst hold point: ngspice has no periodic noise analysis"
echo "bias_ua = $&bias_ua"
echo "window_ns = $&window_ns"
echo "fall_v = $&fall_v"
echo "hold_drop_v = $&hold_drop_v"
echo "preamp_gain = $&preamp_gain"
echo "noise_preamp_uv = $&noise_preamp_uv"
echo "noise_latch_uv = $&noise_latch_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
