* ---------------------------------------------------------------------------
* fultap_top.sp    FULTAP macro: four taps, TIA, bias, clocking
* ---------------------------------------------------------------------------

.include fultap_core.sp

.subckt fultap_top VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN OUTP OUTN CK RSTN
+ DSEL0_0 DSEL0_1 DSEL0_2 DSEL1_0 DSEL1_1 DSEL1_2 DSEL2_0 DSEL2_1 DSEL2_2 DSEL3_0 DSEL3_1 DSEL3_2
+ CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5 CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4 CODE1_5
+ CODE2_0 CODE2_1 CODE2_2 CODE2_3 CODE2_4 CODE2_5 CODE3_0 CODE3_1 CODE3_2 CODE3_3 CODE3_4 CODE3_5
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3

* ===========================================================================
* Core
* ===========================================================================

XCORE  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN OUTP OUTN CK RSTN
+      DSEL0_0 DSEL0_1 DSEL0_2 DSEL1_0 DSEL1_1 DSEL1_2 DSEL2_0 DSEL2_1 DSEL2_2 DSEL3_0 DSEL3_1 DSEL3_2
+      VCM IB0 IB1 IB2 IB3 CKI T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON
+      REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9 REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19
+      fultap_core

* ===========================================================================
* Taps
* ===========================================================================

XTAP0  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB0 CKI
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON REL0 REL1 REL2 REL3 REL4
+       TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5
+       fultap_lane

XTAP1  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB1 CKI
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON REL5 REL6 REL7 REL8 REL9
+       TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4 CODE1_5
+       fultap_lane

XTAP2  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB2 CKI
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON REL10 REL11 REL12 REL13 REL14
+       TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 CODE2_0 CODE2_1 CODE2_2 CODE2_3 CODE2_4 CODE2_5
+       fultap_lane

XTAP3  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB3 CKI
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON REL15 REL16 REL17 REL18 REL19
+       TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 CODE3_0 CODE3_1 CODE3_2 CODE3_3 CODE3_4 CODE3_5
+       fultap_lane

.ends fultap_top
