* ---------------------------------------------------------------------------
* fultap_drv.sp    Switch window drivers of the four delay cells
* ---------------------------------------------------------------------------

* ===========================================================================
* Gates
* ===========================================================================
* Junctions as the kit draws a single finger (0.34 um diffusion).

.subckt fultap_drv_inv VDDD VSSD A Y wn=0.3u wp=0.6u
XMN  Y  A  VSSD  VSSD  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  ad={wn*0.34u}  as={wn*0.34u}  pd={2*(wn+0.34u)}  ps={2*(wn+0.34u)}
XMP  Y  A  VDDD  VDDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  ad={wp*0.34u}  as={wp*0.34u}  pd={2*(wp+0.34u)}  ps={2*(wp+0.34u)}
.ends fultap_drv_inv

.subckt fultap_drv_nand VDDD VSSD A B Y wn=0.6u wp=0.6u
XMNA  Y    A  MID   VSSD  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  ad={wn*0.34u}  as={wn*0.34u}  pd={2*(wn+0.34u)}  ps={2*(wn+0.34u)}
XMNB  MID  B  VSSD  VSSD  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  ad={wn*0.34u}  as={wn*0.34u}  pd={2*(wn+0.34u)}  ps={2*(wn+0.34u)}
XMPA  Y    A  VDDD  VDDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  ad={wp*0.34u}  as={wp*0.34u}  pd={2*(wp+0.34u)}  ps={2*(wp+0.34u)}
XMPB  Y    B  VDDD  VDDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  ad={wp*0.34u}  as={wp*0.34u}  pd={2*(wp+0.34u)}  ps={2*(wp+0.34u)}
.ends fultap_drv_nand

.subckt fultap_drv_nand3 VDDD VSSD A B C Y wn=2.5u wp=2.5u
XMNA  Y    A  MID1  VSSD  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  ad={wn*0.34u}  as={wn*0.34u}  pd={2*(wn+0.34u)}  ps={2*(wn+0.34u)}
XMNB  MID1 B  MID2  VSSD  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  ad={wn*0.34u}  as={wn*0.34u}  pd={2*(wn+0.34u)}  ps={2*(wn+0.34u)}
XMNC  MID2 C  VSSD  VSSD  sg13_lv_nmos  w={wn}  l=0.13u  ng=1  ad={wn*0.34u}  as={wn*0.34u}  pd={2*(wn+0.34u)}  ps={2*(wn+0.34u)}
XMPA  Y    A  VDDD  VDDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  ad={wp*0.34u}  as={wp*0.34u}  pd={2*(wp+0.34u)}  ps={2*(wp+0.34u)}
XMPB  Y    B  VDDD  VDDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  ad={wp*0.34u}  as={wp*0.34u}  pd={2*(wp+0.34u)}  ps={2*(wp+0.34u)}
XMPC  Y    C  VDDD  VDDD  sg13_lv_pmos  w={wp}  l=0.13u  ng=1  ad={wp*0.34u}  as={wp*0.34u}  pd={2*(wp+0.34u)}  ps={2*(wp+0.34u)}
.ends fultap_drv_nand3

* ===========================================================================
* Delayed AND windows
* ===========================================================================
* OUT is EN AND CLK AND their delayed AND, so an overlap shorter than the
* chain (150 ps at tt, 110 ps at ff_hot, 230 ps at ss_cold) never reaches a
* switch. The window closes two gates behind CK.

.subckt fultap_drv_gate VDDD VSSD EN CLK OUT wn=4u wp=8u

* enable and clock
XAND   VDDD VSSD  EN CLK  BOTHB  fultap_drv_nand

* opening delay, sets the filter width
* It also holds a release window shut until its path's top-plate window has closed.
XD1    VDDD VSSD  BOTHB  D1  fultap_drv_inv  wn=0.5u  wp=1u
XD2    VDDD VSSD  D1     D2  fultap_drv_inv  wn=0.5u  wp=1u
XD3    VDDD VSSD  D2     D3  fultap_drv_inv  wn=0.5u  wp=1u
XD4    VDDD VSSD  D3     D4  fultap_drv_inv  wn=0.5u  wp=1u
XD5    VDDD VSSD  D4     D5  fultap_drv_inv  wn=0.5u  wp=1u

* window and switch driver
XWIN   VDDD VSSD  EN CLK D5  WINB  fultap_drv_nand3
XOUT   VDDD VSSD  WINB  OUT   fultap_drv_inv  wn={wn}  wp={wp}

.ends fultap_drv_gate

* ===========================================================================
* Shared track windows
* ===========================================================================
* Every tap samples path p in the same half period, so one window drives the
* track and bottom-plate switches of all four delay cells.

.subckt fultap_drv_shared VDDD VSSD EN CLK OUT LATE

* bottom-plate window
XWIN   VDDD VSSD  EN CLK  BW  fultap_drv_gate

* top-plate window
* It closes about 60 ps after the bottom-plate window and passes no pulse that one did not.
XL1    VDDD VSSD  BW   BWB   fultap_drv_inv  wn=2u  wp=4u
XLI    VDDD VSSD  BWB  TW    fultap_drv_inv  wn=4u  wp=8u

* output buffers, 40 ps edges on eight 31 um gates
XB1    VDDD VSSD  BW   BW1   fultap_drv_inv  wn=5u   wp=10u
XB2    VDDD VSSD  BW1  OUT   fultap_drv_inv  wn=16u  wp=32u
XT1    VDDD VSSD  TW   TW1   fultap_drv_inv  wn=5u   wp=10u
XT2    VDDD VSSD  TW1  LATE  fultap_drv_inv  wn=16u  wp=32u

