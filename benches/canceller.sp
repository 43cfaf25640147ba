FULTAP canceller off then on through the bench channel
* ---------------------------------------------------------------------------
* canceller.sp    Whole canceller off, then on, through a two-path channel
* ---------------------------------------------------------------------------

.include cells/fultap_top.sp

* ===========================================================================
* Run settings
* ===========================================================================
* The cancel bench overrides these after characterising the tap at the same
* corner; the values here serve a hand run at typical.

.param period   = 3.125n
.param ftone    = 5meg
.param tswitch  = 420n
.param tstop    = 740n
.param vtxcm    = 0.15
.param vtxamp   = 0.05

.param dsel0=0 dsel1=1 dsel2=2 dsel3=3
.param code0_b0=0 code0_b1=0 code0_b2=0 code0_b3=0 code0_b4=0 code0_b5=0
.param code1_b0=0 code1_b1=0 code1_b2=0 code1_b3=0 code1_b4=0 code1_b5=0
.param code2_b0=0 code2_b1=0 code2_b2=0 code2_b3=0 code2_b4=0 code2_b5=0
.param code3_b0=0 code3_b1=0 code3_b2=0 code3_b3=0 code3_b4=0 code3_b5=0
.param trim0=8 trim1=8 trim2=8 trim3=8

* channel paths: transconductance per side and delay
.param gpath1 = 2.0e-4
.param tpath1 = 4n
.param gpath2 = -1.1e-4
.param tpath2 = 10.5n

* ===========================================================================
* Supplies
* ===========================================================================

VDDA  vdda  0  {vdd}
VDDD  vddd  0  {vddd}

* ===========================================================================
* Macro
* ===========================================================================

XDUT vdda 0 vddd 0 txp txn sump sumn outp outn ck rstn
+ dsel0_0 dsel0_1 dsel0_2 dsel1_0 dsel1_1 dsel1_2 dsel2_0 dsel2_1 dsel2_2 dsel3_0 dsel3_1 dsel3_2
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ fultap_top

* output load
COUTP  outp  0  2p
COUTN  outn  0  2p

* ===========================================================================
* Transmit replica
* ===========================================================================
* 25 ohm per side, the largest source the delay cells settle from

VGENP  genp  0  SIN({vtxcm} {vtxamp} {ftone})
VGENN  genn  0  SIN({vtxcm} {-vtxamp} {ftone})
RSRCP  genp  txp  25
RSRCN  genn  txn  25

* ===========================================================================
* Clock and reset
* ===========================================================================

VCK    ckgen  0  PULSE(0 {vddd} 1n 50p 50p {period/2-50p} {period})
RCK    ckgen  ck  25
VRSTN  rstn   0  PWL(0 0 5n 0 5.1n {vddd})

* ===========================================================================
* Tap settings
* ===========================================================================
* Codes are zero until tswitch and the picked codes after it.

VDS00  dsel0_0  0  {vddd*(floor(dsel0/1)-2*floor(dsel0/2))}
VDS01  dsel0_1  0  {vddd*(floor(dsel0/2)-2*floor(dsel0/4))}
VDS02  dsel0_2  0  {vddd*floor(dsel0/4)}
VDS10  dsel1_0  0  {vddd*(floor(dsel1/1)-2*floor(dsel1/2))}
VDS11  dsel1_1  0  {vddd*(floor(dsel1/2)-2*floor(dsel1/4))}
VDS12  dsel1_2  0  {vddd*floor(dsel1/4)}
VDS20  dsel2_0  0  {vddd*(floor(dsel2/1)-2*floor(dsel2/2))}
VDS21  dsel2_1  0  {vddd*(floor(dsel2/2)-2*floor(dsel2/4))}
VDS22  dsel2_2  0  {vddd*floor(dsel2/4)}
VDS30  dsel3_0  0  {vddd*(floor(dsel3/1)-2*floor(dsel3/2))}
VDS31  dsel3_1  0  {vddd*(floor(dsel3/2)-2*floor(dsel3/4))}
VDS32  dsel3_2  0  {vddd*floor(dsel3/4)}

