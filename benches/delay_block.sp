FULTAP delay cell of tap 0 with its drivers and the phase generator
* ---------------------------------------------------------------------------
* delay_block.sp    Delay cell alone for the real-number model
* ---------------------------------------------------------------------------
* The command bench adds the transmit replica and the DSEL and TRIM sources,
* and sets cdac and tstop.

.include benches/onetap.sp

.option rshunt=1e9 xtrtol=7
* integration settings of the tap benches
.option klu method=trap reltol=1e-3 chgtol=1e-15

* ===========================================================================
* Settings
* ===========================================================================

.param period = 3.125n
.param tcq    = 0.13n
.param vtxcm  = 0.15
.param tmax   = 50p
.param tstop  = 100n

* DAC gate load per hold node
.param cdac   = 220f

* ===========================================================================
* Supplies, bias and transmit replica
* ===========================================================================

VDDA   vdda  0  {vdd}
VDDD   vddd  0  {vddd}

XBIAS  vdda 0 ib0 ib1 ib2 ib3 ibt vcm vocm  fultap_bias
XD0    ib0  ib0  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2
XD1    ib1  ib1  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2
XD2    ib2  ib2  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2
XD3    ib3  ib3  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2
XDT    ibt  ibt  vdda  vdda  sg13_lv_pmos  w=8u  l=1u  ng=2

RSRCP  genp  txp  25
RSRCN  genn  txn  25

* ===========================================================================
* Clock, reset and the unused taps' codes
* ===========================================================================

VCK    ckgen  0  PULSE(0 {vddd} 1n 50p 50p {period/2-50p} {period})
RCK    ckgen  ck  25
VRSTN  rstn   0  PWL(0 0 5n 0 5.1n {vddd})
VDS1   dsel1  0  0

XCKBUF  vddd 0 ck cki ckbi ckl  fultap_ckbuf
XPHASE  ckl rstn dsel0_0 dsel0_1 dsel0_2 dsel1 dsel1 dsel1 dsel1 dsel1 dsel1 dsel1 dsel1 dsel1
+       trk0 trk1 trk2 trk3 trk4
+       rel0 rel1 rel2 rel3 rel4 rel5 rel6 rel7 rel8 rel9 rel10 rel11 rel12 rel13 rel14
+       rel15 rel16 rel17 rel18 rel19
+       fultap_phase_cosim

* ===========================================================================
* Drivers, delay cell and its loads
* ===========================================================================
* three loading delay cells

XWIN    vddd 0 cki ckbi trk0 trk1 trk2 trk3 trk4 t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 rst con  fultap_drv_windows
XREL0   vddd 0 cki rel0 rel1 rel2 rel3 rel4 trim0_0 trim0_1 trim0_2 trim0_3
+       r0 r1 r2 r3 r4 tr0 tr1 tr2 tr3 trb0 trb1 trb2 trb3  fultap_drv_tap

XDEL    vdda 0 txp txn holdp holdn vcm t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 r0 r1 r2 r3 r4 rst con
+       tr0 tr1 tr2 tr3 trb0 trb1 trb2 trb3  fultap_delay
XLOAD   0 txp txn holdlp holdln vcm t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 0 rst con  fultap_onetap_load

* hold bus wire and DAC gates
Cw_holdp  holdp  0  20f
Cw_holdn  holdn  0  20f
CDACP     holdp  vcm  {cdac}
CDACN     holdn  vcm  {cdac}

.tran 20p {tstop} 0 {tmax}

.control
set num_threads=1
optran 1 1 1 0 0 0
save v(genp) v(genn) v(holdp) v(holdn) v(b0)
run
let txd   = v(genp) - v(genn)
let holdd = v(holdp) - v(holdn)
wrdata delay_block.txt txd holdd v(b0)
.endc

.end
