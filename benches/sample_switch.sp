Sampling switch with its CDAC load, settling, stress, hold and power

* MIM UNIT GROUPS
* One instance for each 4 um unit, so every unit keeps its own model. c1 (metal3) is the bottom plate.
.subckt units1 top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends
.subckt units2 top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends
.subckt units5 top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends

* CDAC HALF
* Units per plate 20 10 4 3 2 on the top plate and 20 10 6 4 2 1 1 on the bridge node. The bridge
* has its capm plate on the bridge node and its metal3 plate on the top plate.
.subckt dac_half bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 top bridge
x0a top bp0 units5
x0b top bp0 units5
x0c top bp0 units5
x0d top bp0 units5
x1a top bp1 units5
x1b top bp1 units5
x2a top bp2 units2
x2b top bp2 units2
x3a top bp3 units2
x3b top bp3 units1
x4a top bp4 units2
x5a bridge bp5 units5
x5b bridge bp5 units5
x5c bridge bp5 units5
x5d bridge bp5 units5
x6a bridge bp6 units5
x6b bridge bp6 units5
x7a bridge bp7 units5
x7b bridge bp7 units1
x8a bridge bp8 units2
x8b bridge bp8 units2
x9a bridge bp9 units2
x10a bridge bp10 units1
x11a bridge bp11 units1
xbra bridge top units2
xbrb bridge top units2
* estimated wire loads
cwt top 0 20f
cwb bridge 0 10f
cw0 bp0 0 8f
cw1 bp1 0 6f
cw2 bp2 0 4f
cw3 bp3 0 4f
cw4 bp4 0 4f
cw5 bp5 0 8f
cw6 bp6 0 6f
cw7 bp7 0 5f
cw8 bp8 0 4f
cw9 bp9 0 3f
cw10 bp10 0 3f
cw11 bp11 0 3f
.ends

* SUPPLIES
vsw vdd_sw 0 {vdd}
vbuf vdd_buf 0 {vdd}

* INPUT
* Differential levels +1.2 -1.2 +0.3 -0.7 0 +1.32 -1.32, each set 20 ns after the sample before it
* ends. The last two cycles are 10% beyond full scale and jump to the opposite extreme for the hold.
vsrcp srcp 0 pwl(0 1.2 1.30125u 1.2 1.31125u 0 3.30125u 0 3.31125u 0.75 5.30125u 0.75 5.31125u 0.25
+ 7.30125u 0.25 7.31125u 0.6 9.30125u 0.6 9.31125u 1.26 15.30125u 1.26 15.31125u -0.06
+ 21.30125u -0.06 21.31125u 1.26)
vsrcn srcn 0 pwl(0 0 1.30125u 0 1.31125u 1.2 3.30125u 1.2 3.31125u 0.45 5.30125u 0.45 5.31125u 0.95
+ 7.30125u 0.95 7.31125u 0.6 9.30125u 0.6 9.31125u -0.06 15.30125u -0.06 15.31125u 1.26
+ 21.30125u 1.26 21.31125u -0.06)
rsp srcp vinp 1k
rsn srcn vinn 1k

* COMMON MODE
* vcm drops to VSS at 26.5 us for the power-down check.
vvcm vcm_src 0 pwl(0 0.75 26.5u 0.75 26.6u 0)
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* CONTROLS
* Samples start at 0.5 2.5 4.5 6.5 8.5 14.5 20.5 us. reset_top falls 625 ns after the start and
* sample 156.25 ns later. The 6 us cycle from 8.5 us is one conversion period for the power. In the
* last two cycles reset_top stays high, so the bottom plates hold against a fixed top plate while
* the input sits at the opposite extreme.
vsmp smp_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.28125u {vdd} 1.28225u 0
+ 2.5u 0 2.501u {vdd} 3.28125u {vdd} 3.28225u 0 4.5u 0 4.501u {vdd} 5.28125u {vdd} 5.28225u 0
+ 6.5u 0 6.501u {vdd} 7.28125u {vdd} 7.28225u 0 8.5u 0 8.501u {vdd} 9.28125u {vdd} 9.28225u 0
+ 14.5u 0 14.501u {vdd} 15.28125u {vdd} 15.28225u 0 20.5u 0 20.501u {vdd} 21.28125u {vdd} 21.28225u 0)
vrst rst_src 0 pwl(0 {vdd} 1.125u {vdd} 1.126u 0 2.5u 0 2.501u {vdd}
+ 3.125u {vdd} 3.126u 0 4.5u 0 4.501u {vdd} 5.125u {vdd} 5.126u 0 6.5u 0 6.501u {vdd}
+ 7.125u {vdd} 7.126u 0 8.5u 0 8.501u {vdd} 9.125u {vdd} 9.126u 0 14.5u 0 14.501u {vdd})
rsmp smp_src smp_a 100
rrst rst_src rst_a 100
xbsmp smp_a 0 0 vdd_buf vdd_buf smp sky130_fd_sc_hd__buf_2
xbrst rst_a 0 0 vdd_buf vdd_buf rst sky130_fd_sc_hd__buf_2

* SWITCH AND LOAD
xdut vinp vinn smp rst vcm
+ bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ topp topn brp brn vdd_sw 0 sample_switch
xdacp bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bpp10 bpp11 topp brp dac_half
xdacn bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpn10 bpn11 topn brn dac_half

