* ---------------------------------------------------------------------------
* macro_bench.sp    Pin drive and loads of the macro
* ---------------------------------------------------------------------------
* Included by the decks, with the macro (dut_macro.sp) or one tap of it
* (dut_onetap.sp). The tap settings (DSEL, CODE, TRIM) come from the command
* benches' stage schedule, or from settings.sp in the plain decks.

* With the phase generator in reset the hold nodes have no DC path, so a
* 1 Gohm shunt lets the operating point converge. ngspice drops trtol to 1
* once XSPICE devices are present; xtrtol restores the analog default.
.option rshunt=1e9 xtrtol=7

* KLU and reltol 1e-3 more than halve the run time of the whole macro. The
* default chgtol of 10 fC lets the step control ignore the sampling charges
* (50 fC full scale on 1 pF), which moved the full-scale gain by 0.4 %. At
* 1 fC the full-scale gain lies within 0.07 % of the run with step and
* tolerances halved and within 0.09 % of gear at every corner, for two
* thirds of the time points of 0.1 fC; 3 fC moves it by 0.4 % again
* (make convergence; doc/notes, sim_charge_tolerance).
.option klu method=trap reltol=1e-3 chgtol=1e-15

* ===========================================================================
* Settings
* ===========================================================================

.param period   = 3.125n
.param ftone    = 5meg
.param vtxcm    = 0.15
.param vtxamp   = 0.05
.param cload    = 2p

* phase generator clock-to-output, the short end of the kit flip-flop's
* bracket (0.13 to 0.42 ns), where the window race is closest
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
* Output impedance of the mixer that shares the summing nodes: 10 kohm and
* 0.5 pF per side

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
