Bias cell start-up from PD release and from supply ramps

.param ramped=0 pdon=0 tramp=10u

* SUPPLY
vsup vsrc 0 PWL(0 {vdd*(1-ramped)} 1u {vdd*(1-ramped)} {1u+tramp} {vdd})
rsup vsrc vdd 2

* PD DRIVE
vpd pdsrc 0 PULSE({pdon*vdd} 0 1u 1n 1n 1 2)
rpd pdsrc pdin 100
xbuf pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* CELL AND LOADS
xdut pd ibias vcm vdd 0 bias
vtail ibias tail 0
xload tail tail 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top plates and bridge nodes, held on vcm through PD and wake
ctop vcm 0 6.2p

.nodeset v(xdut.vn)=0.5 v(xdut.vp)={vdd-1.1} v(xdut.vgn)=1.4 v(xdut.x)=0.75
+ v(xdut.vgp)=0.35 v(vcm)=0.75

* Trapezoidal integration rang on the tail current at fast and 0 C, 6.6 % each way from step to step
* for 10 us after PD release, and the ringing alone crossed the 5 % band.
.options method=gear

.control
save i(vtail) v(vcm)

* RUNNING CURRENT
op
let irun = i(vtail)
let bias_ua = irun*1e6
let vcm_v = v(vcm)
set irun = "$&irun"
set bias_ua = "$&bias_ua"
set vcm_v = "$&vcm_v"

* CASES
* Each run ends 20 us after its timing origin: PD falling at 1 us, or VDD reaching its corner value.
set worst = 0
set length = 20u
foreach case 0 1 2
  if $case eq 0
    set label = "pd release"
    set origin = 1u
    alterparam pdon=1
    alterparam ramped=0
    reset
    save i(vtail) v(vcm)
    tran 10n 21u 0 20n
  end
  if $case eq 1
    set label = "10 us ramp"
    set origin = 11u
    alterparam pdon=0
    alterparam ramped=1
    alterparam tramp=10u
    reset
    save i(vtail) v(vcm)
    tran 10n 31u 0 20n
  end
  if $case eq 2
    set label = "1 ms ramp"
    set origin = 1001u
    alterparam pdon=0
    alterparam ramped=1
    alterparam tramp=1m
    reset
    save i(vtail) v(vcm)
    tran 10n 1021u 0 200n
  end

  let outside = abs(i(vtail) - $irun) gt 0.05*$irun
  let index = vector(length(time))
  let last = vecmax(outside * (time ge $origin) * (index + 1)) - 1
  if last lt 0
    let settle = 0
  else
    if last ge length(time) - 1
      let settle = $length
    else
      let settle = time[last + 1] - $origin
    end
  end
  let settle_us = settle*1e6
  let vcm_end = v(vcm)[length(time) - 1]
  if last ge length(time) - 1
    echo "$label: tail never within 5% in the run, vcm $&vcm_end V at the end"
  else
    echo "$label: tail within 5% after $&settle_us us, vcm $&vcm_end V at the end"
  end
  if settle gt $worst
    set worst = "$&settle"
  end
end

* An operating point stuck at zero would let a dead cell match itself, so it counts as never settling.
if $irun lt 1e-7
  set worst = $length
end

let startup_us = $worst*1e6
echo "startup_us = $&startup_us"
echo "bias_ua = $bias_ua"
echo "vcm_v = $vcm_v"
.endc

.end