.ends fultap_drv_shared

* ===========================================================================
* Shared windows
* ===========================================================================

.subckt fultap_drv_windows VDDD VSSD CKI CKBI TRK0 TRK1 TRK2 TRK3 TRK4 T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON

* track windows, CK low
XTRK0  VDDD VSSD  TRK0 CKBI  B0 T0  fultap_drv_shared
XTRK1  VDDD VSSD  TRK1 CKBI  B1 T1  fultap_drv_shared
XTRK2  VDDD VSSD  TRK2 CKBI  B2 T2  fultap_drv_shared
XTRK3  VDDD VSSD  TRK3 CKBI  B3 T3  fultap_drv_shared
XTRK4  VDDD VSSD  TRK4 CKBI  B4 T4  fultap_drv_shared

* reset array windows
XRST   VDDD VSSD  VDDD CKBI  RST  fultap_drv_gate  wn=2u  wp=4u
XCON   VDDD VSSD  VDDD CKI   CON  fultap_drv_gate  wn=2u  wp=4u

* wire loads, 200 um at 0.2 fF/um
Cw_t0   T0   VSSD  40f
Cw_t1   T1   VSSD  40f
Cw_t2   T2   VSSD  40f
Cw_t3   T3   VSSD  40f
Cw_t4   T4   VSSD  40f
Cw_b0   B0   VSSD  40f
Cw_b1   B1   VSSD  40f
Cw_b2   B2   VSSD  40f
Cw_b3   B3   VSSD  40f
Cw_b4   B4   VSSD  40f
Cw_rst  RST  VSSD  40f
Cw_con  CON  VSSD  40f

.ends fultap_drv_windows

* ===========================================================================
* Release windows and trim levels of one tap
* ===========================================================================

.subckt fultap_drv_tap VDDD VSSD CKI REL0 REL1 REL2 REL3 REL4 TRIM0 TRIM1 TRIM2 TRIM3 R0 R1 R2 R3 R4 TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3

* release windows, CK high
XREL0  VDDD VSSD  REL0 CKI  R0  fultap_drv_gate
XREL1  VDDD VSSD  REL1 CKI  R1  fultap_drv_gate
XREL2  VDDD VSSD  REL2 CKI  R2  fultap_drv_gate
XREL3  VDDD VSSD  REL3 CKI  R3  fultap_drv_gate
XREL4  VDDD VSSD  REL4 CKI  R4  fultap_drv_gate

* trim levels
XTB0  VDDD VSSD  TRIM0  TRB0  fultap_drv_inv
XTB1  VDDD VSSD  TRIM1  TRB1  fultap_drv_inv
XTB2  VDDD VSSD  TRIM2  TRB2  fultap_drv_inv
XTB3  VDDD VSSD  TRIM3  TRB3  fultap_drv_inv
XTR0  VDDD VSSD  TRB0   TR0   fultap_drv_inv
XTR1  VDDD VSSD  TRB1   TR1   fultap_drv_inv
XTR2  VDDD VSSD  TRB2   TR2   fultap_drv_inv
XTR3  VDDD VSSD  TRB3   TR3   fultap_drv_inv

.ends fultap_drv_tap

* ===========================================================================
* Switch drivers
* ===========================================================================

.subckt fultap_drv VDDD VSSD CKI CKBI TRK0 TRK1 TRK2 TRK3 TRK4
+ REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9 REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON
+ R0_0 R0_1 R0_2 R0_3 R0_4 R1_0 R1_1 R1_2 R1_3 R1_4
+ R2_0 R2_1 R2_2 R2_3 R2_4 R3_0 R3_1 R3_2 R3_3 R3_4
+ TR0_0 TR0_1 TR0_2 TR0_3 TR1_0 TR1_1 TR1_2 TR1_3 TR2_0 TR2_1 TR2_2 TR2_3 TR3_0 TR3_1 TR3_2 TR3_3
+ TRB0_0 TRB0_1 TRB0_2 TRB0_3 TRB1_0 TRB1_1 TRB1_2 TRB1_3 TRB2_0 TRB2_1 TRB2_2 TRB2_3 TRB3_0 TRB3_1 TRB3_2 TRB3_3

XWIN  VDDD VSSD CKI CKBI TRK0 TRK1 TRK2 TRK3 TRK4 T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 RST CON  fultap_drv_windows
XTAP0 VDDD VSSD CKI REL0 REL1 REL2 REL3 REL4 TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3
+      R0_0 R0_1 R0_2 R0_3 R0_4 TR0_0 TR0_1 TR0_2 TR0_3 TRB0_0 TRB0_1 TRB0_2 TRB0_3
+      fultap_drv_tap
XTAP1 VDDD VSSD CKI REL5 REL6 REL7 REL8 REL9 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+      R1_0 R1_1 R1_2 R1_3 R1_4 TR1_0 TR1_1 TR1_2 TR1_3 TRB1_0 TRB1_1 TRB1_2 TRB1_3
+      fultap_drv_tap
XTAP2 VDDD VSSD CKI REL10 REL11 REL12 REL13 REL14 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3
+      R2_0 R2_1 R2_2 R2_3 R2_4 TR2_0 TR2_1 TR2_2 TR2_3 TRB2_0 TRB2_1 TRB2_2 TRB2_3
+      fultap_drv_tap
XTAP3 VDDD VSSD CKI REL15 REL16 REL17 REL18 REL19 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+      R3_0 R3_1 R3_2 R3_3 R3_4 TR3_0 TR3_1 TR3_2 TR3_3 TRB3_0 TRB3_1 TRB3_2 TRB3_3
+      fultap_drv_tap

.ends fultap_drv
