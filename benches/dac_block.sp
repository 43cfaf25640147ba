FULTAP DAC transconductance against code and input capacitance
* ---------------------------------------------------------------------------
* dac_block.sp    DAC alone for the real-number model
* ---------------------------------------------------------------------------

.include cells/fultap_bias.sp
.include cells/fultap_dac.sp

* ===========================================================================
* Supplies and bias
* ===========================================================================
* unused bias outputs into DAC reference diodes

VDDA   vdda  0  {vdd}
VDDD   vddd  0  {vddd}
.csparam supply = {vddd}

XBIAS  vdda 0 ib0 ib1 ib2 ib3 ibt vcm vocm  fultap_bias
XD1    ib1  ib1  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2
XD2    ib2  ib2  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2
XD3    ib3  ib3  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2
XDT    ibt  ibt  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2

* ===========================================================================
* Hold-node drive at VCM, summing nodes held at VOCM
* ===========================================================================

VDM    dm    0  0  AC 1
EHP    holdp vcm  dm 0  0.5
EHN    holdn vcm  dm 0  -0.5
VSP    sump  0  {0.25*vdd/1.2}
VSN    sumn  0  {0.25*vdd/1.2}

VC0    c0    0  0
VC1    c1    0  0
VC2    c2    0  0
VC3    c3    0  0
VC4    c4    0  0
VC5    c5    0  0

XDUT   vdda 0 vddd 0 holdp holdn sump sumn vcm ib0 c0 c1 c2 c3 c4 c5  fultap_dac

.control
set num_threads=1
option numdgt=7
setplot const
let gm = vector(63)

* ---------------------------------------------------------------------------
* Transconductance per code
* ---------------------------------------------------------------------------
* gm is the slope of i(SUMP) - i(SUMN) against the differential hold voltage.

let n = 0
while n < 63
  let code = n - 31
  let mag  = abs(code)
  let bit  = 0
  while bit < 5
    let level = $&supply * (floor(mag / 2^bit) - 2 * floor(mag / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let level = $&supply * (code lt 0)
  alter vc5 dc = $&level
  dc VDM -0.01 0.01 0.01
  let idiff = i(VSP) - i(VSN)
  let slope = (idiff[2] - idiff[0]) / 0.02
  setplot const
  let gm[n] = dc1.slope
  destroy dc1
  let n = n + 1
end

let n = 0
while n < 63
  let code  = n - 31
  let value = gm[n]
  echo "gm_code $&code $&value"
  let n = n + 1
end

* ---------------------------------------------------------------------------
* Input capacitance at full scale
* ---------------------------------------------------------------------------
* Each hold node sees half the differential drive.

alter vc0 dc = $&supply
alter vc1 dc = $&supply
alter vc2 dc = $&supply
alter vc3 dc = $&supply
alter vc4 dc = $&supply
alter vc5 dc = 0
ac lin 1 5meg 5meg
let cin = abs(imag(i(ehp))) / (2 * pi * 5e6 * 0.5)
print cin
echo "cin_f $&cin"
.endc

.end
