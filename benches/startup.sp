FULTAP whole-macro start-up from a supply ramp
* ---------------------------------------------------------------------------
* startup.sp    Whole-macro start-up, references and summing-node release
* ---------------------------------------------------------------------------

.include cells/fultap_bias.sp
.include cells/fultap_tia.sp
.include cells/fultap_ckbuf.sp
.include cells/fultap_drv.sp
.include cells/fultap_delay.sp
.include cells/fultap_dac.sp

* Every run starts from 0 V, because with the clock held the hold nodes and
* sampling plates see only off switches. The 1 Gohm shunt's time constant on a
* hold node is 0.5 ms, far beyond a 6 us run.
.option rshunt=1e9
.option klu

.param tramp    = 1u
.param kick     = 0
.param force    = 0
.param vtxcm    = 0.15

* ===========================================================================
* Supplies
* ===========================================================================

* supply ramps, 1 us or 50 ns for the forced starts
vsupply   vsrc   0    pwl(0 0 {tramp} {vdd})
vsupplyd  vsrcd  0    pwl(0 0 {tramp} {vddd})
rsupply   vsrc   vdda 0.5
rsupplyd  vsrcd  vddd 0.5

* ===========================================================================
* Macro
* ===========================================================================
* The phase generator is left out, and its outputs, low in reset, are tied low.

xbias   vdda 0 ib0 ib1 ib2 ib3 ibt vcm vocm  fultap_bias
xtia    vdda 0 sump sumn outp outn vocm ibt  fultap_tia
xckbuf  vddd 0 ck cki ckbi ckl  fultap_ckbuf

xdrv    vddd 0 cki ckbi 0 0 0 0 0
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 vddd 0 0 0 vddd 0 0 0 vddd 0 0 0 vddd
+       t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 rst con
+       r0_0 r0_1 r0_2 r0_3 r0_4 r1_0 r1_1 r1_2 r1_3 r1_4
+       r2_0 r2_1 r2_2 r2_3 r2_4 r3_0 r3_1 r3_2 r3_3 r3_4
+       tr0_0 tr0_1 tr0_2 tr0_3 tr1_0 tr1_1 tr1_2 tr1_3 tr2_0 tr2_1 tr2_2 tr2_3 tr3_0 tr3_1 tr3_2 tr3_3
+       trb0_0 trb0_1 trb0_2 trb0_3 trb1_0 trb1_1 trb1_2 trb1_3 trb2_0 trb2_1 trb2_2 trb2_3 trb3_0 trb3_1 trb3_2 trb3_3
+       fultap_drv

* The taps stand at this level so that probes into the DACs name the same
* units in the schematic and in the extracted netlist.
xdel0   vdda 0 txp txn hold0p hold0n vcm t0 t1 t2 t3 t4 b0 b1 b2 b3 b4
+        r0_0 r0_1 r0_2 r0_3 r0_4 rst con tr0_0 tr0_1 tr0_2 tr0_3 trb0_0 trb0_1 trb0_2 trb0_3  fultap_delay
xdac0   vdda 0 vddd 0 hold0p hold0n sump sumn vcm ib0 0 0 0 0 0 0  fultap_dac
cw_hold0p hold0p 0  20f
cw_hold0n hold0n 0  20f

xdel1   vdda 0 txp txn hold1p hold1n vcm t0 t1 t2 t3 t4 b0 b1 b2 b3 b4
+        r1_0 r1_1 r1_2 r1_3 r1_4 rst con tr1_0 tr1_1 tr1_2 tr1_3 trb1_0 trb1_1 trb1_2 trb1_3  fultap_delay
xdac1   vdda 0 vddd 0 hold1p hold1n sump sumn vcm ib1 0 0 0 0 0 0  fultap_dac
cw_hold1p hold1p 0  20f
cw_hold1n hold1n 0  20f

