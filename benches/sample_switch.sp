Sampling switch on the CDAC and its drivers: settling and power

.options reltol=1e-4 method=gear
.param step_limit=1n
.csparam step_limit={step_limit}

* SUPPLIES
vswitch vdd_sw 0 {vdd}
vlogic vdd_buf 0 {vdd}
vreference vref_src 0 {vref}
rreference vref_src vref 200

* COMMON MODE
* The bias cell drives vcm, as in the top cell, so that the charge that the plates' kick pushes through
* the reset switches lands on its real buffer. Its ibias feeds the comparator, which loads the top
* plates with its input pair; the comparator's strobe stays low.
vbias vdd_bias 0 {vdd}
xbias 0 ibias vcm vdd_bias 0 bias
xcomp topp topn 0 ibias outp outn vdd_bias 0 comparator

* DEFINED START
* With the strobe low the comparator's SR latch holds, and the operating point leaves it balanced at
* mid-rail for the transient to resolve at a moment of its own. Start it set, and the bias cell at
* its running state, as the start-up bench does.
.nodeset v(xbias.vn)=0.5 v(xbias.vp)={vdd-1.1} v(xbias.vgn)=1.4 v(xbias.x)=0.75 v(xbias.vgp)=0.35
+ v(vcm)=0.75 v(xcomp.qa)={vdd} v(xcomp.qb)=0

* INPUT
* Full scale plus 10%, alternating sign. Each change comes during the conversion, so the held
* plates see the opposite extreme and the next sample starts from the opposite driver level.
vsourcep srcp 0 pwl(0 1.26 1.8u 1.26 1.81u -0.06 6.8u -0.06 6.81u 1.26)
vsourcen srcn 0 pwl(0 -0.06 1.8u -0.06 1.81u 1.26 6.8u 1.26 6.81u -0.06)
rsourcep srcp vinp 1k
rsourcen srcn vinn 1k

* CONTROLS
* Conversions start at 0.3, 5.3 and 10.3 us. The drivers hold the plates between conversions at
* the level opposite to the next sample, while reset_top holds the top plates at vcm: the state at the
* end of a conversion of the opposite full scale. Each sample then moves the bottom plates by 1.32 V,
* the largest step from one channel to the next.
vsample sample_src 0 pwl(0 0 0.3u 0 0.301u {vdd} 1.08125u {vdd} 1.08225u 0
+ 5.3u 0 5.301u {vdd} 6.08125u {vdd} 6.08225u 0 10.3u 0 10.301u {vdd} 11.08125u {vdd} 11.08225u 0)
vreset reset_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.3u 0 0.301u {vdd} 0.925u {vdd} 0.926u 0
+ 1.3u 0 1.301u {vdd} 4.9u {vdd} 4.901u 0 5.3u 0 5.301u {vdd} 5.925u {vdd} 5.926u 0
+ 6.3u 0 6.301u {vdd} 9.9u {vdd} 9.901u 0 10.3u 0 10.301u {vdd} 10.925u {vdd} 10.926u 0)
vdrive drive_src 0 pwl(0 {vdd} 0.14375u {vdd} 0.14475u 0 1.2375u 0 1.2385u {vdd}
+ 5.14375u {vdd} 5.14475u 0 6.2375u 0 6.2385u {vdd} 10.14375u {vdd} 10.14475u 0)
vlevelp levelp_src 0 pwl(0 0 1.2u 0 1.201u {vdd} 6.2u {vdd} 6.201u 0)
vleveln leveln_src 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0 6.2u 0 6.201u {vdd})
rsample sample_src sample_a 100
rreset reset_src reset_a 100
rdrive drive_src drive_a 100
rlevelp levelp_src levelp_a 100
rleveln leveln_src leveln_a 100
xbsample sample_a 0 0 vdd_buf vdd_buf smp sky130_fd_sc_hd__buf_2
xbreset reset_a 0 0 vdd_buf vdd_buf rst sky130_fd_sc_hd__buf_2
xbdrive drive_a 0 0 vdd_buf vdd_buf drive sky130_fd_sc_hd__buf_2
xblevelp levelp_a 0 0 vdd_buf vdd_buf levelp sky130_fd_sc_hd__buf_2
xbleveln leveln_a 0 0 vdd_buf vdd_buf leveln sky130_fd_sc_hd__buf_2

