* ---------------------------------------------------------------------------
* fultap_dac.sp    Signed 6-bit transconductor DAC of one tap
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Transconductor unit
* ---------------------------------------------------------------------------

.subckt fultap_dac_unit VDDA VSSA GP GN DP DN TG

* split tails, 5 uA; L 1u keeps gds low down to Vsd 0.2 V
XMTP  SP  TG  VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMTN  SN  TG  VDDA  VDDA  sg13_lv_pmos  w=4u  l=1u    ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* input pair, gm/ID 15.5, leaving 0.28 V on the tails at ss_cold
XMP   DP  GP  SP    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMN   DN  GN  SN    VDDA  sg13_lv_pmos  w=4u  l=0.3u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* 67 kohm, gm R/2 2.5: tap gain 1.0 V/V near trim 8
XRS   SP  SN  VSSA  rppd  w=0.5u  l=132u  b=0

.ends fultap_dac_unit

* ---------------------------------------------------------------------------
* Sign switches of one half group
* ---------------------------------------------------------------------------
* STRAIGHT sends the HOLDP-gated drain to SUMN (positive weight), CROSSED to SUMP.

.subckt fultap_dac_sign VSSA DP DN SUMP SUMN STRAIGHT CROSSED wsw=0.5u

* 0.5u per unit: Ron x I under 25 mV at ss_cold
XMSPN  DP  STRAIGHT  SUMN  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.34u}  as={wsw*0.34u}  pd={2*(wsw+0.34u)}  ps={2*(wsw+0.34u)}
XMSNP  DN  STRAIGHT  SUMP  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.34u}  as={wsw*0.34u}  pd={2*(wsw+0.34u)}  ps={2*(wsw+0.34u)}
XMSPP  DP  CROSSED   SUMP  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.34u}  as={wsw*0.34u}  pd={2*(wsw+0.34u)}  ps={2*(wsw+0.34u)}
XMSNN  DN  CROSSED   SUMN  VSSA  sg13_lv_nmos  w={wsw}  l=0.13u  ng=1  ad={wsw*0.34u}  as={wsw*0.34u}  pd={2*(wsw+0.34u)}  ps={2*(wsw+0.34u)}

.ends fultap_dac_sign

* ---------------------------------------------------------------------------
* Static code logic
* ---------------------------------------------------------------------------

.subckt fultap_dac_inv VDDD VSSD VSSA A Y

* minimum size, static levels only
XMP  Y  A  VDDD  VDDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMN  Y  A  VSSD  VSSA  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

.ends fultap_dac_inv

* Y = NOT(A1 A2 + B1 B2)
.subckt fultap_dac_aoi22 VDDD VSSD VSSA A1 A2 B1 B2 Y

* minimum size, static levels only
XMPA1  MID  A1  VDDD  VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMPA2  MID  A2  VDDD  VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMPB1  Y    B1  MID   VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMPB2  Y    B2  MID   VDDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMNA1  Y    A1  NA    VSSA  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMNA2  NA   A2  VSSD  VSSA  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMNB1  Y    B1  NB    VSSA  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMNB2  NB   B2  VSSD  VSSA  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

.ends fultap_dac_aoi22

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------

.subckt fultap_dac VDDA VSSA VDDD VSSD HOLDP HOLDN SUMP SUMN VCM IBIAS C0 C1 C2 C3 C4 C5

* tail reference, each tail carries half of IBIAS
XMREF  IBIAS  IBIAS  VDDA  VDDA  sg13_lv_pmos  w=8u  l=1u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u

* code complements and restored levels
XIB0  VDDD VSSD VSSA C0   C0B  fultap_dac_inv
XIB1  VDDD VSSD VSSA C1   C1B  fultap_dac_inv
XIB2  VDDD VSSD VSSA C2   C2B  fultap_dac_inv
XIB3  VDDD VSSD VSSA C3   C3B  fultap_dac_inv
XIB4  VDDD VSSD VSSA C4   C4B  fultap_dac_inv
XIB5  VDDD VSSD VSSA C5   C5B  fultap_dac_inv
XIT0  VDDD VSSD VSSA C0B  C0T  fultap_dac_inv
XIT1  VDDD VSSD VSSA C1B  C1T  fultap_dac_inv
XIT2  VDDD VSSD VSSA C2B  C2T  fultap_dac_inv
XIT3  VDDD VSSD VSSA C3B  C3T  fultap_dac_inv
XIT4  VDDD VSSD VSSA C4B  C4T  fultap_dac_inv
XIT5  VDDD VSSD VSSA C5B  C5T  fultap_dac_inv

* second-half sign: C5 when the bit is on, its inverse when off
XSB1  VDDD VSSD VSSA C1T C5T C1B C5B  CROSS1B  fultap_dac_aoi22
XSB2  VDDD VSSD VSSA C2T C5T C2B C5B  CROSS2B  fultap_dac_aoi22
XSB3  VDDD VSSD VSSA C3T C5T C3B C5B  CROSS3B  fultap_dac_aoi22
XSB4  VDDD VSSD VSSA C4T C5T C4B C5B  CROSS4B  fultap_dac_aoi22
XSC1  VDDD VSSD VSSA CROSS1B  CROSS1  fultap_dac_inv
XSC2  VDDD VSSD VSSA CROSS2B  CROSS2  fultap_dac_inv
XSC3  VDDD VSSD VSSA CROSS3B  CROSS3  fultap_dac_inv
XSC4  VDDD VSSD VSSA CROSS4B  CROSS4  fultap_dac_inv

* LSB gate switches, one unit's gates
XMG0P  G0P  C0T  HOLDP  VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMG0N  G0N  C0T  HOLDN  VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMQ0P  G0P  C0B  VCM    VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMQ0N  G0N  C0B  VCM    VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u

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

.ends fultap_dac