xdel2   vdda 0 txp txn hold2p hold2n vcm t0 t1 t2 t3 t4 b0 b1 b2 b3 b4
+        r2_0 r2_1 r2_2 r2_3 r2_4 rst con tr2_0 tr2_1 tr2_2 tr2_3 trb2_0 trb2_1 trb2_2 trb2_3  fultap_delay
xdac2   vdda 0 vddd 0 hold2p hold2n sump sumn vcm ib2 0 0 0 0 0 0  fultap_dac
cw_hold2p hold2p 0  20f
cw_hold2n hold2n 0  20f

xdel3   vdda 0 txp txn hold3p hold3n vcm t0 t1 t2 t3 t4 b0 b1 b2 b3 b4
+        r3_0 r3_1 r3_2 r3_3 r3_4 rst con tr3_0 tr3_1 tr3_2 tr3_3 trb3_0 trb3_1 trb3_2 trb3_3  fultap_delay
xdac3   vdda 0 vddd 0 hold3p hold3n sump sumn vcm ib3 0 0 0 0 0 0  fultap_dac
cw_hold3p hold3p 0  20f
cw_hold3n hold3n 0  20f

* wire loads of fultap_top
cw_txp   txp   0  40f
cw_txn   txn   0  40f
cw_sump  sump  0  40f
cw_sumn  sumn  0  40f
cw_cki   cki   0  30f
cw_ckbi  ckbi  0  30f

* ===========================================================================
* Pin drive and loads
* ===========================================================================

* clock held low, transmit replica at its common mode, 25 ohm each
vck      ckgen  0     0
rck      ckgen  ck    25
vtx      vtxs   0     {vtxcm}
rtxp     vtxs   txp   25
rtxn     vtxs   txn   25

* The mixer is left off the summing nodes: its 10 kohm to 0.25 V would help
* SUM back to VOCM, which start-up must show without it.
cloadp   outp   0     2p
cloadn   outn   0     2p

* ===========================================================================
* Ideal-tail stress
* ===========================================================================
* Bias and TIA with ideal DAC tails 5 % over (h) and under (l) 62 x IB0.
* An ideal tail keeps pushing when SUM rises, the worst case for latching.

rsupplyh vsrc  vddh  0.5
xbiash   vddh  0     ib0h ib1h ib2h ib3h ibth vcmh vocmh fultap_bias
xtiah    vddh  0     sumph sumnh outph outnh vocmh ibth fultap_tia
vsenseh  vddh  nd0h  0
xmd0h    ib0h  ib0h  nd0h  nd0h  sg13_lv_pmos w=5u l=0.5u
xmd1h    ib1h  ib1h  vddh  vddh  sg13_lv_pmos w=5u l=0.5u
xmd2h    ib2h  ib2h  vddh  vddh  sg13_lv_pmos w=5u l=0.5u
xmd3h    ib3h  ib3h  vddh  vddh  sg13_lv_pmos w=5u l=0.5u
ftailph  vddh  sumph vsenseh {62 * 1.05}
ftailnh  vddh  sumnh vsenseh {62 * 1.05}
cdacph   sumph 0     1p
cdacnh   sumnh 0     1p
cloadph  outph 0     2p
cloadnh  outnh 0     2p

rsupplyl vsrc  vddl  0.5
xbiasl   vddl  0     ib0l ib1l ib2l ib3l ibtl vcml vocml fultap_bias
xtial    vddl  0     sumpl sumnl outpl outnl vocml ibtl fultap_tia
vsensel  vddl  nd0l  0
xmd0l    ib0l  ib0l  nd0l  nd0l  sg13_lv_pmos w=5u l=0.5u
xmd1l    ib1l  ib1l  vddl  vddl  sg13_lv_pmos w=5u l=0.5u
xmd2l    ib2l  ib2l  vddl  vddl  sg13_lv_pmos w=5u l=0.5u
xmd3l    ib3l  ib3l  vddl  vddl  sg13_lv_pmos w=5u l=0.5u
ftailpl  vddl  sumpl vsensel {62 * 0.95}
ftailnl  vddl  sumnl vsensel {62 * 0.95}
cdacpl   sumpl 0     1p
cdacnl   sumnl 0     1p
cloadpl  outpl 0     2p
cloadnl  outnl 0     2p

* ===========================================================================
* Forcing
* ===========================================================================

