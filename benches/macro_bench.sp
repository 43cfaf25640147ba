* ---------------------------------------------------------------------------
* macro_bench.sp    Pin drive and loads of the macro
* ---------------------------------------------------------------------------

* With the phase generator in reset the hold nodes have no DC path, so a
* 1 Gohm shunt lets the operating point converge. ngspice drops trtol to 1
* once XSPICE devices are present; xtrtol restores the analog default.
.option rshunt=1e9 xtrtol=7

* KLU and reltol 1e-3 more than halve the run time of the whole macro. chgtol
* must stay at 1 fC, because a looser one lets the step control ignore the 50 fC
* sampling charges and moves the full-scale gain. make convergence checks it.
.option klu method=trap reltol=1e-3 chgtol=1e-15

* ===========================================================================
* Settings
* ===========================================================================

.param period   = 3.125n
.param ftone    = 5meg
.param vtxcm    = 0.15
.param vtxamp   = 0.05
.param cload    = 2p

* flip-flop clock-to-output at the short end of 0.13 to 0.42 ns, the closest race
.param tcq      = 0.13n

* largest time step
.param tmax     = 50p

* ===========================================================================
* Supplies
* ===========================================================================

VDDA  vdda  0  {vdd}
VDDD  vddd  0  {vddd}

* output load
COUTP  outp  0  {cload}
COUTN  outn  0  {cload}

* ===========================================================================
* Transmit replica
* ===========================================================================
* 25 ohm per side, the largest source that the delay cells settle from

VGENP  genp  0  SIN({vtxcm} {vtxamp} {ftone})
VGENN  genn  0  SIN({vtxcm} {-vtxamp} {ftone})
RSRCP  genp  txp  25
RSRCN  genn  txn  25

* ===========================================================================
* Receive mixer
* ===========================================================================
* mixer output, 10 kohm and 0.5 pF per side

VMIX   vmix  0     {0.25*vdd/1.2}
RMIXP  sump  vmix  10k
CMIXP  sump  vmix  0.5p
RMIXN  sumn  vmix  10k
CMIXN  sumn  vmix  0.5p

* ===========================================================================
* Clock and reset
* ===========================================================================

VCK    ckgen  0  PULSE(0 {vddd} 1n 50p 50p {period/2-50p} {period})
RCK    ckgen  ck  25
VRSTN  rstn   0  PWL(0 0 5n 0 5.1n {vddd})