* SWITCH, ARRAY AND DRIVERS
xdut vinp vinn smp
+ bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vdd_sw 0 sample_switch
xdac bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ topp topn brp brn rst vcm 0 cdac
xdriver levelp levelp levelp levelp levelp levelp levelp levelp levelp levelp levelp
+ leveln leveln leveln leveln leveln leveln leveln leveln leveln leveln leveln drive
+ bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vref vdd_buf 0 dac_driver

.control
save v(srcp) v(srcn) v(vinp) v(vinn) v(smp) v(rst) v(vcm) v(vdd_sw) i(vswitch)
save v(topp) v(topn) v(brp) v(brn)
save v(bpp0) v(bpp1) v(bpp2) v(bpp3) v(bpp4) v(bpp5) v(bpp6) v(bpp7) v(bpp8) v(bpp9) v(bpp10) v(bpp11)
save v(bpn0) v(bpn1) v(bpn2) v(bpn3) v(bpn4) v(bpn5) v(bpn6) v(bpn7) v(bpn8) v(bpn9) v(bpn10) v(bpn11)
* SWITCH PROBES
* python3 -m menkap.switch saves the terminals and drain current of every device of the cell here.

* A run without the kit's hsa compatibility mode reads the models otherwise (vcm 13 mV higher at tt),
* so stop rather than print figures of another circuit.
set mode = none
if $?ngbehavior
  set mode = $ngbehavior
end
strcmp other $mode hsa
if $other ne 0
  echo "Error: the kit's models need ngspice's hsa compatibility mode (signoff's start-up file), not $mode"
  quit 1
end

* The run ends 150 ns after the last fall of sample, so that the kick of every hold edge is complete.
tran 1n 11.24u 0 $&step_limit

* SWITCH TABLE
* python3 -m menkap.switch writes what it judges here.

let lsb = 2.4/1024
let supply = vecmax(v(vdd_sw))

* SETTLING
* reset_top's second, fourth and sixth falls are the sampling instants. From each, the top plates and
* bridge nodes float and every plate keeps its charge, bottom plate less top plate (bridge node for
* steps 6 to 11), while the bottom plates track on until sample falls 156 ns later. Read that
* difference as its mean from 10 to 20 ns after the fall, clear of the plates' dip at the edge, and
* set it against the source difference at the fall.
let settle = 0
foreach k 2 4 6
  meas tran sampled when v(rst)=$&supply/2 fall=$k
  let early = sampled + 10n
  let late = sampled + 20n
  meas tran sp find v(srcp) at=$&sampled
  meas tran sn find v(srcn) at=$&sampled
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11
    if $i lt 5
      let platep = v(bpp$i) - v(topp)
      let platen = v(bpn$i) - v(topn)
    else
      let platep = v(bpp$i) - v(brp)
      let platen = v(bpn$i) - v(brn)
    end
    meas tran heldp avg platep from=$&early to=$&late
    meas tran heldn avg platen from=$&early to=$&late
    let error = abs(heldp - heldn - (sp - sn))
    if error gt settle
      let settle = error
    end
    unlet platep platen heldp heldn error
  end
  unlet sampled early late sp sn
end

* POWER
* One conversion period, from the second sample to the third.
meas tran charge integ i(vswitch) from=5.3u to=10.3u

let settle_error_lsb = settle/lsb
let switch_power_uw = -charge*supply/5e-6*1e6
echo "settle_error_lsb = $&settle_error_lsb"
echo "switch_power_uw = $&switch_power_uw"
.endc
.end