* core kick for the reference start, off after 100 ns
ikick    0  xbias.vn   pwl(0 {kick} 100n {kick} 101n 0)
ikickh   0  xbiash.vn  pwl(0 {kick} 100n {kick} 101n 0)
ikickl   0  xbiasl.vn  pwl(0 {kick} 100n {kick} 101n 0)

* summing nodes held at 0.9 V from 60 ns, once the supplies are up, until 0.5 us
vforce   nforce 0  0.9
vhold    hold   0  pwl(0 0 60n 0 61n {force} 0.5u {force} 0.501u 0)
sforcep  nforce sump   hold 0  forceswitch
sforcen  nforce sumn   hold 0  forceswitch
sforceph nforce sumph  hold 0  forceswitch
sforcenh nforce sumnh  hold 0  forceswitch
sforcepl nforce sumpl  hold 0  forceswitch
sforcenl nforce sumnl  hold 0  forceswitch
.model forceswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* saved across the resets between runs
.save @n.xbias.xmb0.nsg13_lv_nmos[ids] i(vsenseh) i(vsensel)
+ v(vdda) v(vcm) v(vocm) v(sump) v(sumn) v(outp) v(outn)
+ v(sumph) v(sumnh) v(sumpl) v(sumnl) v(vocmh)
+ v(hold0p) v(hold0n) v(hold1p) v(hold1n) v(hold2p) v(hold2n) v(hold3p) v(hold3n)
+ v(xdac0.xu1a0.sp) v(xdac0.xu1a0.sn) v(xdac0.xu0.sp) v(xdac0.xu0.sn)
+ v(xdac1.xu1a0.sp) v(xdac1.xu1a0.sn) v(xdac1.xu0.sp) v(xdac1.xu0.sn)
+ v(xdac2.xu1a0.sp) v(xdac2.xu1a0.sn) v(xdac2.xu0.sp) v(xdac2.xu0.sn)
+ v(xdac3.xu1a0.sp) v(xdac3.xu1a0.sn) v(xdac3.xu0.sp) v(xdac3.xu0.sn)

.control
set num_threads=1

* stop on a failed operating point
optran 1 1 1 0 0 0

* ===========================================================================
* Reference start with the core kicked on
* ===========================================================================

alterparam tramp = 50n
alterparam kick = 20u
reset
tran 20n 3u
meas tran ib_forced find @n.xbias.xmb0.nsg13_lv_nmos[ids] at = 3u
meas tran ibh_forced find i(vsenseh) at = 3u
meas tran ibl_forced find i(vsensel) at = 3u
* A check counts only when its condition evaluates, so a measure that found
* nothing stops the run as a failed check would.
let started = 0
if ib_forced ge 1u
  let started = 1
end
if started eq 0
  echo "reference start failed: no figures"
  quit 1
end

* ===========================================================================
* Supply ramp
* ===========================================================================

alterparam tramp = 1u
alterparam kick = 0
reset
tran 20n 6u
let ib_target = 0.9 * tran1.ib_forced
let ibh_target = 0.9 * tran1.ibh_forced
let ibl_target = 0.9 * tran1.ibl_forced
meas tran t90 when @n.xbias.xmb0.nsg13_lv_nmos[ids] = $&ib_target rise = 1
meas tran t90h when i(vsenseh) = $&ibh_target rise = 1
meas tran t90l when i(vsensel) = $&ibl_target rise = 1
meas tran ib_end find @n.xbias.xmb0.nsg13_lv_nmos[ids] at = 6u
meas tran ibh_end find i(vsenseh) at = 6u
meas tran ibl_end find i(vsensel) at = 6u
meas tran vcm_end find v(vcm) at = 6u
meas tran vocm_end find v(vocm) at = 6u
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let sumh_cm = (v(sumph) + v(sumnh)) / 2
let suml_cm = (v(sumpl) + v(sumnl)) / 2
meas tran sum_end find sum_cm at = 6u
meas tran out_end find out_cm at = 6u
meas tran sumh_end find sumh_cm at = 6u
meas tran suml_end find suml_cm at = 6u

