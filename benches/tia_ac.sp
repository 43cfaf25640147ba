FULTAP summing-node transimpedance seen by the bench channel
* ---------------------------------------------------------------------------
* tia_ac.sp    Transimpedance from the channel's injection to OUT
* ---------------------------------------------------------------------------

.include cells/fultap_bias.sp
.include cells/fultap_tia.sp
.include cells/fultap_dac.sp

.param gprobe = 1e-4

* ===========================================================================
* Supplies and bias
* ===========================================================================

VDDA  vdda  0  {vdd}
VDDD  vddd  0  {vddd}

XBIAS vdda 0 ib0 ib1 ib2 ib3 ibt vcm vocm fultap_bias
XTIA  vdda 0 sump sumn outp outn vocm ibt fultap_tia

* ===========================================================================
* Four DACs at code zero
* ===========================================================================
* hold nodes at VCM

XDAC0 vdda 0 vddd 0 vcm vcm sump sumn vcm ib0 0 0 0 0 0 0 fultap_dac
XDAC1 vdda 0 vddd 0 vcm vcm sump sumn vcm ib1 0 0 0 0 0 0 fultap_dac
XDAC2 vdda 0 vddd 0 vcm vcm sump sumn vcm ib2 0 0 0 0 0 0 fultap_dac
XDAC3 vdda 0 vddd 0 vcm vcm sump sumn vcm ib3 0 0 0 0 0 0 fultap_dac

COUTP outp 0 2p
COUTN outn 0 2p

* ===========================================================================
* Channel injection
* ===========================================================================
* mixer source, 10 kohm and 0.5 pF per side

VPROBE probe 0 DC 0 AC 1
GINP   0     sump probe 0 {gprobe}
GINN   sumn  0    probe 0 {gprobe}
VMIX   vmix  0    {0.25*vdd/1.2}
RMIXP  sump  vmix 10k
CMIXP  sump  vmix 0.5p
RMIXN  sumn  vmix 10k
CMIXN  sumn  vmix 0.5p

.control
set num_threads=1
save v(outp) v(outn)
op
ac lin 80 0.25meg 20meg
let zdiff = (v(outp) - v(outn)) / (2 * 1e-4)
wrdata tia_ac.txt zdiff
.endc

.end
