* ---------------------------------------------------------------------------
* onetap.sp    One tap of the macro, three loading delay cells
* ---------------------------------------------------------------------------

.include ../cells/fultap_top.sp

* ===========================================================================
* Idle DAC
* ===========================================================================
* A DAC at code 0: its 31 units merged, since every half group cancels and
* only the tail current and the drains reach the summing nodes. Sizes are the
* unit's, as drawn in fultap_dac.sp.

.subckt fultap_onetap_idle VDDA VSSA GATE DP DN TG
XMTP  SP  TG    VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMTN  SN  TG    VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMP   DP  GATE  SP    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMN   DN  GATE  SN    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  m=31  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XRS   SP  SN    VSSA  rppd  w=0.5u  l=132u  b=0  m=31
.ends fultap_onetap_idle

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
* Bias, TIA and clocking
* ===========================================================================

XBIAS   VDDA VSSA IB0 IB1 IB2 IB3 IBT VCM VOCM  fultap_bias
XTIA    VDDA VSSA SUMP SUMN OUTP OUTN VOCM IBT  fultap_tia
XCKBUF  VDDD VSSD CK CKI CKBI CKL  fultap_ckbuf

* phase generator, co-simulated
XPHASE  CKL RSTN
+       DSEL0_0 DSEL0_1 DSEL0_2 DSEL1_0 DSEL1_1 DSEL1_2 DSEL2_0 DSEL2_1 DSEL2_2 DSEL3_0 DSEL3_1 DSEL3_2
+       TRK0 TRK1 TRK2 TRK3 TRK4
+       REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9 REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19
+       fultap_phase_cosim

* switch drivers: the shared windows and those of tap 0 alone
XWIN    VDDD VSSD CKI CKBI TRK0 TRK1 TRK2 TRK3 TRK4 T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON  fultap_drv_windows
XREL0   VDDD VSSD CKI REL0 REL1 REL2 REL3 REL4 TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3
+       R0_0 R0_1 R0_2 R0_3 R0_4 TR0_0 TR0_1 TR0_2 TR0_3 TRB0_0 TRB0_1 TRB0_2 TRB0_3
+       fultap_drv_tap

* ===========================================================================
* Tap under test
* ===========================================================================

XTAP0  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB0
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R0_0 R0_1 R0_2 R0_3 R0_4 RST CON
+       TR0_0 TR0_1 TR0_2 TR0_3 TRB0_0 TRB0_1 TRB0_2 TRB0_3
+       CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5
+       fultap_tap

* ===========================================================================
* Loading delay cells and idle DACs
* ===========================================================================
* Taps 1 to 3 keep their delay cells, which track and load TX as in the
* macro; they hold trim 8 and never release, since their hold nodes reach no
* DAC here. Their DACs sit at code 0 with their inputs at VCM, stood in for by
* merged units that return the same tail current to the summing nodes and
* load them with the same drains.

XDEL1   VDDA VSSA TXP TXN HOLD1P HOLD1N VCM
+        T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 VSSD VSSD VSSD VSSD VSSD RST CON
+        VSSD VSSD VSSD VDDD VDDD VDDD VDDD VSSD
+        fultap_delay
XREF1   IB1 IB1 VDDA VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=2.32p  as=2.32p  pd=16.58u  ps=16.58u
XIDLE1  VDDA VSSA VCM SUMN SUMP IB1  fultap_onetap_idle

XDEL2   VDDA VSSA TXP TXN HOLD2P HOLD2N VCM
+        T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 VSSD VSSD VSSD VSSD VSSD RST CON
+        VSSD VSSD VSSD VDDD VDDD VDDD VDDD VSSD
+        fultap_delay
XREF2   IB2 IB2 VDDA VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=2.32p  as=2.32p  pd=16.58u  ps=16.58u
XIDLE2  VDDA VSSA VCM SUMN SUMP IB2  fultap_onetap_idle

XDEL3   VDDA VSSA TXP TXN HOLD3P HOLD3N VCM
+        T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 VSSD VSSD VSSD VSSD VSSD RST CON
+        VSSD VSSD VSSD VDDD VDDD VDDD VDDD VSSD
+        fultap_delay
XREF3   IB3 IB3 VDDA VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=2.32p  as=2.32p  pd=16.58u  ps=16.58u
XIDLE3  VDDA VSSA VCM SUMN SUMP IB3  fultap_onetap_idle

* ===========================================================================
* Wire loads
* ===========================================================================
* 0.2 fF/um: TX and summing buses along four taps (200 um), clock spine
* into the drivers (150 um)

Cw_txp   TXP   VSSA  40f
Cw_txn   TXN   VSSA  40f
Cw_sump  SUMP  VSSA  40f
Cw_sumn  SUMN  VSSA  40f
Cw_cki   CKI   VSSD  30f
Cw_ckbi  CKBI  VSSD  30f

.ends fultap_onetap
