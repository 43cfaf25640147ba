* ---------------------------------------------------------------------------
* fultap_dac.sp    Signed 6-bit transconductor DAC of one tap
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Transconductor unit
* ---------------------------------------------------------------------------

.subckt fultap_dac_unit VDDA VSSA GP GN DP DN TG

* split tails
* 5 uA from the 2:1 mirror, gm/ID 10.5 and Vdsat 0.18 V at 1.25 uA/um
* (gmid_pmos, L 1u); L 1u keeps gds low down to Vsd 0.2 V
XMTP  SP  TG  VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMTN  SN  TG  VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u

* input pair
* gm/ID 15.5 at 1.25 uA/um (gmid_pmos, between L 0.25u and 0.5u), 18 at
* ss_cold; the sources stay low enough for 0.28 V on the tails there
XMP   DP  GP  SP    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMN   DN  GN  SN    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u

* degeneration
* 67 kohm, gm R/2 2.5: unit Gm about 19.4 uS, so the tap sits at 1.0 V/V near trim 8
XRS   SP  SN  VSSA  rppd  w=0.5u  l=132u  b=0

.ends fultap_dac_unit

* ---------------------------------------------------------------------------
* Sign switches of one half group
* ---------------------------------------------------------------------------
* STRAIGHT sends the HOLDP-gated drain to SUMN (positive weight), CROSSED to SUMP.

.subckt fultap_dac_sign VSSA DP DN SUMP SUMN STRAIGHT CROSSED wsw=0.5u

* 0.5u per unit carried: Ron x I 10 mV at tt, under 25 mV at ss_cold
XMSPN  DP  STRAIGHT  SUMN  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.29u}  as={wsw*0.29u}  pd={2*(wsw+0.29u)}  ps={2*(wsw+0.29u)}
XMSNP  DN  STRAIGHT  SUMP  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.29u}  as={wsw*0.29u}  pd={2*(wsw+0.29u)}  ps={2*(wsw+0.29u)}
XMSPP  DP  CROSSED   SUMP  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.29u}  as={wsw*0.29u}  pd={2*(wsw+0.29u)}  ps={2*(wsw+0.29u)}
XMSNN  DN  CROSSED   SUMN  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.29u}  as={wsw*0.29u}  pd={2*(wsw+0.29u)}  ps={2*(wsw+0.29u)}

.ends fultap_dac_sign

* ---------------------------------------------------------------------------
* Static code logic
* ---------------------------------------------------------------------------

.subckt fultap_dac_inv VDDD VSSD A Y

* minimum size, static levels only
XMP  Y  A  VDDD  VDDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.174p  as=0.174p  pd=1.78u  ps=1.78u
XMN  Y  A  VSSD  VSSD  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u

.ends fultap_dac_inv

* Y = NOT(A1 A2 + B1 B2)
.subckt fultap_dac_aoi22 VDDD VSSD A1 A2 B1 B2 Y

* minimum size, static levels only
XMPA1  MID  A1  VDDD  VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.348p  as=0.348p  pd=2.98u  ps=2.98u
XMPA2  MID  A2  VDDD  VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.348p  as=0.348p  pd=2.98u  ps=2.98u
XMPB1  Y    B1  MID   VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.348p  as=0.348p  pd=2.98u  ps=2.98u
XMPB2  Y    B2  MID   VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.348p  as=0.348p  pd=2.98u  ps=2.98u
XMNA1  Y    A1  NA    VSSD  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.174p  as=0.174p  pd=1.78u  ps=1.78u
XMNA2  NA   A2  VSSD  VSSD  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.174p  as=0.174p  pd=1.78u  ps=1.78u
XMNB1  Y    B1  NB    VSSD  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.174p  as=0.174p  pd=1.78u  ps=1.78u
XMNB2  NB   B2  VSSD  VSSD  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.174p  as=0.174p  pd=1.78u  ps=1.78u

.ends fultap_dac_aoi22

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------

.subckt fultap_dac VDDA VSSA VDDD VSSD HOLDP HOLDN SUMP SUMN VCM IBIAS C0 C1 C2 C3 C4 C5

* tail reference
* two tail devices in parallel, so each tail carries half of IBIAS
XMREF  IBIAS  IBIAS  VDDA  VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=2.32p  as=2.32p  pd=16.58u  ps=16.58u

* code complements and restored levels
XIB0  VDDD VSSD C0   C0B  fultap_dac_inv
XIB1  VDDD VSSD C1   C1B  fultap_dac_inv
XIB2  VDDD VSSD C2   C2B  fultap_dac_inv
XIB3  VDDD VSSD C3   C3B  fultap_dac_inv
XIB4  VDDD VSSD C4   C4B  fultap_dac_inv
XIB5  VDDD VSSD C5   C5B  fultap_dac_inv
XIT0  VDDD VSSD C0B  C0T  fultap_dac_inv
XIT1  VDDD VSSD C1B  C1T  fultap_dac_inv
XIT2  VDDD VSSD C2B  C2T  fultap_dac_inv
XIT3  VDDD VSSD C3B  C3T  fultap_dac_inv
XIT4  VDDD VSSD C4B  C4T  fultap_dac_inv
XIT5  VDDD VSSD C5B  C5T  fultap_dac_inv

* second-half sign, equal to C5 when the bit is on and opposite when off
XSB1  VDDD VSSD C1T C5T C1B C5B  CROSS1B  fultap_dac_aoi22
XSB2  VDDD VSSD C2T C5T C2B C5B  CROSS2B  fultap_dac_aoi22
XSB3  VDDD VSSD C3T C5T C3B C5B  CROSS3B  fultap_dac_aoi22
XSB4  VDDD VSSD C4T C5T C4B C5B  CROSS4B  fultap_dac_aoi22
XSC1  VDDD VSSD CROSS1B  CROSS1  fultap_dac_inv
XSC2  VDDD VSSD CROSS2B  CROSS2  fultap_dac_inv
XSC3  VDDD VSSD CROSS3B  CROSS3  fultap_dac_inv
XSC4  VDDD VSSD CROSS4B  CROSS4  fultap_dac_inv

