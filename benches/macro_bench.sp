* ---------------------------------------------------------------------------
* macro_bench.sp    Pin drive and loads of the whole macro
* ---------------------------------------------------------------------------
* Included by the whole-macro decks, which set the parameters below and add
* their own analysis. Codes are codeoff until tswitch and codeon after it.

.include cells/fultap_top.sp

* ===========================================================================
* Settings
* ===========================================================================

.param period   = 3.125n
.param ftone    = 5meg
.param vtxcm    = 0.15
.param vtxamp   = 0.05
.param tswitch  = 1
.param cload    = 2p
.param dsel0=0     dsel1=1     dsel2=2     dsel3=3
.param codeoff0=0  codeoff1=0  codeoff2=0  codeoff3=0
.param codeon0=0   codeon1=0   codeon2=0   codeon3=0
.param trim0=8     trim1=8     trim2=8     trim3=8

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
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ fultap_top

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
* Clock and reset
* ===========================================================================

VCK    ckgen  0  PULSE(0 {vddd} 1n 50p 50p {period/2-50p} {period})
RCK    ckgen  ck  25
VRSTN  rstn   0  PWL(0 0 5n 0 5.1n {vddd})

* ===========================================================================
* Tap settings
* ===========================================================================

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

VC00  code0_0  0  PWL(0 {vddd*(floor(abs(codeoff0)/1)-2*floor(abs(codeoff0)/2))} {tswitch} {vddd*(floor(abs(codeoff0)/1)-2*floor(abs(codeoff0)/2))} {tswitch+100p} {vddd*(floor(abs(codeon0)/1)-2*floor(abs(codeon0)/2))})
VC01  code0_1  0  PWL(0 {vddd*(floor(abs(codeoff0)/2)-2*floor(abs(codeoff0)/4))} {tswitch} {vddd*(floor(abs(codeoff0)/2)-2*floor(abs(codeoff0)/4))} {tswitch+100p} {vddd*(floor(abs(codeon0)/2)-2*floor(abs(codeon0)/4))})
VC02  code0_2  0  PWL(0 {vddd*(floor(abs(codeoff0)/4)-2*floor(abs(codeoff0)/8))} {tswitch} {vddd*(floor(abs(codeoff0)/4)-2*floor(abs(codeoff0)/8))} {tswitch+100p} {vddd*(floor(abs(codeon0)/4)-2*floor(abs(codeon0)/8))})
VC03  code0_3  0  PWL(0 {vddd*(floor(abs(codeoff0)/8)-2*floor(abs(codeoff0)/16))} {tswitch} {vddd*(floor(abs(codeoff0)/8)-2*floor(abs(codeoff0)/16))} {tswitch+100p} {vddd*(floor(abs(codeon0)/8)-2*floor(abs(codeon0)/16))})
VC04  code0_4  0  PWL(0 {vddd*(floor(abs(codeoff0)/16)-2*floor(abs(codeoff0)/32))} {tswitch} {vddd*(floor(abs(codeoff0)/16)-2*floor(abs(codeoff0)/32))} {tswitch+100p} {vddd*(floor(abs(codeon0)/16)-2*floor(abs(codeon0)/32))})
VC05  code0_5  0  PWL(0 {vddd*(codeoff0<0)} {tswitch} {vddd*(codeoff0<0)} {tswitch+100p} {vddd*(codeon0<0)})
VC10  code1_0  0  PWL(0 {vddd*(floor(abs(codeoff1)/1)-2*floor(abs(codeoff1)/2))} {tswitch} {vddd*(floor(abs(codeoff1)/1)-2*floor(abs(codeoff1)/2))} {tswitch+100p} {vddd*(floor(abs(codeon1)/1)-2*floor(abs(codeon1)/2))})
VC11  code1_1  0  PWL(0 {vddd*(floor(abs(codeoff1)/2)-2*floor(abs(codeoff1)/4))} {tswitch} {vddd*(floor(abs(codeoff1)/2)-2*floor(abs(codeoff1)/4))} {tswitch+100p} {vddd*(floor(abs(codeon1)/2)-2*floor(abs(codeon1)/4))})
VC12  code1_2  0  PWL(0 {vddd*(floor(abs(codeoff1)/4)-2*floor(abs(codeoff1)/8))} {tswitch} {vddd*(floor(abs(codeoff1)/4)-2*floor(abs(codeoff1)/8))} {tswitch+100p} {vddd*(floor(abs(codeon1)/4)-2*floor(abs(codeon1)/8))})
VC13  code1_3  0  PWL(0 {vddd*(floor(abs(codeoff1)/8)-2*floor(abs(codeoff1)/16))} {tswitch} {vddd*(floor(abs(codeoff1)/8)-2*floor(abs(codeoff1)/16))} {tswitch+100p} {vddd*(floor(abs(codeon1)/8)-2*floor(abs(codeon1)/16))})
VC14  code1_4  0  PWL(0 {vddd*(floor(abs(codeoff1)/16)-2*floor(abs(codeoff1)/32))} {tswitch} {vddd*(floor(abs(codeoff1)/16)-2*floor(abs(codeoff1)/32))} {tswitch+100p} {vddd*(floor(abs(codeon1)/16)-2*floor(abs(codeon1)/32))})
VC15  code1_5  0  PWL(0 {vddd*(codeoff1<0)} {tswitch} {vddd*(codeoff1<0)} {tswitch+100p} {vddd*(codeon1<0)})
VC20  code2_0  0  PWL(0 {vddd*(floor(abs(codeoff2)/1)-2*floor(abs(codeoff2)/2))} {tswitch} {vddd*(floor(abs(codeoff2)/1)-2*floor(abs(codeoff2)/2))} {tswitch+100p} {vddd*(floor(abs(codeon2)/1)-2*floor(abs(codeon2)/2))})
VC21  code2_1  0  PWL(0 {vddd*(floor(abs(codeoff2)/2)-2*floor(abs(codeoff2)/4))} {tswitch} {vddd*(floor(abs(codeoff2)/2)-2*floor(abs(codeoff2)/4))} {tswitch+100p} {vddd*(floor(abs(codeon2)/2)-2*floor(abs(codeon2)/4))})
VC22  code2_2  0  PWL(0 {vddd*(floor(abs(codeoff2)/4)-2*floor(abs(codeoff2)/8))} {tswitch} {vddd*(floor(abs(codeoff2)/4)-2*floor(abs(codeoff2)/8))} {tswitch+100p} {vddd*(floor(abs(codeon2)/4)-2*floor(abs(codeon2)/8))})
VC23  code2_3  0  PWL(0 {vddd*(floor(abs(codeoff2)/8)-2*floor(abs(codeoff2)/16))} {tswitch} {vddd*(floor(abs(codeoff2)/8)-2*floor(abs(codeoff2)/16))} {tswitch+100p} {vddd*(floor(abs(codeon2)/8)-2*floor(abs(codeon2)/16))})
VC24  code2_4  0  PWL(0 {vddd*(floor(abs(codeoff2)/16)-2*floor(abs(codeoff2)/32))} {tswitch} {vddd*(floor(abs(codeoff2)/16)-2*floor(abs(codeoff2)/32))} {tswitch+100p} {vddd*(floor(abs(codeon2)/16)-2*floor(abs(codeon2)/32))})
VC25  code2_5  0  PWL(0 {vddd*(codeoff2<0)} {tswitch} {vddd*(codeoff2<0)} {tswitch+100p} {vddd*(codeon2<0)})
VC30  code3_0  0  PWL(0 {vddd*(floor(abs(codeoff3)/1)-2*floor(abs(codeoff3)/2))} {tswitch} {vddd*(floor(abs(codeoff3)/1)-2*floor(abs(codeoff3)/2))} {tswitch+100p} {vddd*(floor(abs(codeon3)/1)-2*floor(abs(codeon3)/2))})
VC31  code3_1  0  PWL(0 {vddd*(floor(abs(codeoff3)/2)-2*floor(abs(codeoff3)/4))} {tswitch} {vddd*(floor(abs(codeoff3)/2)-2*floor(abs(codeoff3)/4))} {tswitch+100p} {vddd*(floor(abs(codeon3)/2)-2*floor(abs(codeon3)/4))})
VC32  code3_2  0  PWL(0 {vddd*(floor(abs(codeoff3)/4)-2*floor(abs(codeoff3)/8))} {tswitch} {vddd*(floor(abs(codeoff3)/4)-2*floor(abs(codeoff3)/8))} {tswitch+100p} {vddd*(floor(abs(codeon3)/4)-2*floor(abs(codeon3)/8))})
VC33  code3_3  0  PWL(0 {vddd*(floor(abs(codeoff3)/8)-2*floor(abs(codeoff3)/16))} {tswitch} {vddd*(floor(abs(codeoff3)/8)-2*floor(abs(codeoff3)/16))} {tswitch+100p} {vddd*(floor(abs(codeon3)/8)-2*floor(abs(codeon3)/16))})
VC34  code3_4  0  PWL(0 {vddd*(floor(abs(codeoff3)/16)-2*floor(abs(codeoff3)/32))} {tswitch} {vddd*(floor(abs(codeoff3)/16)-2*floor(abs(codeoff3)/32))} {tswitch+100p} {vddd*(floor(abs(codeon3)/16)-2*floor(abs(codeon3)/32))})
VC35  code3_5  0  PWL(0 {vddd*(codeoff3<0)} {tswitch} {vddd*(codeoff3<0)} {tswitch+100p} {vddd*(codeon3<0)})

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
