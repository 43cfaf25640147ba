* ---------------------------------------------------------------------------
* fultap_delay.sp    Five-path switched-capacitor delay cell
* ---------------------------------------------------------------------------

* ===========================================================================
* One side of one path
* ===========================================================================
* Cs0 = 750 fF, Cu = Cs0/45 = 16.67 fF, K = Cs0 + 15 Cu = 1 pF, and 1.003 pF
* with the segments' floating-node allowance.
* The smaller drain of each switch is on the node that sets the gain.

.subckt fultap_delay_side VSSA TX HOLD VCM T B R TR0 TR1 TR2 TR3

* track and bottom-plate switches, 0.1 % settling in 1.2 ns at ss_cold
XMT   TOP  T  TX    VSSA  sg13_lv_nmos  w=31.2u  l=0.13u  ng=8  ad=5.928p  as=7.098p  pd=34.24u  ps=42.64u
XMB   BOT  B  VCM   VSSA  sg13_lv_nmos  w=31.2u  l=0.13u  ng=8  ad=5.928p  as=7.098p  pd=34.24u  ps=42.64u

* release switches, about 60 ps of charge sharing at ss_cold
XMR   HOLD R  TOP   VSSA  sg13_lv_nmos  w=15.6u  l=0.13u  ng=4  ad=2.964p  as=4.134p  pd=17.12u  ps=25.52u
XMRB  BOT  R  VCM   VSSA  sg13_lv_nmos  w=15.6u  l=0.13u  ng=4  ad=2.964p  as=4.134p  pd=17.12u  ps=25.52u

* sampling capacitor
XC0   TOP  BOT  cap_cmim  w=22.31u  l=22.31u

* trim segments, bottom plate switched
* XC1 to XC3 are drawn longer than 1:2:4 of XC4 to keep the switched weights
* binary, because an open segment still samples through its floating node.
XC1   TOP  S0   cap_cmim  w=3.28u  l=3.585u
XC2   TOP  S1   cap_cmim  w=3.28u  l=6.765u
XC3   TOP  S2   cap_cmim  w=3.28u  l=13.37u
XC4   TOP  S3   cap_cmim  w=3.28u  l=26.61u

* segment switches, Ron Cseg below 15 ps
* XMS3 has the segment on its outer diffusions, hence its larger drain.
XMS0  S0   TR0  BOT  VSSA  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMS1  S1   TR1  BOT  VSSA  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMS2  S2   TR2  BOT  VSSA  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMS3  S3   TR3  BOT  VSSA  sg13_lv_nmos  w=8u  l=0.13u  ng=2  ad=2.72p  as=1.52p  pd=17.36u  ps=8.76u

.ends fultap_delay_side

* ===========================================================================
* Reset array of one side
* ===========================================================================
* Holds (15 - t) Cu. It is emptied to VCM while CK is low and joins the
* hold node while CK is high, so every release sees the same K.

.subckt fultap_delay_array VSSA HOLD VCM RST CON TRB0 TRB1 TRB2 TRB3

* connect and reset switches, 250 fF within 50 ps
XMC   ARR  CON  HOLD  VSSA  sg13_lv_nmos  w=7.8u  l=0.13u  ng=2  ad=1.482p  as=2.652p  pd=8.56u  ps=16.96u
XMZ   ARR  RST  VCM   VSSA  sg13_lv_nmos  w=3.9u  l=0.13u  ng=1  ad=1.326p  as=1.326p  pd=8.48u  ps=8.48u

* complement segments, sizes as in the paths
XA0   ARR  A0   cap_cmim  w=3.28u  l=3.585u
XA1   ARR  A1   cap_cmim  w=3.28u  l=6.765u
XA2   ARR  A2   cap_cmim  w=3.28u  l=13.37u
XA3   ARR  A3   cap_cmim  w=3.28u  l=26.61u

* segment switches, XMA3 drawn as XMS3
XMA0  A0   TRB0  VCM  VSSA  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMA1  A1   TRB1  VCM  VSSA  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMA2  A2   TRB2  VCM  VSSA  sg13_lv_nmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMA3  A3   TRB3  VCM  VSSA  sg13_lv_nmos  w=8u  l=0.13u  ng=2  ad=2.72p  as=1.52p  pd=17.36u  ps=8.76u

.ends fultap_delay_array

* ===========================================================================
* Delay cell
* ===========================================================================

.subckt fultap_delay VDDA VSSA TXP TXN HOLDP HOLDN VCM T0 T1 T2 T3 T4 B0 B1 B2 B3 B4
+ R0 R1 R2 R3 R4 RST CON TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3

* positive side
XP0  VSSA TXP HOLDP VCM T0 B0 R0 TR0 TR1 TR2 TR3  fultap_delay_side
XP1  VSSA TXP HOLDP VCM T1 B1 R1 TR0 TR1 TR2 TR3  fultap_delay_side
XP2  VSSA TXP HOLDP VCM T2 B2 R2 TR0 TR1 TR2 TR3  fultap_delay_side
XP3  VSSA TXP HOLDP VCM T3 B3 R3 TR0 TR1 TR2 TR3  fultap_delay_side
XP4  VSSA TXP HOLDP VCM T4 B4 R4 TR0 TR1 TR2 TR3  fultap_delay_side
XPA  VSSA HOLDP VCM RST CON TRB0 TRB1 TRB2 TRB3  fultap_delay_array

* negative side
XN0  VSSA TXN HOLDN VCM T0 B0 R0 TR0 TR1 TR2 TR3  fultap_delay_side
XN1  VSSA TXN HOLDN VCM T1 B1 R1 TR0 TR1 TR2 TR3  fultap_delay_side
XN2  VSSA TXN HOLDN VCM T2 B2 R2 TR0 TR1 TR2 TR3  fultap_delay_side
XN3  VSSA TXN HOLDN VCM T3 B3 R3 TR0 TR1 TR2 TR3  fultap_delay_side
XN4  VSSA TXN HOLDN VCM T4 B4 R4 TR0 TR1 TR2 TR3  fultap_delay_side
XNA  VSSA HOLDN VCM RST CON TRB0 TRB1 TRB2 TRB3  fultap_delay_array

.ends fultap_delay
