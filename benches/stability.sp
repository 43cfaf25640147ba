FULTAP TIA loop phase margins
* ---------------------------------------------------------------------------
* stability.sp    TIA differential and common-mode loop phase margins
* ---------------------------------------------------------------------------

.include cells/fultap_bias.sp
.include cells/fultap_tia.sp
.include cells/fultap_dac.sp

* KLU for the extracted DACs' some 10000 capacitors
.option klu

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}

* The bias core also has a zero-current state, so the TIA reference current
* is checked before any figure.
xbias  vdda  0     ib0 ib1 ib2 ib3 ibt vcm vocm fultap_bias

xtia   vdda  0     sump sumn outp outn vocm ibt fultap_tia

* ---------------------------------------------------------------------------
* Bench loads
* ---------------------------------------------------------------------------

* four tap DACs at code 0, hold nodes at VCM
xdac0  vdda 0 vddd 0 vcm vcm sump sumn vcm ib0 0 0 0 0 0 0 fultap_dac
xdac1  vdda 0 vddd 0 vcm vcm sump sumn vcm ib1 0 0 0 0 0 0 fultap_dac
xdac2  vdda 0 vddd 0 vcm vcm sump sumn vcm ib2 0 0 0 0 0 0 fultap_dac
xdac3  vdda 0 vddd 0 vcm vcm sump sumn vcm ib3 0 0 0 0 0 0 fultap_dac

* output load, worst case of the port range
cloadp outp  0     2p
cloadn outn  0     2p

* ---------------------------------------------------------------------------
* Injection and loop nulling
* ---------------------------------------------------------------------------

* Every loop closes inside the cell, so each loop gain is Blackman's T =
* Z(gain nulled) / Z(closed) - 1 at a port whose short kills that loop.

* test currents, switched on one set at a time
isdp   0     sump  dc 0 ac 0
isdn   0     sumn  dc 0 ac 0
iscp   0     sump  dc 0 ac 0
iscn   0     sumn  dc 0 ac 0
iocp   0     outp  dc 0 ac 0
iocn   0     outn  dc 0 ac 0

* output CM loop: AC ground on the CMFB load gates
cnullo xtia.vctl vdda 1e-18
* summing-node CM loop: AC ground on the controlled sink gates
cnulls xtia.sctl 0    1e-18

* differential loop: a VCCS cancels the input pair's gm
chpt   xtia.tail hpt  1
rhpt   hpt   0     1e9
chpp   sump  hpp   1
rhpp   hpp   0     1e9
chpn   sumn  hpn   1
rhpn   hpn   0     1e9
gnull1 xtia.xp xtia.tail hpt hpp 0
gnull2 xtia.xn xtia.tail hpt hpn 0

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let ibias_op = @n.xbias.xmbt.nsg13_lv_nmos[ids]
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let vocm_dc = v(vocm)
let gm_in1 = @n.xtia.xm1.nsg13_lv_pmos[gm]
let gm_in2 = @n.xtia.xm2.nsg13_lv_pmos[gm]
let tail_vsd = v(vdda) - v(xtia.tail)
let cmfb_tail_vsd = v(vdda) - v(xtia.ctail)
let icm_tail_vsd = v(vdda) - v(xtia.stail)
* A check counts only when its condition evaluates, so a missing vector stops
* the run as a failed check would.
let reached = 0
if ibias_op ge 1u
  let reached = reached + 1
else
  echo "bias core in its zero-current state"
end
if abs(sum_cm - vocm_dc) le 0.05 & abs(out_cm - vocm_dc) le 0.08
  let reached = reached + 1
end
if gm_in1 ge 1e-4 & gm_in2 ge 1e-4
  let reached = reached + 1
end
if reached ne 3
  echo "operating point not reached: no figures"
  quit 1
end

* ---------------------------------------------------------------------------
* Differential loop
* ---------------------------------------------------------------------------

alter @isdp[acmag] = 1
alter @isdn[acmag] = 1
alter @isdn[acphase] = 180
ac dec 40 1k 10g
let zclosed = v(sump) - v(sumn)
alter @gnull1[gain] = op1.gm_in1
alter @gnull2[gain] = op1.gm_in2
ac dec 40 1k 10g
let loop = (v(sump) - v(sumn)) / ac1.zclosed - 1
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac f_dm when loop_mag = 1 fall = 1
meas ac phase_dm find loop_phase at = f_dm
let pm_dm = 180 + phase_dm
alter @gnull1[gain] = 0
alter @gnull2[gain] = 0
alter @isdp[acmag] = 0
alter @isdn[acmag] = 0

* ---------------------------------------------------------------------------
* Output CM loop
* ---------------------------------------------------------------------------

alter @iocp[acmag] = 1
alter @iocn[acmag] = 1
ac dec 40 1k 10g
let zclosed = (v(outp) + v(outn)) / 2
alter cnullo = 1
ac dec 40 1k 10g
let loop = (v(outp) + v(outn)) / 2 / ac3.zclosed - 1
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac f_cm when loop_mag = 1 fall = 1
meas ac phase_cm find loop_phase at = f_cm
let pm_cm = 180 + phase_cm
alter cnullo = 1e-18
alter @iocp[acmag] = 0
alter @iocn[acmag] = 0

* ---------------------------------------------------------------------------
* Summing-node CM loop
* ---------------------------------------------------------------------------

alter @iscp[acmag] = 1
alter @iscn[acmag] = 1
ac dec 40 1k 10g
let zclosed = (v(sump) + v(sumn)) / 2
alter cnulls = 1
ac dec 40 1k 10g
let loop = (v(sump) + v(sumn)) / 2 / ac5.zclosed - 1
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac f_icm when loop_mag = 1 fall = 1
meas ac phase_icm find loop_phase at = f_icm
let pm_icm = 180 + phase_icm

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

echo "pm_dm_deg = $&ac2.pm_dm"
echo "pm_cm_deg = $&ac4.pm_cm"
echo "pm_icm_deg = $&pm_icm"
let tail_margin = op1.tail_vsd
let cmfb_margin = op1.cmfb_tail_vsd
let icm_margin = op1.icm_tail_vsd
let sink_margin = op1.sum_cm
let out_margin = op1.out_cm
echo "tail_vsd_v = $&tail_margin"
echo "cmfb_tail_vsd_v = $&cmfb_margin"
echo "icm_tail_vsd_v = $&icm_margin"
echo "sink_vds_v = $&sink_margin"
echo "out_cm_v = $&out_margin"
let ibias_ua = op1.ibias_op * 1e6
let vocm_v = op1.vocm_dc
echo "ibias_ua = $&ibias_ua"
echo "vocm_v = $&vocm_v"
let ugf_dm = ac2.f_dm / 1e6
let ugf_cm = ac4.f_cm / 1e6
let ugf_icm = f_icm / 1e6
echo "ugf_dm_mhz = $&ugf_dm"
echo "ugf_cm_mhz = $&ugf_cm"
echo "ugf_icm_mhz = $&ugf_icm"
let loop_dc_dm = ac2.loop_mag[0]
let loop_dc_cm = ac4.loop_mag[0]
let loop_dc_icm = loop_mag[0]
echo "loop_dc_dm = $&loop_dc_dm"
echo "loop_dc_cm = $&loop_dc_cm"
echo "loop_dc_icm = $&loop_dc_icm"
.endc
.end