VC00  code0_0  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code0_b0})
VC01  code0_1  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code0_b1})
VC02  code0_2  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code0_b2})
VC03  code0_3  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code0_b3})
VC04  code0_4  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code0_b4})
VC05  code0_5  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code0_b5})
VC10  code1_0  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code1_b0})
VC11  code1_1  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code1_b1})
VC12  code1_2  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code1_b2})
VC13  code1_3  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code1_b3})
VC14  code1_4  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code1_b4})
VC15  code1_5  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code1_b5})
VC20  code2_0  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code2_b0})
VC21  code2_1  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code2_b1})
VC22  code2_2  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code2_b2})
VC23  code2_3  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code2_b3})
VC24  code2_4  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code2_b4})
VC25  code2_5  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code2_b5})
VC30  code3_0  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code3_b0})
VC31  code3_1  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code3_b1})
VC32  code3_2  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code3_b2})
VC33  code3_3  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code3_b3})
VC34  code3_4  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code3_b4})
VC35  code3_5  0  PWL(0 0 {tswitch} 0 {tswitch+100p} {vddd*code3_b5})

VT00  trim0_0  0  {vddd*(floor(trim0/1)-2*floor(trim0/2))}
VT01  trim0_1  0  {vddd*(floor(trim0/2)-2*floor(trim0/4))}
VT02  trim0_2  0  {vddd*(floor(trim0/4)-2*floor(trim0/8))}
VT03  trim0_3  0  {vddd*floor(trim0/8)}
VT10  trim1_0  0  {vddd*(floor(trim1/1)-2*floor(trim1/2))}
VT11  trim1_1  0  {vddd*(floor(trim1/2)-2*floor(trim1/4))}
VT12  trim1_2  0  {vddd*(floor(trim1/4)-2*floor(trim1/8))}
VT13  trim1_3  0  {vddd*floor(trim1/8)}
VT20  trim2_0  0  {vddd*(floor(trim2/1)-2*floor(trim2/2))}
VT21  trim2_1  0  {vddd*(floor(trim2/2)-2*floor(trim2/4))}
VT22  trim2_2  0  {vddd*(floor(trim2/4)-2*floor(trim2/8))}
VT23  trim2_3  0  {vddd*floor(trim2/8)}
VT30  trim3_0  0  {vddd*(floor(trim3/1)-2*floor(trim3/2))}
VT31  trim3_1  0  {vddd*(floor(trim3/2)-2*floor(trim3/4))}
VT32  trim3_2  0  {vddd*(floor(trim3/4)-2*floor(trim3/8))}
VT33  trim3_3  0  {vddd*floor(trim3/8)}

* ===========================================================================
* Bench channel
* ===========================================================================
* Leakage stand-in outside the macro: ideal delay lines from the transmit
* generator into a mixer-like current source on each summing node.

ECHIN  chin  0  genp  genn  1
TPATH1 chin  0  ch1  0  Z0=50 TD={tpath1}
RPATH1 ch1   0  50
TPATH2 chin  0  ch2  0  Z0=50 TD={tpath2}
RPATH2 ch2   0  50

GP1   0  sump  ch1  0  {gpath1}
GP2   0  sump  ch2  0  {gpath2}
GM1   sumn  0  ch1  0  {gpath1}
GM2   sumn  0  ch2  0  {gpath2}

* mixer output impedance, 10 kohm and 0.5 pF per side
VMIX   vmix  0     {0.25*vdd/1.2}
RMIXP  sump  vmix  10k
CMIXP  sump  vmix  0.5p
RMIXN  sumn  vmix  10k
CMIXN  sumn  vmix  0.5p

* ===========================================================================
* Run
* ===========================================================================

.options method=gear reltol=1e-4
.tran 20p {tstop} 0 50p
.control
set num_threads=1
save v(outp) v(outn) v(genp) v(genn)
run
let outd = v(outp) - v(outn)
let txd  = v(genp) - v(genn)
wrdata canceller.txt txd outd
rusage totaltime
.endc

.end
