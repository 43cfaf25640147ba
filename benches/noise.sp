FULTAP noise at the summing node, bias, TIA and four DACs
* ---------------------------------------------------------------------------
* noise.sp    Summing-node noise of the TIA and four DACs
* ---------------------------------------------------------------------------

* Run from a folder whose corner.sp holds a sign-off run's .lib, .temp and vdd
* lines. The cells are found beside this deck.
.include corner.sp
.include ../cells/fultap_bias.sp
.include ../cells/fultap_tia.sp
.include ../cells/fultap_dac.sp

* KLU stops .noise with an error, and the sign-off configuration asks for KLU
* in every deck, so Sparse is selected here and again before each analysis.
.option sparse

.param gprobe = 1e-4

* ===========================================================================
* Supplies and bias
* ===========================================================================

VDDA  vdda  0  {vdd}
VDDD  vddd  0  {vddd}

XBIAS vdda 0 ib0 ib1 ib2 ib3 ibt vcm vocm fultap_bias
XTIA  vdda 0 sump sumn outp outn vocm ibt fultap_tia

COUTP outp 0 2p
COUTN outn 0 2p

* ===========================================================================
* Four DACs
* ===========================================================================
* every DAC at +31, then 0

VC0  c0  0  {vddd}
VC1  c1  0  {vddd}
VC2  c2  0  {vddd}
VC3  c3  0  {vddd}
VC4  c4  0  {vddd}
VC5  c5  0  0

XDAC0 vdda 0 vddd 0 holdp0 holdn0 sump sumn vcm ib0 c0 c1 c2 c3 c4 c5 fultap_dac
XDAC1 vdda 0 vddd 0 holdp1 holdn1 sump sumn vcm ib1 c0 c1 c2 c3 c4 c5 fultap_dac
XDAC2 vdda 0 vddd 0 holdp2 holdn2 sump sumn vcm ib2 c0 c1 c2 c3 c4 c5 fultap_dac
XDAC3 vdda 0 vddd 0 holdp3 holdn3 sump sumn vcm ib3 c0 c1 c2 c3 c4 c5 fultap_dac

* ===========================================================================
* Hold nodes
* ===========================================================================
* Each hold node sees K = 1 pF to VCM, as in the release half. The sampled
* kT/C noise is added by hand, so the 1 Gohm shunts are noiseless.

CHP0 holdp0 vcm 1p
CHN0 holdn0 vcm 1p
CHP1 holdp1 vcm 1p
CHN1 holdn1 vcm 1p
CHP2 holdp2 vcm 1p
CHN2 holdn2 vcm 1p
CHP3 holdp3 vcm 1p
CHN3 holdn3 vcm 1p
RHP0 holdp0 vcm 1g noisy=0
RHN0 holdn0 vcm 1g noisy=0
RHP1 holdp1 vcm 1g noisy=0
RHN1 holdn1 vcm 1g noisy=0
RHP2 holdp2 vcm 1g noisy=0
RHN2 holdn2 vcm 1g noisy=0
RHP3 holdp3 vcm 1g noisy=0
RHN3 holdn3 vcm 1g noisy=0

* ===========================================================================
* Receive mixer and noise input
* ===========================================================================
* The mixer resistors stay noisy because they set the TIA's noise gain.
* Their own share is taken out of the canceller's figure below.

VMIX   vmix  0     {0.25*vdd/1.2}
RMIXP  sump  vmix  10k
CMIXP  sump  vmix  0.5p
RMIXN  sumn  vmix  10k
CMIXN  sumn  vmix  0.5p

* differential test current, 2 gprobe v(probe)
VPROBE probe 0 DC 0 AC 1
GINP   0     sump probe 0 {gprobe}
GINN   sumn  0    probe 0 {gprobe}

* ===========================================================================
* Instruments
* ===========================================================================

* copy of Rf for its resistance
XRFREF rfref 0 0 rppd w=2u l=15.85u b=0
IRFREF 0 rfref DC 1u

BTEMP  tempc 0 V=temper

.control
set num_threads=1
option sparse

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
* With Sparse, gmin and source stepping fail and ngspice falls back to its
* transient operating point, so the bias and both CMs are checked first.

