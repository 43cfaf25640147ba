* ---------------------------------------------------------------------------
* macro_bench.sp    Pin drive and loads of the macro
* ---------------------------------------------------------------------------
* Included by the decks, with the macro (dut_macro.sp) or one tap of it
* (dut_onetap.sp); they set the parameters below and add their own analysis. Delay codes, weights and trims hold their stage a value
* until tswitch1, stage b until tswitch2, and so on to stage e.

* With the phase generator in reset the hold nodes have no DC path, so a
* 1 Gohm shunt lets the operating point converge. ngspice drops trtol to 1
* once XSPICE devices are present; xtrtol restores the analog default.
.option rshunt=1e9 xtrtol=7

* KLU and reltol 1e-3 more than halve the run time of the whole macro. The
* default chgtol of 10 fC lets the step control ignore the sampling charges
* (50 fC full scale on 1 pF), which moved the full-scale gain by 0.4 %; at
* 0.1 fC trap and gear agree within 0.02 % and lie within 0.05 % of a run
* at reltol 5e-5 and 25 ps (make convergence).
.option klu method=trap reltol=1e-3 chgtol=1e-16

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
.param tswitch1 = 1  tswitch2 = 2  tswitch3 = 3  tswitch4 = 4
.param dsel0a=0  dsel0b=0  dsel0c=0  dsel0d=0  dsel0e=0
.param dsel1a=1  dsel1b=1  dsel1c=1  dsel1d=1  dsel1e=1
.param dsel2a=2  dsel2b=2  dsel2c=2  dsel2d=2  dsel2e=2
.param dsel3a=3  dsel3b=3  dsel3c=3  dsel3d=3  dsel3e=3
.param code0a=0  code0b=0  code0c=0  code0d=0  code0e=0
.param code1a=0  code1b=0  code1c=0  code1d=0  code1e=0
.param code2a=0  code2b=0  code2c=0  code2d=0  code2e=0
.param code3a=0  code3b=0  code3c=0  code3d=0  code3e=0
.param trim0a=8  trim0b=8  trim0c=8  trim0d=8  trim0e=8
.param trim1a=8  trim1b=8  trim1c=8  trim1d=8  trim1e=8
.param trim2a=8  trim2b=8  trim2c=8  trim2d=8  trim2e=8
.param trim3a=8  trim3b=8  trim3c=8  trim3d=8  trim3e=8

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

* ===========================================================================
* Tap settings
* ===========================================================================

