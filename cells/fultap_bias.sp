* ---------------------------------------------------------------------------
* fultap_bias.sp    constant-gm bias, sinks and CM references
* ---------------------------------------------------------------------------

.subckt fultap_bias VDDA VSSA IB0 IB1 IB2 IB3 IBT VCM VOCM

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------

* 1:1 mirror, Vsg 0.5 V at 10 uA, L 1u for matching
XMP1  VN   VP   VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2  ad=2.9p as=2.9p pd=20.6u ps=20.6u
XMP2  VP   VP   VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2  ad=2.9p as=2.9p pd=20.6u ps=20.6u

* gm/ID about 15 at 10 uA, L 4u for ro in the sinks
XMN1  VN   VN   VSSA VSSA sg13_lv_nmos w=20u l=4u ng=4  ad=5.8p as=5.8p pd=40.6u ps=40.6u
* 4x MN1: sets gm = 1/R
XMN2  VP   VN   NR   VSSA sg13_lv_nmos w=80u l=4u ng=16 ad=23.2p as=23.2p pd=160.6u ps=160.6u

* 8.5 kohm for 10 uA
XRS   NR   VSSA VSSA rppd w=1u l=32.8u b=0

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* weak pull-up, about 1 uA
XMS1  SENSE VSSA VDDA VDDA sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* copy of MN1, overrides the pull-up
XMS2  SENSE VN   VSSA VSSA sg13_lv_nmos w=20u l=4u ng=4  ad=5.8p as=5.8p pd=40.6u ps=40.6u
* kick while SENSE is high
XMS3  VP   SENSE VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1  ad=0.29p as=0.29p pd=2.6u ps=2.6u

* ---------------------------------------------------------------------------
* Current sinks, 10 uA
* ---------------------------------------------------------------------------

* copies of MN1, one instance each so that each draws its own mismatch
XMB0  IB0  VN   VSSA VSSA sg13_lv_nmos w=20u l=4u ng=4  ad=5.8p as=5.8p pd=40.6u ps=40.6u
XMB1  IB1  VN   VSSA VSSA sg13_lv_nmos w=20u l=4u ng=4  ad=5.8p as=5.8p pd=40.6u ps=40.6u
XMB2  IB2  VN   VSSA VSSA sg13_lv_nmos w=20u l=4u ng=4  ad=5.8p as=5.8p pd=40.6u ps=40.6u
XMB3  IB3  VN   VSSA VSSA sg13_lv_nmos w=20u l=4u ng=4  ad=5.8p as=5.8p pd=40.6u ps=40.6u
XMBT  IBT  VN   VSSA VSSA sg13_lv_nmos w=20u l=4u ng=4  ad=5.8p as=5.8p pd=40.6u ps=40.6u

* ---------------------------------------------------------------------------
* VCM divider, VDDA / 8
* ---------------------------------------------------------------------------

* 26.25k over 3.75k, 3.3 kohm source
XRC1  VDDA VCM  VSSA rppd w=1u l=101.9u b=0
XRC2  VCM  VSSA VSSA rppd w=1u l=14.32u b=0

* 15 pF for bottom-plate charge steps
XCC1  VCM  VSSA cap_cmim w=50u l=50u
XCC2  VCM  VSSA cap_cmim w=50u l=50u
XCC3  VCM  VSSA cap_cmim w=50u l=50u
XCC4  VCM  VSSA cap_cmim w=50u l=50u

* ---------------------------------------------------------------------------
* VOCM divider, VDDA x 5/24
* ---------------------------------------------------------------------------

* 47.5k over 12.5k, gates only
XRO1  VDDA VOCM VSSA rppd w=1u l=184.6u b=0
XRO2  VOCM VSSA VSSA rppd w=1u l=48.38u b=0

* 2 pF, corner near 8 MHz
XCO1  VOCM VSSA cap_cmim w=36u l=36u

.ends fultap_bias
