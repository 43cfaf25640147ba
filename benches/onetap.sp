* ---------------------------------------------------------------------------
* onetap.sp    One tap of the macro, three loading delay cells
* ---------------------------------------------------------------------------

.include cells/fultap_core.sp

* ===========================================================================
* Idle DAC
* ===========================================================================
* At code 0 every half group cancels, so the 31 units merge into one at m = 31
* that returns the tail current and the drains.

.subckt fultap_onetap_idle VDDA VSSA GATE DP DN TG
XMTP  SP  TG    VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMTN  SN  TG    VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMP   DP  GATE  SP    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMN   DN  GATE  SN    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XRS   SP  SN    VSSA  rppd  w=0.5u  l=132u  b=0  m=31
.ends fultap_onetap_idle

* ===========================================================================
* Three loading delay cells
* ===========================================================================
* One cell three times as wide stands for taps 1 to 3, which never release.
* ngspice takes no m on a subcircuit, so the widths and cap lengths carry it.

.subckt fultap_onetap_load_side VSSA TX HOLD VCM T B R
XMT   TOP  T  TX    VSSA  sg13_lv_nmos  w=93.6u  l=0.13u  ng=24  ad=17.78p  as=21.29p  pd=102.7u  ps=127.9u
XMB   BOT  B  VCM   VSSA  sg13_lv_nmos  w=93.6u  l=0.13u  ng=24  ad=17.78p  as=21.29p  pd=102.7u  ps=127.9u
XMR   HOLD R  TOP   VSSA  sg13_lv_nmos  w=46.8u  l=0.13u  ng=12  ad=8.892p  as=12.40p  pd=51.36u  ps=76.56u
XMRB  BOT  R  VCM   VSSA  sg13_lv_nmos  w=46.8u  l=0.13u  ng=12  ad=8.892p  as=12.40p  pd=51.36u  ps=76.56u

* Cs0 + 8 Cu = 883 fF, three times, without the open segments' junctions
XC0   TOP  BOT  cap_cmim  w=22.31u  l=66.93u
XC3   TOP  BOT  cap_cmim  w=3.28u   l=79.83u
.ends fultap_onetap_load_side

.subckt fultap_onetap_load VSSA TXP TXN HOLDP HOLDN VCM T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R RST CON
XP0  VSSA TXP HOLDP VCM T0 B0 R  fultap_onetap_load_side
XP1  VSSA TXP HOLDP VCM T1 B1 R  fultap_onetap_load_side
XP2  VSSA TXP HOLDP VCM T2 B2 R  fultap_onetap_load_side
XP3  VSSA TXP HOLDP VCM T3 B3 R  fultap_onetap_load_side
XP4  VSSA TXP HOLDP VCM T4 B4 R  fultap_onetap_load_side
XN0  VSSA TXN HOLDN VCM T0 B0 R  fultap_onetap_load_side
XN1  VSSA TXN HOLDN VCM T1 B1 R  fultap_onetap_load_side
XN2  VSSA TXN HOLDN VCM T2 B2 R  fultap_onetap_load_side
XN3  VSSA TXN HOLDN VCM T3 B3 R  fultap_onetap_load_side
XN4  VSSA TXN HOLDN VCM T4 B4 R  fultap_onetap_load_side

* reset arrays at trim 8, segments 0 to 2 each, three times
XMCP  ARRP  CON  HOLDP  VSSA  sg13_lv_nmos  w=23.4u  l=0.13u  ng=6  ad=4.446p  as=7.956p  pd=25.68u  ps=50.88u
XMZP  ARRP  RST  VCM    VSSA  sg13_lv_nmos  w=11.7u  l=0.13u  ng=3  ad=3.978p  as=3.978p  pd=25.44u  ps=25.44u
XCAP  ARRP  VCM  cap_cmim  w=3.28u  l=71.16u
XMCN  ARRN  CON  HOLDN  VSSA  sg13_lv_nmos  w=23.4u  l=0.13u  ng=6  ad=4.446p  as=7.956p  pd=25.68u  ps=50.88u
XMZN  ARRN  RST  VCM    VSSA  sg13_lv_nmos  w=11.7u  l=0.13u  ng=3  ad=3.978p  as=3.978p  pd=25.44u  ps=25.44u
XCAN  ARRN  VCM  cap_cmim  w=3.28u  l=71.16u

* TX and hold bus wires of three cells
Cw_txp    TXP    VSSA  90f
Cw_txn    TXN    VSSA  90f
Cw_vcm    VCM    VSSA  120f
.ends fultap_onetap_load

* ===========================================================================
* One tap
* ===========================================================================

.subckt fultap_onetap VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN OUTP OUTN CK RSTN
+ DSEL0_0 DSEL0_1 DSEL0_2 DSEL1_0 DSEL1_1 DSEL1_2 DSEL2_0 DSEL2_1 DSEL2_2 DSEL3_0 DSEL3_1 DSEL3_2
+ CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5 CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4 CODE1_5
+ CODE2_0 CODE2_1 CODE2_2 CODE2_3 CODE2_4 CODE2_5 CODE3_0 CODE3_1 CODE3_2 CODE3_3 CODE3_4 CODE3_5
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3

* ===========================================================================
* Core and the tap under test
* ===========================================================================
* The idle taps' release drivers are left out: their windows never reach a
* DAC here, and they would cost as much simulation as the tap itself.

XCORE  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN OUTP OUTN CK RSTN
+      DSEL0_0 DSEL0_1 DSEL0_2 DSEL1_0 DSEL1_1 DSEL1_2 DSEL2_0 DSEL2_1 DSEL2_2 DSEL3_0 DSEL3_1 DSEL3_2
+      VCM IB0 IB1 IB2 IB3 CKI T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON
+      REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9 REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19
+      fultap_core

XTAP0  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB0 CKI
+      T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON REL0 REL1 REL2 REL3 REL4
+      TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5
+      fultap_lane

* ===========================================================================
* Loading delay cells and idle DACs
* ===========================================================================

XLOAD   VSSA TXP TXN HOLDLP HOLDLN VCM T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 VSSD RST CON  fultap_onetap_load

* idle DACs with their references
XREF1   IB1 IB1 VDDA VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=2.32p  as=2.32p  pd=16.58u  ps=16.58u
XIDLE1  VDDA VSSA VCM SUMN SUMP IB1  fultap_onetap_idle
XREF2   IB2 IB2 VDDA VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=2.32p  as=2.32p  pd=16.58u  ps=16.58u
XIDLE2  VDDA VSSA VCM SUMN SUMP IB2  fultap_onetap_idle
XREF3   IB3 IB3 VDDA VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=2.32p  as=2.32p  pd=16.58u  ps=16.58u
XIDLE3  VDDA VSSA VCM SUMN SUMP IB3  fultap_onetap_idle

.ends fultap_onetap
