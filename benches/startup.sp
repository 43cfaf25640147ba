FULTAP bias start-up and summing-node release
* ---------------------------------------------------------------------------
* startup.sp    bias start-up, references and summing-node release
* ---------------------------------------------------------------------------

.include cells/fultap_bias.sp
.include cells/fultap_tia.sp

.param tramp    = 1u
.param vstart   = 0
.param kick     = 0
.param force    = 0
.param tailgain = 1.05

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

* 0 to vdd in 1 us, or held at vdd from the start when vstart = 1
vsupply vsrc 0   pwl(0 {vstart * vdd} {tramp} {vdd})
rsupply vsrc vdda 0.5

xbias  vdda  0     ib0 ib1 ib2 ib3 ibt vcm vocm fultap_bias
xtia   vdda  0     sump sumn outp outn vocm ibt fultap_tia

* ---------------------------------------------------------------------------
* DAC stand-ins
* ---------------------------------------------------------------------------

* reference diodes as in the DACs; IB0's current is the one judged
vsense0 vdda  nd0   0
xmd0   ib0   ib0   nd0  nd0  sg13_lv_pmos w=5u l=0.5u
xmd1   ib1   ib1   vdda vdda sg13_lv_pmos w=5u l=0.5u
xmd2   ib2   ib2   vdda vdda sg13_lv_pmos w=5u l=0.5u
xmd3   ib3   ib3   vdda vdda sg13_lv_pmos w=5u l=0.5u

* tails of four DACs at code 0, 4 x 31 x 5 uA per side = 62 x IB0, scaled 5 %
* over or under; ideal, so they keep pushing when a real tail would have run out
* of headroom
btailp vdda  sump  i = {62 * tailgain} * i(vsense0)
btailn vdda  sumn  i = {62 * tailgain} * i(vsense0)
cdacp  sump  0     1p
cdacn  sumn  0     1p

cloadp outp  0     2p
cloadn outn  0     2p

* ---------------------------------------------------------------------------
* Forcing
* ---------------------------------------------------------------------------

* core kick for the reference start, off after 100 ns
ikick  0     xbias.vn pwl(0 {kick} 100n {kick} 101n 0)

* summing nodes held at 0.9 V until 0.5 us
vforce nforce 0    0.9
vhold  hold   0    pwl(0 {force} 0.5u {force} 0.501u 0)
sforcep nforce sump hold 0 forceswitch
sforcen nforce sumn hold 0 forceswitch
.model forceswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save i(vsense0) v(vdda) v(vcm) v(vocm) v(sump) v(sumn) v(outp) v(outn)

* ---------------------------------------------------------------------------
* Reference start with the core kicked on
* ---------------------------------------------------------------------------

alterparam vstart = 1
alterparam kick = 20u
reset
tran 5n 3u
meas tran ib_forced find i(vsense0) at = 3u
if ib_forced < 1u
  echo "reference start failed: no figures"
  quit 1
end
let ib_ref = tran1.ib_forced

* ---------------------------------------------------------------------------
* Supply ramps, tails over and under the sinks
* ---------------------------------------------------------------------------

alterparam vstart = 0
alterparam kick = 0
alterparam tailgain = 1.05
reset
tran 5n 7u
let ib_target = 0.9 * tran1.ib_forced
meas tran t90_high when i(vsense0) = $&ib_target rise = 1
meas tran ib_high find i(vsense0) at = 7u
meas tran vcm_end find v(vcm) at = 7u
meas tran vocm_end find v(vocm) at = 7u
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
meas tran sum_cm_high find sum_cm at = 7u
meas tran out_cm_high find out_cm at = 7u

alterparam tailgain = 0.95
reset
tran 5n 7u
let ib_target = 0.9 * tran1.ib_forced
meas tran t90_low when i(vsense0) = $&ib_target rise = 1
meas tran ib_low find i(vsense0) at = 7u
let sum_cm = (v(sump) + v(sumn)) / 2
meas tran sum_cm_low find sum_cm at = 7u

* ---------------------------------------------------------------------------
* Summing nodes released from 0.9 V
* ---------------------------------------------------------------------------

alterparam vstart = 1
alterparam kick = 20u
alterparam force = 1
alterparam tailgain = 1.05
reset
tran 5n 3u
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
meas tran sum_held find sum_cm at = 0.45u
meas tran sum_release_high find sum_cm at = 3u
meas tran out_release_high find out_cm at = 3u

alterparam tailgain = 0.95
reset
tran 5n 3u
let sum_cm = (v(sump) + v(sumn)) / 2
meas tran sum_release_low find sum_cm at = 3u

* ---------------------------------------------------------------------------
* Judgement and figures
* ---------------------------------------------------------------------------

let ib_ref = tran1.ib_forced
let vocm_ref = tran2.vocm_end
let ib_least = min(tran2.ib_high, tran3.ib_low)
let sum_worst = max(max(tran2.sum_cm_high, tran3.sum_cm_low), max(tran4.sum_release_high, sum_release_low))
if tran4.sum_held < 0.85
  echo "summing nodes were not held high: no figures"
  quit 1
end
if ib_least < 0.5 * ib_ref
  echo "bias below half of the reference start: no figures"
  quit 1
end
if sum_worst > vocm_ref + 0.1
  echo "summing nodes latched high: no figures"
  quit 1
end

let time_us = max(tran2.t90_high, tran3.t90_low) * 1e6
let ibias_ua = ib_ref * 1e6
let vcm_v = tran2.vcm_end
let vocm_v = tran2.vocm_end
let sum_cm_v = tran2.sum_cm_high
let out_cm_v = tran2.out_cm_high
let sum_release_v = max(tran4.sum_release_high, sum_release_low)
echo "time_us = $&time_us"
echo "ibias_ua = $&ibias_ua"
echo "vcm_v = $&vcm_v"
echo "vocm_v = $&vocm_v"
echo "sum_cm_v = $&sum_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "sum_release_v = $&sum_release_v"
.endc
.end
