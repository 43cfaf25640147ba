* ---------------------------------------------------------------------------
* fultap_top.sp    FULTAP macro: four taps, TIA, bias, clocking
* ---------------------------------------------------------------------------

.include fultap_bias.sp
.include fultap_tia.sp
.include fultap_ckbuf.sp
.include fultap_drv.sp
.include fultap_tap.sp
.include fultap_phase_cosim.sp

.subckt fultap_top VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN OUTP OUTN CK RSTN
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

* switch drivers
XDRV    VDDD VSSD CKI CKBI TRK0 TRK1 TRK2 TRK3 TRK4
+       REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9 REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19
+       TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+       TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON
+       R0_0 R0_1 R0_2 R0_3 R0_4 R1_0 R1_1 R1_2 R1_3 R1_4
+       R2_0 R2_1 R2_2 R2_3 R2_4 R3_0 R3_1 R3_2 R3_3 R3_4
+       TR0_0 TR0_1 TR0_2 TR0_3 TR1_0 TR1_1 TR1_2 TR1_3 TR2_0 TR2_1 TR2_2 TR2_3 TR3_0 TR3_1 TR3_2 TR3_3
+       TRB0_0 TRB0_1 TRB0_2 TRB0_3 TRB1_0 TRB1_1 TRB1_2 TRB1_3 TRB2_0 TRB2_1 TRB2_2 TRB2_3 TRB3_0 TRB3_1 TRB3_2 TRB3_3
+       fultap_drv

* ===========================================================================
* Taps
* ===========================================================================

XTAP0  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB0
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R0_0 R0_1 R0_2 R0_3 R0_4 RST CON
+       TR0_0 TR0_1 TR0_2 TR0_3 TRB0_0 TRB0_1 TRB0_2 TRB0_3
+       CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5
+       fultap_tap

XTAP1  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB1
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R1_0 R1_1 R1_2 R1_3 R1_4 RST CON
+       TR1_0 TR1_1 TR1_2 TR1_3 TRB1_0 TRB1_1 TRB1_2 TRB1_3
+       CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4 CODE1_5
+       fultap_tap

XTAP2  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB2
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R2_0 R2_1 R2_2 R2_3 R2_4 RST CON
+       TR2_0 TR2_1 TR2_2 TR2_3 TRB2_0 TRB2_1 TRB2_2 TRB2_3
+       CODE2_0 CODE2_1 CODE2_2 CODE2_3 CODE2_4 CODE2_5
+       fultap_tap

XTAP3  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IB3
+       T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R3_0 R3_1 R3_2 R3_3 R3_4 RST CON
+       TR3_0 TR3_1 TR3_2 TR3_3 TRB3_0 TRB3_1 TRB3_2 TRB3_3
+       CODE3_0 CODE3_1 CODE3_2 CODE3_3 CODE3_4 CODE3_5
+       fultap_tap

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

.ends fultap_top