* LSB gate switches
* W/L 4, no DC through them and only one unit's gate to charge
XMG0P  G0P  C0T  HOLDP  VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XMG0N  G0N  C0T  HOLDN  VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XMQ0P  G0P  C0B  VCM    VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
XMQ0N  G0N  C0B  VCM    VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u

* group 0 (LSB)
XU0     VDDA VSSA G0P   G0N   D0P   D0N   IBIAS  fultap_dac_unit
XS0     VSSA D0P D0N SUMP SUMN C5B C5T  fultap_dac_sign  wsw=0.5u

* group 1
XU1A0   VDDA VSSA HOLDP HOLDN D1AP  D1AN  IBIAS  fultap_dac_unit
XU1B0   VDDA VSSA HOLDP HOLDN D1BP  D1BN  IBIAS  fultap_dac_unit
XS1A    VSSA D1AP D1AN SUMP SUMN C5B     C5T     fultap_dac_sign  wsw=0.5u
XS1B    VSSA D1BP D1BN SUMP SUMN CROSS1B CROSS1  fultap_dac_sign  wsw=0.5u

* group 2
XU2A0   VDDA VSSA HOLDP HOLDN D2AP  D2AN  IBIAS  fultap_dac_unit
XU2A1   VDDA VSSA HOLDP HOLDN D2AP  D2AN  IBIAS  fultap_dac_unit
XU2B0   VDDA VSSA HOLDP HOLDN D2BP  D2BN  IBIAS  fultap_dac_unit
XU2B1   VDDA VSSA HOLDP HOLDN D2BP  D2BN  IBIAS  fultap_dac_unit
XS2A    VSSA D2AP D2AN SUMP SUMN C5B     C5T     fultap_dac_sign  wsw=1u
XS2B    VSSA D2BP D2BN SUMP SUMN CROSS2B CROSS2  fultap_dac_sign  wsw=1u

* group 3
XU3A0   VDDA VSSA HOLDP HOLDN D3AP  D3AN  IBIAS  fultap_dac_unit
XU3A1   VDDA VSSA HOLDP HOLDN D3AP  D3AN  IBIAS  fultap_dac_unit
XU3A2   VDDA VSSA HOLDP HOLDN D3AP  D3AN  IBIAS  fultap_dac_unit
XU3A3   VDDA VSSA HOLDP HOLDN D3AP  D3AN  IBIAS  fultap_dac_unit
XU3B0   VDDA VSSA HOLDP HOLDN D3BP  D3BN  IBIAS  fultap_dac_unit
XU3B1   VDDA VSSA HOLDP HOLDN D3BP  D3BN  IBIAS  fultap_dac_unit
XU3B2   VDDA VSSA HOLDP HOLDN D3BP  D3BN  IBIAS  fultap_dac_unit
XU3B3   VDDA VSSA HOLDP HOLDN D3BP  D3BN  IBIAS  fultap_dac_unit
XS3A    VSSA D3AP D3AN SUMP SUMN C5B     C5T     fultap_dac_sign  wsw=2u
XS3B    VSSA D3BP D3BN SUMP SUMN CROSS3B CROSS3  fultap_dac_sign  wsw=2u

* group 4
XU4A0   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4A1   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4A2   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4A3   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4A4   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4A5   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4A6   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4A7   VDDA VSSA HOLDP HOLDN D4AP  D4AN  IBIAS  fultap_dac_unit
XU4B0   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XU4B1   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XU4B2   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XU4B3   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XU4B4   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XU4B5   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XU4B6   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XU4B7   VDDA VSSA HOLDP HOLDN D4BP  D4BN  IBIAS  fultap_dac_unit
XS4A    VSSA D4AP D4AN SUMP SUMN C5B     C5T     fultap_dac_sign  wsw=4u
XS4B    VSSA D4BP D4BN SUMP SUMN CROSS4B CROSS4  fultap_dac_sign  wsw=4u

* wire loads
* 0.2 fF/um over a 200 um array of 33 unit cells with dummies; drain runs
* from each half to the switch column at the array edge
Cw_holdp   HOLDP  VSSA  40f
Cw_holdn   HOLDN  VSSA  40f
Cw_sump    SUMP   VSSA  40f
Cw_sumn    SUMN   VSSA  40f
Cw_tg      IBIAS  VSSA  40f
Cw_d0p     D0P    VSSA  10f
Cw_d0n     D0N    VSSA  10f
Cw_d1ap    D1AP   VSSA  12f
Cw_d1an    D1AN   VSSA  12f
Cw_d1bp    D1BP   VSSA  12f
Cw_d1bn    D1BN   VSSA  12f
Cw_d2ap    D2AP   VSSA  15f
Cw_d2an    D2AN   VSSA  15f
Cw_d2bp    D2BP   VSSA  15f
Cw_d2bn    D2BN   VSSA  15f
Cw_d3ap    D3AP   VSSA  20f
Cw_d3an    D3AN   VSSA  20f
Cw_d3bp    D3BP   VSSA  20f
Cw_d3bn    D3BN   VSSA  20f
Cw_d4ap    D4AP   VSSA  30f
Cw_d4an    D4AN   VSSA  30f
Cw_d4bp    D4BP   VSSA  30f
Cw_d4bn    D4BN   VSSA  30f

.ends fultap_dac