.control
save v(srcp) v(srcn) v(vinp) v(vinn) v(smp) v(rst) v(vcm) v(vdd_sw) i(vsw)
save v(topp) v(topn) v(brp) v(brn)
save v(bpp0) v(bpp1) v(bpp2) v(bpp3) v(bpp4) v(bpp5) v(bpp6) v(bpp7) v(bpp8) v(bpp9) v(bpp10) v(bpp11)
save v(bpn0) v(bpn1) v(bpn2) v(bpn3) v(bpn4) v(bpn5) v(bpn6) v(bpn7) v(bpn8) v(bpn9) v(bpn10) v(bpn11)
save v(xdut.gate_p) v(xdut.boost_p) v(xdut.base_p) v(xdut.ctrl_p) v(xdut.casc_p)
save v(xdut.gate_n) v(xdut.boost_n) v(xdut.base_n) v(xdut.ctrl_n) v(xdut.casc_n) v(xdut.sample_b) v(xdut.release)
option method=gear
tran 5n 29u

let lsb = 2.4/1024
let vsup = vecmax(v(vdd_sw))
compose weight values 240 120 48 36 24 20 10 6 4 2 1 1
compose rise values 0.5e-6 2.5e-6 4.5e-6 6.5e-6 8.5e-6 14.5e-6 20.5e-6 26.5e-6

* SETTLING AT THE SAMPLING INSTANT
* Each plate holds bottom minus top (or bridge) voltage; the ideal is the source difference.
let settle = 0
let k = 0
repeat 7
  let ts = rise[k] + 625.5e-9
  meas tran sp find v(srcp) at=$&ts
  meas tran sn find v(srcn) at=$&ts
  meas tran tp find v(topp) at=$&ts
  meas tran tn find v(topn) at=$&ts
  meas tran bp find v(brp) at=$&ts
  meas tran bn find v(brn) at=$&ts
  let err = abs((tp - bp) - (tn - bn))
  if err gt settle
    let settle = err
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran vp find v(bpp$i) at=$&ts
    meas tran vn find v(bpn$i) at=$&ts
    if $i lt 5
      let err = abs((vp - tp) - (vn - tn) - (sp - sn))
    else
      let err = abs((vp - bp) - (vn - bn) - (sp - sn))
    end
    if err gt settle
      let settle = err
    end
  end
  let k = k + 1
end

* STRESS ON CONDUCTING SWITCHES
let stress = 0
let track = v(smp) gt 0.5*vsup
let reset = v(rst) gt 0.5*vsup
foreach s p n
  let worst = vecmax(track*abs(v(xdut.gate_$s) - v(vin$s)))
  if worst gt stress
    let stress = worst
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11
    let worst = vecmax(track*abs(v(xdut.gate_$s) - v(bp$s$i)))
    if worst gt stress
      let stress = worst
    end
    let worst = vecmax(track*abs(v(vin$s) - v(bp$s$i)))
    if worst gt stress
      let stress = worst
    end
  end
end
foreach node topp topn brp brn
  let worst = vecmax(reset*abs(v(rst) - v($node)))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(reset*abs(v($node) - v(vcm)))
  if worst gt stress
    let stress = worst
  end
end
let worst = vecmax(reset*abs(v(rst) - v(vcm)))
if worst gt stress
  let stress = worst
end

* Bootstrap devices are checked over the whole run, on or off.
foreach s p n
  let g = v(xdut.gate_$s)
  let ct = v(xdut.boost_$s)
  let cb = v(xdut.base_$s)
  let x = v(xdut.ctrl_$s)
  let m = v(xdut.casc_$s)
  let worst = vecmax(abs(g - ct))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(v(vdd_sw) - ct))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(v(vdd_sw) - g))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(x - ct))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(x - g))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(x - cb))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(g - cb))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(x - v(smp)))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(cb - v(smp)))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(cb - v(vin$s)))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(cb - v(xdut.release)))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(g - m))
  if worst gt stress
    let stress = worst
  end
  let worst = vecmax(abs(v(vdd_sw) - m))
  if worst gt stress
    let stress = worst
  end
end

* HOLD
* Weighted droop of the held differential over 5 us, against the input at the opposite extreme.
let droop = 0
let plate = 0
let k = 5
repeat 2
  let ta = rise[k] + 831.25e-9
  let tb = ta + 5e-6
  let held = 0
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran pa find v(bpp$i) at=$&ta
    meas tran na find v(bpn$i) at=$&ta
    meas tran pb find v(bpp$i) at=$&tb
    meas tran nb find v(bpn$i) at=$&tb
    let change = (pb - nb) - (pa - na)
    let held = held + weight[$i]*change/512
    if abs(change) gt plate
      let plate = abs(change)
    end
  end
  if abs(held) gt droop
    let droop = abs(held)
  end
  let k = k + 1
end

* GATES OFF
let hold = 0*time
let k = 0
repeat 7
  let fa = rise[k] + 802.25e-9
  let fb = rise[k+1] - 10e-9
  let hold = hold + (time gt fa)*(time lt fb)
  let k = k + 1
end
let gateoff = vecmax(hold*v(xdut.gate_p))
let worst = vecmax(hold*v(xdut.gate_n))
if worst gt gateoff
  let gateoff = worst
end

* POWER
meas tran charge integ i(vsw) from=8.5u to=13.5u
meas tran idle avg i(vsw) from=27.5u to=28.5u
let power = -charge*vsup/5e-6

let settle_lsb = settle/lsb
let droop_lsb = droop/lsb
let plate_lsb = plate/lsb
let stress_volts = stress
let power_uw = power*1e6
let gate_mv = gateoff*1e3
let pd_na = -idle*1e9
echo "settle_error_lsb = $&settle_lsb"
echo "stress_v = $&stress_volts"
echo "switch_power_uw = $&power_uw"
echo "hold_droop_lsb = $&droop_lsb"
echo "hold_plate_droop_lsb = $&plate_lsb"
echo "gate_off_mv = $&gate_mv"
echo "pd_current_na = $&pd_na"
.endc
.end
