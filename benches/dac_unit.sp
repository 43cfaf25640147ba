DAC transconductance, sign and distortion with ideal hold drive
* ---------------------------------------------------------------------------
* dac_unit.sp    DAC design bench on ideal hold and summing nodes
* ---------------------------------------------------------------------------

.include cells/fultap_dac.sp

* ===========================================================================
* Conditions
* ===========================================================================

.param code   = 31
.param gatecm = {0.15*vdd/1.2}
.param vpk    = 0.09
.param mag    = {abs(code)}
.param b0     = {floor(mag/1)  - 2*floor(mag/2)}
.param b1     = {floor(mag/2)  - 2*floor(mag/4)}
.param b2     = {floor(mag/4)  - 2*floor(mag/8)}
.param b3     = {floor(mag/8)  - 2*floor(mag/16)}
.param b4     = {floor(mag/16) - 2*floor(mag/32)}
.param b5     = {code < 0 ? 1 : 0}
.csparam supply = {vddd}

* ===========================================================================
* Supplies and references
* ===========================================================================

VDDA   VDDA  0  {vdd}
VDDD   VDDD  0  {vddd}
VSSA   VSSA  0  0
VSSD   VSSD  0  0
VCM    VCM   0  {0.15*vdd/1.2}
IBIAS  IBIAS 0  10u

* ===========================================================================
* Hold-node drive
* ===========================================================================
* VDM is swept for Gm; the tone rides on it for distortion.

VGCM   GCM   0  {gatecm}
VDM    DM    0  0  sin(0 {vpk} 5meg 0 0 0)
EHP    HOLDP GCM  DM 0  0.5
EHN    HOLDN GCM  DM 0  -0.5

* ===========================================================================
* Summing nodes held at VOCM
* ===========================================================================

VSP    SUMP  0  {0.25*vdd/1.2}
VSN    SUMN  0  {0.25*vdd/1.2}

* ===========================================================================
* Code
* ===========================================================================

VC0    C0    0  {b0*vddd}
VC1    C1    0  {b1*vddd}
VC2    C2    0  {b2*vddd}
VC3    C3    0  {b3*vddd}
VC4    C4    0  {b4*vddd}
VC5    C5    0  {b5*vddd}

XDUT   VDDA VSSA VDDD VSSD HOLDP HOLDN SUMP SUMN VCM IBIAS C0 C1 C2 C3 C4 C5  fultap_dac

.control
set num_threads=1
option numdgt=7

* Gm per code
setplot const
let gm     = vector(63)
let dcsum  = vector(63)
let n = 0
while n < 63
  let code = n - 31
  let mag  = abs(code)
  let bit  = 0
  while bit < 5
    let level = supply * (floor(mag / 2^bit) - 2 * floor(mag / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let level = supply * (code lt 0)
  alter vc5 dc = $&level
  dc VDM -0.01 0.01 0.01
  let idiff = i(VSP) - i(VSN)
  let slope = (idiff[2] - idiff[0]) / 0.02
  let total = i(VSP)[1] + i(VSN)[1]
  setplot const
  let gm[n]    = dc1.slope
  let dcsum[n] = dc1.total
  destroy dc1
  let n = n + 1
end

* Gm figures
let gmfs   = gm[62]
let gmlsb  = (gm[62] - gm[0]) / 62
let ideal  = gmlsb * (vector(63) - 31)
let inl    = vecmax(abs(gm - ideal) / gmlsb)
let step   = gm[1,62] - gm[0,61]
let dnl    = vecmax(abs(step / gmlsb - 1))
let zero   = abs(gm[31]) / gmlsb
let dcmove = (vecmax(dcsum) - vecmin(dcsum)) / vecmax(abs(dcsum))
let sign   = gm[62] gt 0 and gm[0] lt 0 and gm[32] gt 0 and gm[30] lt 0
let gmfsus = gmfs * 1e6
echo "gm_fs_us = $&gmfsus"
let gmlsbus = gmlsb * 1e6
echo "gm_lsb_us = $&gmlsbus"
echo "inl_lsb = $&inl"
echo "dnl_lsb = $&dnl"
echo "zero_code_lsb = $&zero"
echo "dc_sum_change = $&dcmove"
echo "sign_ok = $&sign"
let n = 0
while n < 63
  let code = n - 31
  let value = gm[n]
  echo "gm_code $&code $&value"
  let n = n + 1
end

* Full-scale tone at nominal and high gate CM
alter vc0 dc = $&supply
alter vc1 dc = $&supply
alter vc2 dc = $&supply
alter vc3 dc = $&supply
alter vc4 dc = $&supply
alter vc5 dc = 0
tran 0.5n 1u 0 0.5n
let idiff  = i(VSP) - i(VSN)
let vsdmin = vecmin(v(VDDA) - v(xdut.xu4a0.sp))
echo "tail_vsd_min = $&vsdmin"
wrdata tone_cm150 idiff
destroy

alter VGCM dc = 0.2
tran 0.5n 1u 0 0.5n
let idiff  = i(VSP) - i(VSN)
let vsdmin = vecmin(v(VDDA) - v(xdut.xu4a0.sp))
echo "tail_vsd_min_cm200 = $&vsdmin"
wrdata tone_cm200 idiff
.endc

.end