* hold nodes and DAC tails at the end of the ramp
let tail_vsd_end = 10
let hold_end = 0
foreach node hold0p hold0n hold1p hold1n hold2p hold2n hold3p hold3n
  let hold_end = max(hold_end, v($node)[length(v($node)) - 1])
end
foreach source xdac0.xu1a0.sp xdac0.xu1a0.sn xdac0.xu0.sp xdac0.xu0.sn xdac1.xu1a0.sp xdac1.xu1a0.sn xdac1.xu0.sp xdac1.xu0.sn xdac2.xu1a0.sp xdac2.xu1a0.sn xdac2.xu0.sp xdac2.xu0.sn xdac3.xu1a0.sp xdac3.xu1a0.sn xdac3.xu0.sp xdac3.xu0.sn
  let vsd = v(vdda) - v($source)
  let tail_vsd_end = min(tail_vsd_end, vsd[length(vsd) - 1])
end

* ===========================================================================
* Summing nodes released from 0.9 V
* ===========================================================================

alterparam tramp = 50n
alterparam kick = 20u
alterparam force = 1
reset
tran 20n 3u
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let sumh_cm = (v(sumph) + v(sumnh)) / 2
let suml_cm = (v(sumpl) + v(sumnl)) / 2
meas tran sum_held find sum_cm at = 0.45u
meas tran sumh_held find sumh_cm at = 0.45u
meas tran suml_held find suml_cm at = 0.45u
meas tran sum_release find sum_cm at = 3u
meas tran sumh_release find sumh_cm at = 3u
meas tran suml_release find suml_cm at = 3u

* ===========================================================================
* Judgement and figures
* ===========================================================================

let ib_ref = tran1.ib_forced
let vocm_ref = tran2.vocm_end
let held_least = min(min(tran3.sum_held, tran3.sumh_held), tran3.suml_held)
let ib_share = tran2.ib_end / tran1.ib_forced
let ibh_share = tran2.ibh_end / tran1.ibh_forced
let ibl_share = tran2.ibl_end / tran1.ibl_forced
let share_least = min(min(ib_share, ibh_share), ibl_share)
let sum_worst = max(tran2.sum_end, tran3.sum_release)
let ideal_worst = max(max(tran2.sumh_end, tran2.suml_end), max(tran3.sumh_release, tran3.suml_release))
let passed = 0
if held_least ge 0.85
  let passed = passed + 1
else
  echo "summing nodes were not held high"
end
if share_least ge 0.5
  let passed = passed + 1
else
  echo "bias below half of the reference start"
end
if sum_worst le vocm_ref + 0.1
  let passed = passed + 1
else
  echo "summing nodes latched high"
end
if ideal_worst le vocm_ref + 0.1
  let passed = passed + 1
else
  echo "summing nodes latched high with the ideal tails"
end
if passed ne 4
  echo "start-up checks failed: no figures"
  quit 1
end

let time_us = tran2.t90 * 1e6
let ibias_ua = ib_ref * 1e6
let vcm_v = tran2.vcm_end
let vocm_v = tran2.vocm_end
let sum_cm_v = tran2.sum_end
let out_cm_v = tran2.out_end
let sum_release_v = tran3.sum_release
let tail_vsd_v = tran2.tail_vsd_end
let hold_v = tran2.hold_end
let ideal_time_us = max(tran2.t90h, tran2.t90l) * 1e6
let ideal_sum_cm_high_v = tran2.sumh_end
let ideal_sum_cm_low_v = tran2.suml_end
let ideal_sum_release_v = max(tran3.sumh_release, tran3.suml_release)
echo "time_us = $&time_us"
echo "ibias_ua = $&ibias_ua"
echo "vcm_v = $&vcm_v"
echo "vocm_v = $&vocm_v"
echo "sum_cm_v = $&sum_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "sum_release_v = $&sum_release_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "hold_v = $&hold_v"
echo "ideal_time_us = $&ideal_time_us"
echo "ideal_sum_cm_high_v = $&ideal_sum_cm_high_v"
echo "ideal_sum_cm_low_v = $&ideal_sum_cm_low_v"
echo "ideal_sum_release_v = $&ideal_sum_release_v"
.endc
.end
