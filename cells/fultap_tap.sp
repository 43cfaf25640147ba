* ---------------------------------------------------------------------------
* fultap_tap.sp    One tap: delay cell and DAC
* ---------------------------------------------------------------------------

.include fultap_delay.sp
.include fultap_dac.sp

.subckt fultap_tap VDDA VSSA VDDD VSSD TXP TXN SUMP SUMN VCM IBIAS
+ T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R0 R1 R2 R3 R4 RST CON
+ TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

XDEL  VDDA VSSA TXP TXN HOLDP HOLDN VCM
+     T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 R0 R1 R2 R3 R4 RST CON TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3
+     fultap_delay

XDAC  VDDA VSSA VDDD VSSD HOLDP HOLDN SUMP SUMN VCM IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+     fultap_dac

* hold bus wire, 100 um at 0.2 fF/um
Cw_holdp  HOLDP  VSSA  20f
Cw_holdn  HOLDN  VSSA  20f

.ends fultap_tap