VDS00  dsel0_0  0  PWL(0 {vddd*(floor(dsel0a/1)-2*floor(dsel0a/2))} {tswitch1} {vddd*(floor(dsel0a/1)-2*floor(dsel0a/2))} {tswitch1+100p} {vddd*(floor(dsel0b/1)-2*floor(dsel0b/2))} {tswitch2} {vddd*(floor(dsel0b/1)-2*floor(dsel0b/2))} {tswitch2+100p} {vddd*(floor(dsel0c/1)-2*floor(dsel0c/2))} {tswitch3} {vddd*(floor(dsel0c/1)-2*floor(dsel0c/2))} {tswitch3+100p} {vddd*(floor(dsel0d/1)-2*floor(dsel0d/2))} {tswitch4} {vddd*(floor(dsel0d/1)-2*floor(dsel0d/2))} {tswitch4+100p} {vddd*(floor(dsel0e/1)-2*floor(dsel0e/2))})
VDS01  dsel0_1  0  PWL(0 {vddd*(floor(dsel0a/2)-2*floor(dsel0a/4))} {tswitch1} {vddd*(floor(dsel0a/2)-2*floor(dsel0a/4))} {tswitch1+100p} {vddd*(floor(dsel0b/2)-2*floor(dsel0b/4))} {tswitch2} {vddd*(floor(dsel0b/2)-2*floor(dsel0b/4))} {tswitch2+100p} {vddd*(floor(dsel0c/2)-2*floor(dsel0c/4))} {tswitch3} {vddd*(floor(dsel0c/2)-2*floor(dsel0c/4))} {tswitch3+100p} {vddd*(floor(dsel0d/2)-2*floor(dsel0d/4))} {tswitch4} {vddd*(floor(dsel0d/2)-2*floor(dsel0d/4))} {tswitch4+100p} {vddd*(floor(dsel0e/2)-2*floor(dsel0e/4))})
VDS02  dsel0_2  0  PWL(0 {vddd*floor(dsel0a/4)} {tswitch1} {vddd*floor(dsel0a/4)} {tswitch1+100p} {vddd*floor(dsel0b/4)} {tswitch2} {vddd*floor(dsel0b/4)} {tswitch2+100p} {vddd*floor(dsel0c/4)} {tswitch3} {vddd*floor(dsel0c/4)} {tswitch3+100p} {vddd*floor(dsel0d/4)} {tswitch4} {vddd*floor(dsel0d/4)} {tswitch4+100p} {vddd*floor(dsel0e/4)})
VDS10  dsel1_0  0  PWL(0 {vddd*(floor(dsel1a/1)-2*floor(dsel1a/2))} {tswitch1} {vddd*(floor(dsel1a/1)-2*floor(dsel1a/2))} {tswitch1+100p} {vddd*(floor(dsel1b/1)-2*floor(dsel1b/2))} {tswitch2} {vddd*(floor(dsel1b/1)-2*floor(dsel1b/2))} {tswitch2+100p} {vddd*(floor(dsel1c/1)-2*floor(dsel1c/2))} {tswitch3} {vddd*(floor(dsel1c/1)-2*floor(dsel1c/2))} {tswitch3+100p} {vddd*(floor(dsel1d/1)-2*floor(dsel1d/2))} {tswitch4} {vddd*(floor(dsel1d/1)-2*floor(dsel1d/2))} {tswitch4+100p} {vddd*(floor(dsel1e/1)-2*floor(dsel1e/2))})
VDS11  dsel1_1  0  PWL(0 {vddd*(floor(dsel1a/2)-2*floor(dsel1a/4))} {tswitch1} {vddd*(floor(dsel1a/2)-2*floor(dsel1a/4))} {tswitch1+100p} {vddd*(floor(dsel1b/2)-2*floor(dsel1b/4))} {tswitch2} {vddd*(floor(dsel1b/2)-2*floor(dsel1b/4))} {tswitch2+100p} {vddd*(floor(dsel1c/2)-2*floor(dsel1c/4))} {tswitch3} {vddd*(floor(dsel1c/2)-2*floor(dsel1c/4))} {tswitch3+100p} {vddd*(floor(dsel1d/2)-2*floor(dsel1d/4))} {tswitch4} {vddd*(floor(dsel1d/2)-2*floor(dsel1d/4))} {tswitch4+100p} {vddd*(floor(dsel1e/2)-2*floor(dsel1e/4))})
VDS12  dsel1_2  0  PWL(0 {vddd*floor(dsel1a/4)} {tswitch1} {vddd*floor(dsel1a/4)} {tswitch1+100p} {vddd*floor(dsel1b/4)} {tswitch2} {vddd*floor(dsel1b/4)} {tswitch2+100p} {vddd*floor(dsel1c/4)} {tswitch3} {vddd*floor(dsel1c/4)} {tswitch3+100p} {vddd*floor(dsel1d/4)} {tswitch4} {vddd*floor(dsel1d/4)} {tswitch4+100p} {vddd*floor(dsel1e/4)})
VDS20  dsel2_0  0  PWL(0 {vddd*(floor(dsel2a/1)-2*floor(dsel2a/2))} {tswitch1} {vddd*(floor(dsel2a/1)-2*floor(dsel2a/2))} {tswitch1+100p} {vddd*(floor(dsel2b/1)-2*floor(dsel2b/2))} {tswitch2} {vddd*(floor(dsel2b/1)-2*floor(dsel2b/2))} {tswitch2+100p} {vddd*(floor(dsel2c/1)-2*floor(dsel2c/2))} {tswitch3} {vddd*(floor(dsel2c/1)-2*floor(dsel2c/2))} {tswitch3+100p} {vddd*(floor(dsel2d/1)-2*floor(dsel2d/2))} {tswitch4} {vddd*(floor(dsel2d/1)-2*floor(dsel2d/2))} {tswitch4+100p} {vddd*(floor(dsel2e/1)-2*floor(dsel2e/2))})
VDS21  dsel2_1  0  PWL(0 {vddd*(floor(dsel2a/2)-2*floor(dsel2a/4))} {tswitch1} {vddd*(floor(dsel2a/2)-2*floor(dsel2a/4))} {tswitch1+100p} {vddd*(floor(dsel2b/2)-2*floor(dsel2b/4))} {tswitch2} {vddd*(floor(dsel2b/2)-2*floor(dsel2b/4))} {tswitch2+100p} {vddd*(floor(dsel2c/2)-2*floor(dsel2c/4))} {tswitch3} {vddd*(floor(dsel2c/2)-2*floor(dsel2c/4))} {tswitch3+100p} {vddd*(floor(dsel2d/2)-2*floor(dsel2d/4))} {tswitch4} {vddd*(floor(dsel2d/2)-2*floor(dsel2d/4))} {tswitch4+100p} {vddd*(floor(dsel2e/2)-2*floor(dsel2e/4))})
VDS22  dsel2_2  0  PWL(0 {vddd*floor(dsel2a/4)} {tswitch1} {vddd*floor(dsel2a/4)} {tswitch1+100p} {vddd*floor(dsel2b/4)} {tswitch2} {vddd*floor(dsel2b/4)} {tswitch2+100p} {vddd*floor(dsel2c/4)} {tswitch3} {vddd*floor(dsel2c/4)} {tswitch3+100p} {vddd*floor(dsel2d/4)} {tswitch4} {vddd*floor(dsel2d/4)} {tswitch4+100p} {vddd*floor(dsel2e/4)})
VDS30  dsel3_0  0  PWL(0 {vddd*(floor(dsel3a/1)-2*floor(dsel3a/2))} {tswitch1} {vddd*(floor(dsel3a/1)-2*floor(dsel3a/2))} {tswitch1+100p} {vddd*(floor(dsel3b/1)-2*floor(dsel3b/2))} {tswitch2} {vddd*(floor(dsel3b/1)-2*floor(dsel3b/2))} {tswitch2+100p} {vddd*(floor(dsel3c/1)-2*floor(dsel3c/2))} {tswitch3} {vddd*(floor(dsel3c/1)-2*floor(dsel3c/2))} {tswitch3+100p} {vddd*(floor(dsel3d/1)-2*floor(dsel3d/2))} {tswitch4} {vddd*(floor(dsel3d/1)-2*floor(dsel3d/2))} {tswitch4+100p} {vddd*(floor(dsel3e/1)-2*floor(dsel3e/2))})
VDS31  dsel3_1  0  PWL(0 {vddd*(floor(dsel3a/2)-2*floor(dsel3a/4))} {tswitch1} {vddd*(floor(dsel3a/2)-2*floor(dsel3a/4))} {tswitch1+100p} {vddd*(floor(dsel3b/2)-2*floor(dsel3b/4))} {tswitch2} {vddd*(floor(dsel3b/2)-2*floor(dsel3b/4))} {tswitch2+100p} {vddd*(floor(dsel3c/2)-2*floor(dsel3c/4))} {tswitch3} {vddd*(floor(dsel3c/2)-2*floor(dsel3c/4))} {tswitch3+100p} {vddd*(floor(dsel3d/2)-2*floor(dsel3d/4))} {tswitch4} {vddd*(floor(dsel3d/2)-2*floor(dsel3d/4))} {tswitch4+100p} {vddd*(floor(dsel3e/2)-2*floor(dsel3e/4))})
VDS32  dsel3_2  0  PWL(0 {vddd*floor(dsel3a/4)} {tswitch1} {vddd*floor(dsel3a/4)} {tswitch1+100p} {vddd*floor(dsel3b/4)} {tswitch2} {vddd*floor(dsel3b/4)} {tswitch2+100p} {vddd*floor(dsel3c/4)} {tswitch3} {vddd*floor(dsel3c/4)} {tswitch3+100p} {vddd*floor(dsel3d/4)} {tswitch4} {vddd*floor(dsel3d/4)} {tswitch4+100p} {vddd*floor(dsel3e/4)})

