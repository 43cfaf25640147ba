FULTAP differential output offset at the operating point
* ---------------------------------------------------------------------------
* offset.sp    DC output offset with tap 0 at full scale
* ---------------------------------------------------------------------------

.include cells/fultap_bias.sp
.include cells/fultap_tia.sp
.include cells/fultap_dac.sp

* ===========================================================================
* Supplies and bias
* ===========================================================================

VDDA  vdda  0  {vdd}
VDDD  vddd  0  {vddd}

XBIAS vdda 0 ib0 ib1 ib2 ib3 ibt vcm vocm fultap_bias
XTIA  vdda 0 sump sumn outp outn vocm ibt fultap_tia

* ===========================================================================
* DACs
* ===========================================================================
* tap 0 at +31, the others at 0, hold nodes at VCM

XDAC0 vdda 0 vddd 0 vcm vcm sump sumn vcm ib0 vddd vddd vddd vddd vddd 0 fultap_dac
XDAC1 vdda 0 vddd 0 vcm vcm sump sumn vcm ib1 0 0 0 0 0 0 fultap_dac
XDAC2 vdda 0 vddd 0 vcm vcm sump sumn vcm ib2 0 0 0 0 0 0 fultap_dac
XDAC3 vdda 0 vddd 0 vcm vcm sump sumn vcm ib3 0 0 0 0 0 0 fultap_dac

* mixer output resistance
VMIX   vmix  0    {0.25*vdd/1.2}
RMIXP  sump  vmix 10k
RMIXN  sumn  vmix 10k

.control
set num_threads=1
op
let offset = 1000 * (v(outp) - v(outn))
let bias = v(vocm)
echo "offset_mv = $&offset"
echo "vocm_v = $&bias"
.endc

.end
