* ---------------------------------------------------------------------------
* fultap_core.sp    Shared core and tap lane of the macro
* ---------------------------------------------------------------------------

.include fultap_bias.sp
.include fultap_tia.sp
.include fultap_ckbuf.sp
.include fultap_drv.sp
.include fultap_tap.sp
.include fultap_phase_cosim.sp

* ===========================================================================
* Core: bias, TIA, clocking and the shared windows
* ===========================================================================

.subckt fultap_core VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN OUTP OUTN CK RSTN
+ DSEL0_0 DSEL0_1 DSEL0_2 DSEL1_0 DSEL1_1 DSEL1_2 DSEL2_0 DSEL2_1 DSEL2_2 DSEL3_0 DSEL3_1 DSEL3_2
+ VCM IB0 IB1 IB2 IB3 CKI T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON
+ REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9 REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19

XBIAS   VDDA VSSA IB0 IB1 IB2 IB3 IBT VCM VOCM  fultap_bias
XTIA    VDDA VSSA SUMP SUMN OUTP OUTN VOCM IBT  fultap_tia
XCKBUF  VDDD VSSD CK CKI CKBI CKL  fultap_ckbuf

* phase generator, co-simulated
XPHASE  CKL RSTN
+       DSEL0_0 DSEL0_1 DSEL0_2 DSEL1_0 DSEL1_1 DSEL1_2 DSEL2_0 DSEL2_1 DSEL2_2 DSEL3_0 DSEL3_1 DSEL3_2
+       TRK0 TRK1 TRK2 TRK3 TRK4
+       REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9 REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19
+       fultap_phase_cosim

XWIN    VDDD VSSD CKI CKBI TRK0 TRK1 TRK2 TRK3 TRK4 T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON  fultap_drv_windows

* wire loads, 200 um buses and 150 um clock spine at 0.2 fF/um
Cw_txp   TXP   VSSA  40f
Cw_txn   TXN   VSSA  40f
Cw_sump  SUMP  VSSA  40f
Cw_sumn  SUMN  VSSA  40f
Cw_cki   CKI   VSSD  30f
Cw_ckbi  CKBI  VSSD  30f

.ends fultap_core

* ===========================================================================
* Lane: one tap with its release driver
* ===========================================================================

.subckt fultap_lane VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IBIAS CKI
+ T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON REL0 REL1 REL2 REL3 REL4
+ TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

XREL  VDDD VSSD CKI REL0 REL1 REL2 REL3 REL4 TRIM0 TRIM1 TRIM2 TRIM3
+     R0 R1 R2 R3 R4 TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3
+     fultap_drv_tap

XTAP  VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IBIAS
+     T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R0 R1 R2 R3 R4 RST CON
+     TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+     fultap_tap

.ends fultap_lane