VC00  code0_0  0  PWL(0 {vddd*(floor(abs(code0a)/1)-2*floor(abs(code0a)/2))} {tswitch1} {vddd*(floor(abs(code0a)/1)-2*floor(abs(code0a)/2))} {tswitch1+100p} {vddd*(floor(abs(code0b)/1)-2*floor(abs(code0b)/2))} {tswitch2} {vddd*(floor(abs(code0b)/1)-2*floor(abs(code0b)/2))} {tswitch2+100p} {vddd*(floor(abs(code0c)/1)-2*floor(abs(code0c)/2))} {tswitch3} {vddd*(floor(abs(code0c)/1)-2*floor(abs(code0c)/2))} {tswitch3+100p} {vddd*(floor(abs(code0d)/1)-2*floor(abs(code0d)/2))} {tswitch4} {vddd*(floor(abs(code0d)/1)-2*floor(abs(code0d)/2))} {tswitch4+100p} {vddd*(floor(abs(code0e)/1)-2*floor(abs(code0e)/2))})
VC01  code0_1  0  PWL(0 {vddd*(floor(abs(code0a)/2)-2*floor(abs(code0a)/4))} {tswitch1} {vddd*(floor(abs(code0a)/2)-2*floor(abs(code0a)/4))} {tswitch1+100p} {vddd*(floor(abs(code0b)/2)-2*floor(abs(code0b)/4))} {tswitch2} {vddd*(floor(abs(code0b)/2)-2*floor(abs(code0b)/4))} {tswitch2+100p} {vddd*(floor(abs(code0c)/2)-2*floor(abs(code0c)/4))} {tswitch3} {vddd*(floor(abs(code0c)/2)-2*floor(abs(code0c)/4))} {tswitch3+100p} {vddd*(floor(abs(code0d)/2)-2*floor(abs(code0d)/4))} {tswitch4} {vddd*(floor(abs(code0d)/2)-2*floor(abs(code0d)/4))} {tswitch4+100p} {vddd*(floor(abs(code0e)/2)-2*floor(abs(code0e)/4))})
VC02  code0_2  0  PWL(0 {vddd*(floor(abs(code0a)/4)-2*floor(abs(code0a)/8))} {tswitch1} {vddd*(floor(abs(code0a)/4)-2*floor(abs(code0a)/8))} {tswitch1+100p} {vddd*(floor(abs(code0b)/4)-2*floor(abs(code0b)/8))} {tswitch2} {vddd*(floor(abs(code0b)/4)-2*floor(abs(code0b)/8))} {tswitch2+100p} {vddd*(floor(abs(code0c)/4)-2*floor(abs(code0c)/8))} {tswitch3} {vddd*(floor(abs(code0c)/4)-2*floor(abs(code0c)/8))} {tswitch3+100p} {vddd*(floor(abs(code0d)/4)-2*floor(abs(code0d)/8))} {tswitch4} {vddd*(floor(abs(code0d)/4)-2*floor(abs(code0d)/8))} {tswitch4+100p} {vddd*(floor(abs(code0e)/4)-2*floor(abs(code0e)/8))})
VC03  code0_3  0  PWL(0 {vddd*(floor(abs(code0a)/8)-2*floor(abs(code0a)/16))} {tswitch1} {vddd*(floor(abs(code0a)/8)-2*floor(abs(code0a)/16))} {tswitch1+100p} {vddd*(floor(abs(code0b)/8)-2*floor(abs(code0b)/16))} {tswitch2} {vddd*(floor(abs(code0b)/8)-2*floor(abs(code0b)/16))} {tswitch2+100p} {vddd*(floor(abs(code0c)/8)-2*floor(abs(code0c)/16))} {tswitch3} {vddd*(floor(abs(code0c)/8)-2*floor(abs(code0c)/16))} {tswitch3+100p} {vddd*(floor(abs(code0d)/8)-2*floor(abs(code0d)/16))} {tswitch4} {vddd*(floor(abs(code0d)/8)-2*floor(abs(code0d)/16))} {tswitch4+100p} {vddd*(floor(abs(code0e)/8)-2*floor(abs(code0e)/16))})
VC04  code0_4  0  PWL(0 {vddd*(floor(abs(code0a)/16)-2*floor(abs(code0a)/32))} {tswitch1} {vddd*(floor(abs(code0a)/16)-2*floor(abs(code0a)/32))} {tswitch1+100p} {vddd*(floor(abs(code0b)/16)-2*floor(abs(code0b)/32))} {tswitch2} {vddd*(floor(abs(code0b)/16)-2*floor(abs(code0b)/32))} {tswitch2+100p} {vddd*(floor(abs(code0c)/16)-2*floor(abs(code0c)/32))} {tswitch3} {vddd*(floor(abs(code0c)/16)-2*floor(abs(code0c)/32))} {tswitch3+100p} {vddd*(floor(abs(code0d)/16)-2*floor(abs(code0d)/32))} {tswitch4} {vddd*(floor(abs(code0d)/16)-2*floor(abs(code0d)/32))} {tswitch4+100p} {vddd*(floor(abs(code0e)/16)-2*floor(abs(code0e)/32))})
VC05  code0_5  0  PWL(0 {vddd*(code0a<0)} {tswitch1} {vddd*(code0a<0)} {tswitch1+100p} {vddd*(code0b<0)} {tswitch2} {vddd*(code0b<0)} {tswitch2+100p} {vddd*(code0c<0)} {tswitch3} {vddd*(code0c<0)} {tswitch3+100p} {vddd*(code0d<0)} {tswitch4} {vddd*(code0d<0)} {tswitch4+100p} {vddd*(code0e<0)})
VC10  code1_0  0  PWL(0 {vddd*(floor(abs(code1a)/1)-2*floor(abs(code1a)/2))} {tswitch1} {vddd*(floor(abs(code1a)/1)-2*floor(abs(code1a)/2))} {tswitch1+100p} {vddd*(floor(abs(code1b)/1)-2*floor(abs(code1b)/2))} {tswitch2} {vddd*(floor(abs(code1b)/1)-2*floor(abs(code1b)/2))} {tswitch2+100p} {vddd*(floor(abs(code1c)/1)-2*floor(abs(code1c)/2))} {tswitch3} {vddd*(floor(abs(code1c)/1)-2*floor(abs(code1c)/2))} {tswitch3+100p} {vddd*(floor(abs(code1d)/1)-2*floor(abs(code1d)/2))} {tswitch4} {vddd*(floor(abs(code1d)/1)-2*floor(abs(code1d)/2))} {tswitch4+100p} {vddd*(floor(abs(code1e)/1)-2*floor(abs(code1e)/2))})
VC11  code1_1  0  PWL(0 {vddd*(floor(abs(code1a)/2)-2*floor(abs(code1a)/4))} {tswitch1} {vddd*(floor(abs(code1a)/2)-2*floor(abs(code1a)/4))} {tswitch1+100p} {vddd*(floor(abs(code1b)/2)-2*floor(abs(code1b)/4))} {tswitch2} {vddd*(floor(abs(code1b)/2)-2*floor(abs(code1b)/4))} {tswitch2+100p} {vddd*(floor(abs(code1c)/2)-2*floor(abs(code1c)/4))} {tswitch3} {vddd*(floor(abs(code1c)/2)-2*floor(abs(code1c)/4))} {tswitch3+100p} {vddd*(floor(abs(code1d)/2)-2*floor(abs(code1d)/4))} {tswitch4} {vddd*(floor(abs(code1d)/2)-2*floor(abs(code1d)/4))} {tswitch4+100p} {vddd*(floor(abs(code1e)/2)-2*floor(abs(code1e)/4))})
VC12  code1_2  0  PWL(0 {vddd*(floor(abs(code1a)/4)-2*floor(abs(code1a)/8))} {tswitch1} {vddd*(floor(abs(code1a)/4)-2*floor(abs(code1a)/8))} {tswitch1+100p} {vddd*(floor(abs(code1b)/4)-2*floor(abs(code1b)/8))} {tswitch2} {vddd*(floor(abs(code1b)/4)-2*floor(abs(code1b)/8))} {tswitch2+100p} {vddd*(floor(abs(code1c)/4)-2*floor(abs(code1c)/8))} {tswitch3} {vddd*(floor(abs(code1c)/4)-2*floor(abs(code1c)/8))} {tswitch3+100p} {vddd*(floor(abs(code1d)/4)-2*floor(abs(code1d)/8))} {tswitch4} {vddd*(floor(abs(code1d)/4)-2*floor(abs(code1d)/8))} {tswitch4+100p} {vddd*(floor(abs(code1e)/4)-2*floor(abs(code1e)/8))})
VC13  code1_3  0  PWL(0 {vddd*(floor(abs(code1a)/8)-2*floor(abs(code1a)/16))} {tswitch1} {vddd*(floor(abs(code1a)/8)-2*floor(abs(code1a)/16))} {tswitch1+100p} {vddd*(floor(abs(code1b)/8)-2*floor(abs(code1b)/16))} {tswitch2} {vddd*(floor(abs(code1b)/8)-2*floor(abs(code1b)/16))} {tswitch2+100p} {vddd*(floor(abs(code1c)/8)-2*floor(abs(code1c)/16))} {tswitch3} {vddd*(floor(abs(code1c)/8)-2*floor(abs(code1c)/16))} {tswitch3+100p} {vddd*(floor(abs(code1d)/8)-2*floor(abs(code1d)/16))} {tswitch4} {vddd*(floor(abs(code1d)/8)-2*floor(abs(code1d)/16))} {tswitch4+100p} {vddd*(floor(abs(code1e)/8)-2*floor(abs(code1e)/16))})
VC14  code1_4  0  PWL(0 {vddd*(floor(abs(code1a)/16)-2*floor(abs(code1a)/32))} {tswitch1} {vddd*(floor(abs(code1a)/16)-2*floor(abs(code1a)/32))} {tswitch1+100p} {vddd*(floor(abs(code1b)/16)-2*floor(abs(code1b)/32))} {tswitch2} {vddd*(floor(abs(code1b)/16)-2*floor(abs(code1b)/32))} {tswitch2+100p} {vddd*(floor(abs(code1c)/16)-2*floor(abs(code1c)/32))} {tswitch3} {vddd*(floor(abs(code1c)/16)-2*floor(abs(code1c)/32))} {tswitch3+100p} {vddd*(floor(abs(code1d)/16)-2*floor(abs(code1d)/32))} {tswitch4} {vddd*(floor(abs(code1d)/16)-2*floor(abs(code1d)/32))} {tswitch4+100p} {vddd*(floor(abs(code1e)/16)-2*floor(abs(code1e)/32))})
VC15  code1_5  0  PWL(0 {vddd*(code1a<0)} {tswitch1} {vddd*(code1a<0)} {tswitch1+100p} {vddd*(code1b<0)} {tswitch2} {vddd*(code1b<0)} {tswitch2+100p} {vddd*(code1c<0)} {tswitch3} {vddd*(code1c<0)} {tswitch3+100p} {vddd*(code1d<0)} {tswitch4} {vddd*(code1d<0)} {tswitch4+100p} {vddd*(code1e<0)})
VC20  code2_0  0  PWL(0 {vddd*(floor(abs(code2a)/1)-2*floor(abs(code2a)/2))} {tswitch1} {vddd*(floor(abs(code2a)/1)-2*floor(abs(code2a)/2))} {tswitch1+100p} {vddd*(floor(abs(code2b)/1)-2*floor(abs(code2b)/2))} {tswitch2} {vddd*(floor(abs(code2b)/1)-2*floor(abs(code2b)/2))} {tswitch2+100p} {vddd*(floor(abs(code2c)/1)-2*floor(abs(code2c)/2))} {tswitch3} {vddd*(floor(abs(code2c)/1)-2*floor(abs(code2c)/2))} {tswitch3+100p} {vddd*(floor(abs(code2d)/1)-2*floor(abs(code2d)/2))} {tswitch4} {vddd*(floor(abs(code2d)/1)-2*floor(abs(code2d)/2))} {tswitch4+100p} {vddd*(floor(abs(code2e)/1)-2*floor(abs(code2e)/2))})
VC21  code2_1  0  PWL(0 {vddd*(floor(abs(code2a)/2)-2*floor(abs(code2a)/4))} {tswitch1} {vddd*(floor(abs(code2a)/2)-2*floor(abs(code2a)/4))} {tswitch1+100p} {vddd*(floor(abs(code2b)/2)-2*floor(abs(code2b)/4))} {tswitch2} {vddd*(floor(abs(code2b)/2)-2*floor(abs(code2b)/4))} {tswitch2+100p} {vddd*(floor(abs(code2c)/2)-2*floor(abs(code2c)/4))} {tswitch3} {vddd*(floor(abs(code2c)/2)-2*floor(abs(code2c)/4))} {tswitch3+100p} {vddd*(floor(abs(code2d)/2)-2*floor(abs(code2d)/4))} {tswitch4} {vddd*(floor(abs(code2d)/2)-2*floor(abs(code2d)/4))} {tswitch4+100p} {vddd*(floor(abs(code2e)/2)-2*floor(abs(code2e)/4))})
VC22  code2_2  0  PWL(0 {vddd*(floor(abs(code2a)/4)-2*floor(abs(code2a)/8))} {tswitch1} {vddd*(floor(abs(code2a)/4)-2*floor(abs(code2a)/8))} {tswitch1+100p} {vddd*(floor(abs(code2b)/4)-2*floor(abs(code2b)/8))} {tswitch2} {vddd*(floor(abs(code2b)/4)-2*floor(abs(code2b)/8))} {tswitch2+100p} {vddd*(floor(abs(code2c)/4)-2*floor(abs(code2c)/8))} {tswitch3} {vddd*(floor(abs(code2c)/4)-2*floor(abs(code2c)/8))} {tswitch3+100p} {vddd*(floor(abs(code2d)/4)-2*floor(abs(code2d)/8))} {tswitch4} {vddd*(floor(abs(code2d)/4)-2*floor(abs(code2d)/8))} {tswitch4+100p} {vddd*(floor(abs(code2e)/4)-2*floor(abs(code2e)/8))})
VC23  code2_3  0  PWL(0 {vddd*(floor(abs(code2a)/8)-2*floor(abs(code2a)/16))} {tswitch1} {vddd*(floor(abs(code2a)/8)-2*floor(abs(code2a)/16))} {tswitch1+100p} {vddd*(floor(abs(code2b)/8)-2*floor(abs(code2b)/16))} {tswitch2} {vddd*(floor(abs(code2b)/8)-2*floor(abs(code2b)/16))} {tswitch2+100p} {vddd*(floor(abs(code2c)/8)-2*floor(abs(code2c)/16))} {tswitch3} {vddd*(floor(abs(code2c)/8)-2*floor(abs(code2c)/16))} {tswitch3+100p} {vddd*(floor(abs(code2d)/8)-2*floor(abs(code2d)/16))} {tswitch4} {vddd*(floor(abs(code2d)/8)-2*floor(abs(code2d)/16))} {tswitch4+100p} {vddd*(floor(abs(code2e)/8)-2*floor(abs(code2e)/16))})
VC24  code2_4  0  PWL(0 {vddd*(floor(abs(code2a)/16)-2*floor(abs(code2a)/32))} {tswitch1} {vddd*(floor(abs(code2a)/16)-2*floor(abs(code2a)/32))} {tswitch1+100p} {vddd*(floor(abs(code2b)/16)-2*floor(abs(code2b)/32))} {tswitch2} {vddd*(floor(abs(code2b)/16)-2*floor(abs(code2b)/32))} {tswitch2+100p} {vddd*(floor(abs(code2c)/16)-2*floor(abs(code2c)/32))} {tswitch3} {vddd*(floor(abs(code2c)/16)-2*floor(abs(code2c)/32))} {tswitch3+100p} {vddd*(floor(abs(code2d)/16)-2*floor(abs(code2d)/32))} {tswitch4} {vddd*(floor(abs(code2d)/16)-2*floor(abs(code2d)/32))} {tswitch4+100p} {vddd*(floor(abs(code2e)/16)-2*floor(abs(code2e)/32))})
VC25  code2_5  0  PWL(0 {vddd*(code2a<0)} {tswitch1} {vddd*(code2a<0)} {tswitch1+100p} {vddd*(code2b<0)} {tswitch2} {vddd*(code2b<0)} {tswitch2+100p} {vddd*(code2c<0)} {tswitch3} {vddd*(code2c<0)} {tswitch3+100p} {vddd*(code2d<0)} {tswitch4} {vddd*(code2d<0)} {tswitch4+100p} {vddd*(code2e<0)})
VC30  code3_0  0  PWL(0 {vddd*(floor(abs(code3a)/1)-2*floor(abs(code3a)/2))} {tswitch1} {vddd*(floor(abs(code3a)/1)-2*floor(abs(code3a)/2))} {tswitch1+100p} {vddd*(floor(abs(code3b)/1)-2*floor(abs(code3b)/2))} {tswitch2} {vddd*(floor(abs(code3b)/1)-2*floor(abs(code3b)/2))} {tswitch2+100p} {vddd*(floor(abs(code3c)/1)-2*floor(abs(code3c)/2))} {tswitch3} {vddd*(floor(abs(code3c)/1)-2*floor(abs(code3c)/2))} {tswitch3+100p} {vddd*(floor(abs(code3d)/1)-2*floor(abs(code3d)/2))} {tswitch4} {vddd*(floor(abs(code3d)/1)-2*floor(abs(code3d)/2))} {tswitch4+100p} {vddd*(floor(abs(code3e)/1)-2*floor(abs(code3e)/2))})
VC31  code3_1  0  PWL(0 {vddd*(floor(abs(code3a)/2)-2*floor(abs(code3a)/4))} {tswitch1} {vddd*(floor(abs(code3a)/2)-2*floor(abs(code3a)/4))} {tswitch1+100p} {vddd*(floor(abs(code3b)/2)-2*floor(abs(code3b)/4))} {tswitch2} {vddd*(floor(abs(code3b)/2)-2*floor(abs(code3b)/4))} {tswitch2+100p} {vddd*(floor(abs(code3c)/2)-2*floor(abs(code3c)/4))} {tswitch3} {vddd*(floor(abs(code3c)/2)-2*floor(abs(code3c)/4))} {tswitch3+100p} {vddd*(floor(abs(code3d)/2)-2*floor(abs(code3d)/4))} {tswitch4} {vddd*(floor(abs(code3d)/2)-2*floor(abs(code3d)/4))} {tswitch4+100p} {vddd*(floor(abs(code3e)/2)-2*floor(abs(code3e)/4))})
VC32  code3_2  0  PWL(0 {vddd*(floor(abs(code3a)/4)-2*floor(abs(code3a)/8))} {tswitch1} {vddd*(floor(abs(code3a)/4)-2*floor(abs(code3a)/8))} {tswitch1+100p} {vddd*(floor(abs(code3b)/4)-2*floor(abs(code3b)/8))} {tswitch2} {vddd*(floor(abs(code3b)/4)-2*floor(abs(code3b)/8))} {tswitch2+100p} {vddd*(floor(abs(code3c)/4)-2*floor(abs(code3c)/8))} {tswitch3} {vddd*(floor(abs(code3c)/4)-2*floor(abs(code3c)/8))} {tswitch3+100p} {vddd*(floor(abs(code3d)/4)-2*floor(abs(code3d)/8))} {tswitch4} {vddd*(floor(abs(code3d)/4)-2*floor(abs(code3d)/8))} {tswitch4+100p} {vddd*(floor(abs(code3e)/4)-2*floor(abs(code3e)/8))})
VC33  code3_3  0  PWL(0 {vddd*(floor(abs(code3a)/8)-2*floor(abs(code3a)/16))} {tswitch1} {vddd*(floor(abs(code3a)/8)-2*floor(abs(code3a)/16))} {tswitch1+100p} {vddd*(floor(abs(code3b)/8)-2*floor(abs(code3b)/16))} {tswitch2} {vddd*(floor(abs(code3b)/8)-2*floor(abs(code3b)/16))} {tswitch2+100p} {vddd*(floor(abs(code3c)/8)-2*floor(abs(code3c)/16))} {tswitch3} {vddd*(floor(abs(code3c)/8)-2*floor(abs(code3c)/16))} {tswitch3+100p} {vddd*(floor(abs(code3d)/8)-2*floor(abs(code3d)/16))} {tswitch4} {vddd*(floor(abs(code3d)/8)-2*floor(abs(code3d)/16))} {tswitch4+100p} {vddd*(floor(abs(code3e)/8)-2*floor(abs(code3e)/16))})
VC34  code3_4  0  PWL(0 {vddd*(floor(abs(code3a)/16)-2*floor(abs(code3a)/32))} {tswitch1} {vddd*(floor(abs(code3a)/16)-2*floor(abs(code3a)/32))} {tswitch1+100p} {vddd*(floor(abs(code3b)/16)-2*floor(abs(code3b)/32))} {tswitch2} {vddd*(floor(abs(code3b)/16)-2*floor(abs(code3b)/32))} {tswitch2+100p} {vddd*(floor(abs(code3c)/16)-2*floor(abs(code3c)/32))} {tswitch3} {vddd*(floor(abs(code3c)/16)-2*floor(abs(code3c)/32))} {tswitch3+100p} {vddd*(floor(abs(code3d)/16)-2*floor(abs(code3d)/32))} {tswitch4} {vddd*(floor(abs(code3d)/16)-2*floor(abs(code3d)/32))} {tswitch4+100p} {vddd*(floor(abs(code3e)/16)-2*floor(abs(code3e)/32))})
VC35  code3_5  0  PWL(0 {vddd*(code3a<0)} {tswitch1} {vddd*(code3a<0)} {tswitch1+100p} {vddd*(code3b<0)} {tswitch2} {vddd*(code3b<0)} {tswitch2+100p} {vddd*(code3c<0)} {tswitch3} {vddd*(code3c<0)} {tswitch3+100p} {vddd*(code3d<0)} {tswitch4} {vddd*(code3d<0)} {tswitch4+100p} {vddd*(code3e<0)})