op
let ibias_op = @n.xbias.xmbt.nsg13_lv_nmos[ids]
let sum_cm = (v(sump) + v(sumn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let vocm_dc = v(vocm)
let rf_ohm = v(rfref) / 1u
let kt4 = 4 * 1.380649e-23 * (v(tempc) + 273.15)
let reached = 0
if ibias_op ge 1u
  let reached = reached + 1
else
  echo "bias core in its zero-current state"
end
if abs(sum_cm - vocm_dc) le 0.05 & abs(out_cm - vocm_dc) le 0.08
  let reached = reached + 1
end
if reached ne 2
  echo "operating point not reached: no figures"
  quit 1
end
let temp_c = v(tempc)
echo "temp_c = $&temp_c"
echo "rf_ohm = $&rf_ohm"
echo "sum_cm_v = $&sum_cm"
echo "out_cm_v = $&out_cm"

* ---------------------------------------------------------------------------
* Noise at code +31 and code 0
* ---------------------------------------------------------------------------
* Points 6, 38, 78 and 158 lie at 1, 5, 10 and 20 MHz. inoise_total refers
* to v(probe), so 2 gprobe scales it to the differential current.

foreach code 31 0
  if $code = 0
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = 0
  end

  option sparse
  noise v(outp,outn) vprobe lin 159 0.25meg 20meg 1
  set integral20 = $curplot
  setplot previous
  set spectra20 = $curplot
  option sparse
  noise v(outp,outn) vprobe lin 79 0.25meg 10meg 1
  set integral10 = $curplot

  * densities, 0.25 to 20 MHz
  setplot $spectra20
  let scale = 2 * 1e-4
  let zt = onoise_spectrum / inoise_spectrum / scale
  let total = inoise_spectrum * scale
  let mixer = sqrt(onoise_rmixp^2 + onoise_rmixn^2) / zt
  let added = sqrt(total^2 - mixer^2)
  let rf_noise = "onoise_n.xtia.xrf1.nr1" / zt
  let rf_ratio = rf_noise / sqrt(op1.kt4 / op1.rf_ohm)
  let density_pa = added * 1e12
  wrdata noise_density_$code density_pa

  * integrals, canceller alone and with the mixer's resistors
  let total_20 = {$integral20}.inoise_total * scale
  let share_20 = ({$integral20}.onoise_total_rmixp^2 + {$integral20}.onoise_total_rmixn^2) / {$integral20}.onoise_total^2
  let total_10 = {$integral10}.inoise_total * scale
  let share_10 = ({$integral10}.onoise_total_rmixp^2 + {$integral10}.onoise_total_rmixn^2) / {$integral10}.onoise_total^2
  let rms_10 = total_10 * sqrt(1 - share_10) * 1e9
  let rms_20 = total_20 * sqrt(1 - share_20) * 1e9
  let mixer_rms_10 = total_10 * sqrt(share_10) * 1e9
  let mixer_rms_20 = total_20 * sqrt(share_20) * 1e9
  let out_rms_10 = {$integral10}.onoise_total * 1e6
  let out_rms_20 = {$integral20}.onoise_total * 1e6

  * figures
  let check = frequency[38] / 1e6
  echo "code$code point38_mhz = $&check"
  let value = zt[38] / 1e3
  echo "code$code zt_5mhz_kohm = $&value"
  let value = zt[158] / 1e3
  echo "code$code zt_20mhz_kohm = $&value"
  let value = added[6] * 1e12
  echo "code$code added_1mhz_pa_rthz = $&value"
  let value = added[38] * 1e12
  echo "code$code added_5mhz_pa_rthz = $&value"
  let value = added[78] * 1e12
  echo "code$code added_10mhz_pa_rthz = $&value"
  let value = added[158] * 1e12
  echo "code$code added_20mhz_pa_rthz = $&value"
  let value = mixer[38] * 1e12
  echo "code$code mixer_5mhz_pa_rthz = $&value"
  let value = rf_noise[38] * 1e12
  echo "code$code rf1_5mhz_pa_rthz = $&value"
  let value = sqrt(op1.kt4 / op1.rf_ohm) * 1e12
  echo "code$code rf1_4kt_over_r_pa_rthz = $&value"
  let value = rf_ratio[6]
  echo "code$code rf1_ratio_1mhz = $&value"
  let value = rf_ratio[78]
  echo "code$code rf1_ratio_10mhz = $&value"
  echo "code$code added_rms_10mhz_na = $&rms_10"
  echo "code$code added_rms_20mhz_na = $&rms_20"
  echo "code$code mixer_rms_10mhz_na = $&mixer_rms_10"
  echo "code$code mixer_rms_20mhz_na = $&mixer_rms_20"
  echo "code$code out_rms_10mhz_uv = $&out_rms_10"
  echo "code$code out_rms_20mhz_uv = $&out_rms_20"

  * per-device integrals to 20 MHz, for the split by block
  setplot $integral20
  print all > noise_devices_$code
end
.endc

.end
