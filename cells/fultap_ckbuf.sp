* ---------------------------------------------------------------------------
* fultap_ckbuf.sp    Clock buffer and phase generator clock
* ---------------------------------------------------------------------------

* ===========================================================================
* Inverter
* ===========================================================================
* Junctions as the kit draws a single finger (0.34 um diffusion).

.subckt fultap_ckbuf_inv VDDD VSSD A Y wn=0.5u wp=1u l=0.13u
XMN  Y  A  VSSD  VSSD  sg13_lv_nmos  w={wn}  l={l}  ng=1  ad={wn*0.34u}  as={wn*0.34u}  pd={2*(wn+0.34u)}  ps={2*(wn+0.34u)}
XMP  Y  A  VDDD  VDDD  sg13_lv_pmos  w={wp}  l={l}  ng=1  ad={wp*0.34u}  as={wp*0.34u}  pd={2*(wp+0.34u)}  ps={2*(wp+0.34u)}
.ends fultap_ckbuf_inv

* ===========================================================================
* Clock buffer
* ===========================================================================

.subckt fultap_ckbuf VDDD VSSD CK CKI CKBI CKL

* input stage, about 3 fF on the pin
XIN    VDDD VSSD  CK     CKB1   fultap_ckbuf_inv  wn=1u    wp=2u

* CKBI branch, 65 ps at tt and 94 ps at ss_cold into about 200 fF
XBM    VDDD VSSD  CKB1   CK2    fultap_ckbuf_inv  wn=2u    wp=4u
XBO    VDDD VSSD  CK2    CKBI   fultap_ckbuf_inv  wn=8u    wp=16u

* CKI branch, four stages
* The extra small stage costs about 50 ps of skew, which the window delay covers.
XAS    VDDD VSSD  CKB1   CK3    fultap_ckbuf_inv  wn=0.5u  wp=1u
XAM    VDDD VSSD  CK3    CKB3   fultap_ckbuf_inv  wn=2u    wp=4u
XAO    VDDD VSSD  CKB3   CKI    fultap_ckbuf_inv  wn=8u    wp=16u

* phase generator clock
* CKL copies the CKI output stage, so the phase bits change one flip-flop
* clock-to-output after the edge that closes their windows.
XLB    VDDD VSSD  CKB3   CKL    fultap_ckbuf_inv  wn=2u    wp=4u

* local wire loads
Cw_ckb1  CKB1  VSSD  5f
Cw_ckl   CKL   VSSD  20f

.ends fultap_ckbuf