VT00  trim0_0  0  PWL(0 {vddd*(floor(trim0a/1)-2*floor(trim0a/2))} {tswitch1} {vddd*(floor(trim0a/1)-2*floor(trim0a/2))} {tswitch1+100p} {vddd*(floor(trim0b/1)-2*floor(trim0b/2))} {tswitch2} {vddd*(floor(trim0b/1)-2*floor(trim0b/2))} {tswitch2+100p} {vddd*(floor(trim0c/1)-2*floor(trim0c/2))} {tswitch3} {vddd*(floor(trim0c/1)-2*floor(trim0c/2))} {tswitch3+100p} {vddd*(floor(trim0d/1)-2*floor(trim0d/2))} {tswitch4} {vddd*(floor(trim0d/1)-2*floor(trim0d/2))} {tswitch4+100p} {vddd*(floor(trim0e/1)-2*floor(trim0e/2))})
VT01  trim0_1  0  PWL(0 {vddd*(floor(trim0a/2)-2*floor(trim0a/4))} {tswitch1} {vddd*(floor(trim0a/2)-2*floor(trim0a/4))} {tswitch1+100p} {vddd*(floor(trim0b/2)-2*floor(trim0b/4))} {tswitch2} {vddd*(floor(trim0b/2)-2*floor(trim0b/4))} {tswitch2+100p} {vddd*(floor(trim0c/2)-2*floor(trim0c/4))} {tswitch3} {vddd*(floor(trim0c/2)-2*floor(trim0c/4))} {tswitch3+100p} {vddd*(floor(trim0d/2)-2*floor(trim0d/4))} {tswitch4} {vddd*(floor(trim0d/2)-2*floor(trim0d/4))} {tswitch4+100p} {vddd*(floor(trim0e/2)-2*floor(trim0e/4))})
VT02  trim0_2  0  PWL(0 {vddd*(floor(trim0a/4)-2*floor(trim0a/8))} {tswitch1} {vddd*(floor(trim0a/4)-2*floor(trim0a/8))} {tswitch1+100p} {vddd*(floor(trim0b/4)-2*floor(trim0b/8))} {tswitch2} {vddd*(floor(trim0b/4)-2*floor(trim0b/8))} {tswitch2+100p} {vddd*(floor(trim0c/4)-2*floor(trim0c/8))} {tswitch3} {vddd*(floor(trim0c/4)-2*floor(trim0c/8))} {tswitch3+100p} {vddd*(floor(trim0d/4)-2*floor(trim0d/8))} {tswitch4} {vddd*(floor(trim0d/4)-2*floor(trim0d/8))} {tswitch4+100p} {vddd*(floor(trim0e/4)-2*floor(trim0e/8))})
VT03  trim0_3  0  PWL(0 {vddd*floor(trim0a/8)} {tswitch1} {vddd*floor(trim0a/8)} {tswitch1+100p} {vddd*floor(trim0b/8)} {tswitch2} {vddd*floor(trim0b/8)} {tswitch2+100p} {vddd*floor(trim0c/8)} {tswitch3} {vddd*floor(trim0c/8)} {tswitch3+100p} {vddd*floor(trim0d/8)} {tswitch4} {vddd*floor(trim0d/8)} {tswitch4+100p} {vddd*floor(trim0e/8)})
VT10  trim1_0  0  PWL(0 {vddd*(floor(trim1a/1)-2*floor(trim1a/2))} {tswitch1} {vddd*(floor(trim1a/1)-2*floor(trim1a/2))} {tswitch1+100p} {vddd*(floor(trim1b/1)-2*floor(trim1b/2))} {tswitch2} {vddd*(floor(trim1b/1)-2*floor(trim1b/2))} {tswitch2+100p} {vddd*(floor(trim1c/1)-2*floor(trim1c/2))} {tswitch3} {vddd*(floor(trim1c/1)-2*floor(trim1c/2))} {tswitch3+100p} {vddd*(floor(trim1d/1)-2*floor(trim1d/2))} {tswitch4} {vddd*(floor(trim1d/1)-2*floor(trim1d/2))} {tswitch4+100p} {vddd*(floor(trim1e/1)-2*floor(trim1e/2))})
VT11  trim1_1  0  PWL(0 {vddd*(floor(trim1a/2)-2*floor(trim1a/4))} {tswitch1} {vddd*(floor(trim1a/2)-2*floor(trim1a/4))} {tswitch1+100p} {vddd*(floor(trim1b/2)-2*floor(trim1b/4))} {tswitch2} {vddd*(floor(trim1b/2)-2*floor(trim1b/4))} {tswitch2+100p} {vddd*(floor(trim1c/2)-2*floor(trim1c/4))} {tswitch3} {vddd*(floor(trim1c/2)-2*floor(trim1c/4))} {tswitch3+100p} {vddd*(floor(trim1d/2)-2*floor(trim1d/4))} {tswitch4} {vddd*(floor(trim1d/2)-2*floor(trim1d/4))} {tswitch4+100p} {vddd*(floor(trim1e/2)-2*floor(trim1e/4))})
VT12  trim1_2  0  PWL(0 {vddd*(floor(trim1a/4)-2*floor(trim1a/8))} {tswitch1} {vddd*(floor(trim1a/4)-2*floor(trim1a/8))} {tswitch1+100p} {vddd*(floor(trim1b/4)-2*floor(trim1b/8))} {tswitch2} {vddd*(floor(trim1b/4)-2*floor(trim1b/8))} {tswitch2+100p} {vddd*(floor(trim1c/4)-2*floor(trim1c/8))} {tswitch3} {vddd*(floor(trim1c/4)-2*floor(trim1c/8))} {tswitch3+100p} {vddd*(floor(trim1d/4)-2*floor(trim1d/8))} {tswitch4} {vddd*(floor(trim1d/4)-2*floor(trim1d/8))} {tswitch4+100p} {vddd*(floor(trim1e/4)-2*floor(trim1e/8))})
VT13  trim1_3  0  PWL(0 {vddd*floor(trim1a/8)} {tswitch1} {vddd*floor(trim1a/8)} {tswitch1+100p} {vddd*floor(trim1b/8)} {tswitch2} {vddd*floor(trim1b/8)} {tswitch2+100p} {vddd*floor(trim1c/8)} {tswitch3} {vddd*floor(trim1c/8)} {tswitch3+100p} {vddd*floor(trim1d/8)} {tswitch4} {vddd*floor(trim1d/8)} {tswitch4+100p} {vddd*floor(trim1e/8)})
VT20  trim2_0  0  PWL(0 {vddd*(floor(trim2a/1)-2*floor(trim2a/2))} {tswitch1} {vddd*(floor(trim2a/1)-2*floor(trim2a/2))} {tswitch1+100p} {vddd*(floor(trim2b/1)-2*floor(trim2b/2))} {tswitch2} {vddd*(floor(trim2b/1)-2*floor(trim2b/2))} {tswitch2+100p} {vddd*(floor(trim2c/1)-2*floor(trim2c/2))} {tswitch3} {vddd*(floor(trim2c/1)-2*floor(trim2c/2))} {tswitch3+100p} {vddd*(floor(trim2d/1)-2*floor(trim2d/2))} {tswitch4} {vddd*(floor(trim2d/1)-2*floor(trim2d/2))} {tswitch4+100p} {vddd*(floor(trim2e/1)-2*floor(trim2e/2))})
VT21  trim2_1  0  PWL(0 {vddd*(floor(trim2a/2)-2*floor(trim2a/4))} {tswitch1} {vddd*(floor(trim2a/2)-2*floor(trim2a/4))} {tswitch1+100p} {vddd*(floor(trim2b/2)-2*floor(trim2b/4))} {tswitch2} {vddd*(floor(trim2b/2)-2*floor(trim2b/4))} {tswitch2+100p} {vddd*(floor(trim2c/2)-2*floor(trim2c/4))} {tswitch3} {vddd*(floor(trim2c/2)-2*floor(trim2c/4))} {tswitch3+100p} {vddd*(floor(trim2d/2)-2*floor(trim2d/4))} {tswitch4} {vddd*(floor(trim2d/2)-2*floor(trim2d/4))} {tswitch4+100p} {vddd*(floor(trim2e/2)-2*floor(trim2e/4))})
VT22  trim2_2  0  PWL(0 {vddd*(floor(trim2a/4)-2*floor(trim2a/8))} {tswitch1} {vddd*(floor(trim2a/4)-2*floor(trim2a/8))} {tswitch1+100p} {vddd*(floor(trim2b/4)-2*floor(trim2b/8))} {tswitch2} {vddd*(floor(trim2b/4)-2*floor(trim2b/8))} {tswitch2+100p} {vddd*(floor(trim2c/4)-2*floor(trim2c/8))} {tswitch3} {vddd*(floor(trim2c/4)-2*floor(trim2c/8))} {tswitch3+100p} {vddd*(floor(trim2d/4)-2*floor(trim2d/8))} {tswitch4} {vddd*(floor(trim2d/4)-2*floor(trim2d/8))} {tswitch4+100p} {vddd*(floor(trim2e/4)-2*floor(trim2e/8))})
VT23  trim2_3  0  PWL(0 {vddd*floor(trim2a/8)} {tswitch1} {vddd*floor(trim2a/8)} {tswitch1+100p} {vddd*floor(trim2b/8)} {tswitch2} {vddd*floor(trim2b/8)} {tswitch2+100p} {vddd*floor(trim2c/8)} {tswitch3} {vddd*floor(trim2c/8)} {tswitch3+100p} {vddd*floor(trim2d/8)} {tswitch4} {vddd*floor(trim2d/8)} {tswitch4+100p} {vddd*floor(trim2e/8)})
VT30  trim3_0  0  PWL(0 {vddd*(floor(trim3a/1)-2*floor(trim3a/2))} {tswitch1} {vddd*(floor(trim3a/1)-2*floor(trim3a/2))} {tswitch1+100p} {vddd*(floor(trim3b/1)-2*floor(trim3b/2))} {tswitch2} {vddd*(floor(trim3b/1)-2*floor(trim3b/2))} {tswitch2+100p} {vddd*(floor(trim3c/1)-2*floor(trim3c/2))} {tswitch3} {vddd*(floor(trim3c/1)-2*floor(trim3c/2))} {tswitch3+100p} {vddd*(floor(trim3d/1)-2*floor(trim3d/2))} {tswitch4} {vddd*(floor(trim3d/1)-2*floor(trim3d/2))} {tswitch4+100p} {vddd*(floor(trim3e/1)-2*floor(trim3e/2))})
VT31  trim3_1  0  PWL(0 {vddd*(floor(trim3a/2)-2*floor(trim3a/4))} {tswitch1} {vddd*(floor(trim3a/2)-2*floor(trim3a/4))} {tswitch1+100p} {vddd*(floor(trim3b/2)-2*floor(trim3b/4))} {tswitch2} {vddd*(floor(trim3b/2)-2*floor(trim3b/4))} {tswitch2+100p} {vddd*(floor(trim3c/2)-2*floor(trim3c/4))} {tswitch3} {vddd*(floor(trim3c/2)-2*floor(trim3c/4))} {tswitch3+100p} {vddd*(floor(trim3d/2)-2*floor(trim3d/4))} {tswitch4} {vddd*(floor(trim3d/2)-2*floor(trim3d/4))} {tswitch4+100p} {vddd*(floor(trim3e/2)-2*floor(trim3e/4))})
VT32  trim3_2  0  PWL(0 {vddd*(floor(trim3a/4)-2*floor(trim3a/8))} {tswitch1} {vddd*(floor(trim3a/4)-2*floor(trim3a/8))} {tswitch1+100p} {vddd*(floor(trim3b/4)-2*floor(trim3b/8))} {tswitch2} {vddd*(floor(trim3b/4)-2*floor(trim3b/8))} {tswitch2+100p} {vddd*(floor(trim3c/4)-2*floor(trim3c/8))} {tswitch3} {vddd*(floor(trim3c/4)-2*floor(trim3c/8))} {tswitch3+100p} {vddd*(floor(trim3d/4)-2*floor(trim3d/8))} {tswitch4} {vddd*(floor(trim3d/4)-2*floor(trim3d/8))} {tswitch4+100p} {vddd*(floor(trim3e/4)-2*floor(trim3e/8))})
VT33  trim3_3  0  PWL(0 {vddd*floor(trim3a/8)} {tswitch1} {vddd*floor(trim3a/8)} {tswitch1+100p} {vddd*floor(trim3b/8)} {tswitch2} {vddd*floor(trim3b/8)} {tswitch2+100p} {vddd*floor(trim3c/8)} {tswitch3} {vddd*floor(trim3c/8)} {tswitch3+100p} {vddd*floor(trim3d/8)} {tswitch4} {vddd*floor(trim3d/8)} {tswitch4+100p} {vddd*floor(trim3e/8)})
