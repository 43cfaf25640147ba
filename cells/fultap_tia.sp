* ---------------------------------------------------------------------------
* fultap_tia.sp    fully differential Miller TIA with two CM loops
* ---------------------------------------------------------------------------

.subckt fultap_tia VDDA VSSA SUMP SUMN OUTP OUTN VOCM IBIAS

* ---------------------------------------------------------------------------
* Bias reference
* ---------------------------------------------------------------------------

* 10 uA diode, every PMOS at L 0.5u mirrors it
XMREF  IBIAS IBIAS VDDA VDDA sg13_lv_pmos w=5u   l=0.5u  ng=1  ad=1.45p as=1.45p pd=10.6u ps=10.6u

* 20 uA into the NMOS reference of the fixed sinks
XMPN   NREF  IBIAS VDDA VDDA sg13_lv_pmos w=10u  l=0.5u  ng=2  ad=2.9p  as=2.9p  pd=20.6u ps=20.6u
* gm/ID 13 at 20 uA, reference of the fixed sinks; L 1u as theirs
XMNREF NREF  NREF  VSSA VSSA sg13_lv_nmos w=8u   l=1u    ng=1  ad=2.32p as=2.32p pd=16.6u ps=16.6u

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* 200 uA tail, Vsd 0.3 V left at ss_cold
XMT    TAIL  IBIAS VDDA VDDA sg13_lv_pmos w=100u l=0.5u  ng=10 ad=29p   as=29p   pd=200.6u ps=200.6u

* input pair, gm/ID 14 at 100 uA; bodies on TAIL to lower Vsg at the 0.25 V input
XM1    XP    SUMP  TAIL  TAIL sg13_lv_pmos w=48u  l=0.25u ng=8  ad=13.9p as=13.9p pd=96.6u  ps=96.6u
XM2    XN    SUMN  TAIL  TAIL sg13_lv_pmos w=48u  l=0.25u ng=8  ad=13.9p as=13.9p pd=96.6u  ps=96.6u

* loads, gm/ID 12 at 100 uA, L 0.5u to mirror into XM5 and XM6
XM3    XP    XCM   VSSA VSSA sg13_lv_nmos w=16u  l=0.5u  ng=2  ad=4.64p as=4.64p pd=32.6u  ps=32.6u
XM4    XN    XCM   VSSA VSSA sg13_lv_nmos w=16u  l=0.5u  ng=2  ad=4.64p as=4.64p pd=32.6u  ps=32.6u

* 40k each: diode loads for CM only
XRX1   XP    XCM   VSSA rppd w=0.5u l=77.5u b=0
XRX2   XN    XCM   VSSA rppd w=0.5u l=77.5u b=0

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------

* 340 uA, gm 4 mS for 2 pF; W centres the output CM
XM5    OUTP  XP    VSSA VSSA sg13_lv_nmos w=52u  l=0.5u  ng=4  ad=15.1p as=15.1p pd=104.6u ps=104.6u
XM6    OUTN  XN    VSSA VSSA sg13_lv_nmos w=52u  l=0.5u  ng=4  ad=15.1p as=15.1p pd=104.6u ps=104.6u

* fixed loads, 100 uA
XM7    OUTP  IBIAS VDDA VDDA sg13_lv_pmos w=50u  l=0.5u  ng=5  ad=14.5p as=14.5p pd=100.6u ps=100.6u
XM8    OUTN  IBIAS VDDA VDDA sg13_lv_pmos w=50u  l=0.5u  ng=5  ad=14.5p as=14.5p pd=100.6u ps=100.6u

* CMFB loads, 240 uA; L 0.25u for a VCTL pole near 300 MHz
XM9    OUTP  VCTL  VDDA VDDA sg13_lv_pmos w=40u  l=0.25u ng=4  ad=11.6p as=11.6p pd=80.6u  ps=80.6u
XM10   OUTN  VCTL  VDDA VDDA sg13_lv_pmos w=40u  l=0.25u ng=4  ad=11.6p as=11.6p pd=80.6u  ps=80.6u

* Miller compensation, 0.9 pF with a 300 ohm zero-nulling resistor
XCC1   XP    ZP    cap_cmim w=24.5u l=24.5u
XRZ1   ZP    OUTP  VSSA rppd w=2u l=2.06u b=0
XCC2   XN    ZN    cap_cmim w=24.5u l=24.5u
XRZ2   ZN    OUTN  VSSA rppd w=2u l=2.06u b=0

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------

* Rf 2.08 kohm, Cf 1.1 pF: 70 MHz closed-loop pole
* Rf is 3.5 % above 2 kohm to centre the full-scale tap gain at trim 8 at ss_cold.
XRF1   SUMP  OUTN  VSSA rppd w=2u l=15.85u b=0
XRF2   SUMN  OUTP  VSSA rppd w=2u l=15.85u b=0
XCF1   SUMP  OUTN  cap_cmim w=27u l=27u
XCF2   SUMN  OUTP  cap_cmim w=27u l=27u

* ---------------------------------------------------------------------------
* Output CM loop
* ---------------------------------------------------------------------------

* 20k sense pair across the outputs
XRO1   OUTP  OCM   VSSA rppd w=1u l=77.6u b=0
XRO2   OUTN  OCM   VSSA rppd w=1u l=77.6u b=0

* 80 uA tail
XMCT   CTAIL IBIAS VDDA VDDA sg13_lv_pmos w=40u  l=0.5u  ng=4  ad=11.6p as=11.6p pd=80.6u  ps=80.6u
* error pair, gm/ID 17 at 40 uA for loop gain
XMC1   CSEN  OCM   CTAIL CTAIL sg13_lv_pmos w=32u l=0.25u ng=4  ad=9.3p  as=9.3p  pd=64.6u  ps=64.6u
XMC2   CDMP  VOCM  CTAIL CTAIL sg13_lv_pmos w=32u l=0.25u ng=4  ad=9.3p  as=9.3p  pd=64.6u  ps=64.6u
* diode loads, gm/ID 13 at 40 uA
XMC3   CSEN  CSEN  VSSA VSSA sg13_lv_nmos w=8u   l=0.5u  ng=1  ad=2.32p as=2.32p pd=16.6u  ps=16.6u
XMC4   CDMP  CDMP  VSSA VSSA sg13_lv_nmos w=8u   l=0.5u  ng=1  ad=2.32p as=2.32p pd=16.6u  ps=16.6u

* VCTL diode, the CMFB loads are 5 copies of XMC6
XMC5   VCTL  CSEN  VSSA VSSA sg13_lv_nmos w=8u   l=0.5u  ng=1  ad=2.32p as=2.32p pd=16.6u  ps=16.6u
XMC6   VCTL  VCTL  VDDA VDDA sg13_lv_pmos w=8u   l=0.25u ng=1  ad=2.32p as=2.32p pd=16.6u  ps=16.6u

* ---------------------------------------------------------------------------
* Summing-node CM loop
* ---------------------------------------------------------------------------

* 40k sense pair across the summing nodes
XRS1   SUMP  SCM   VSSA rppd w=0.5u l=77.5u b=0
XRS2   SUMN  SCM   VSSA rppd w=0.5u l=77.5u b=0

* 100 uA tail
XMST   STAIL IBIAS VDDA VDDA sg13_lv_pmos w=50u  l=0.5u  ng=5  ad=14.5p as=14.5p pd=100.6u ps=100.6u
* error pair, gm/ID 17 at 50 uA for loop gain
XMS1   SDMP  SCM   STAIL STAIL sg13_lv_pmos w=40u l=0.25u ng=4  ad=11.6p as=11.6p pd=80.6u  ps=80.6u
XMS2   SCTL  VOCM  STAIL STAIL sg13_lv_pmos w=40u l=0.25u ng=4  ad=11.6p as=11.6p pd=80.6u  ps=80.6u
* diode loads, gm/ID 13 at 50 uA
XMS3   SDMP  SDMP  VSSA VSSA sg13_lv_nmos w=10u  l=0.5u  ng=1  ad=2.9p  as=2.9p  pd=20.6u  ps=20.6u
XMS4   SCTL  SCTL  VSSA VSSA sg13_lv_nmos w=10u  l=0.5u  ng=1  ad=2.9p  as=2.9p  pd=20.6u  ps=20.6u

* fixed sinks, 370 uA of the 620 uA the DACs return per side
* XMPN runs 20 % over at its low drain. L 1u for matching, since the gate is DC only.
XMS5   SUMP  NREF  VSSA VSSA sg13_lv_nmos w=132u l=1u    ng=12 ad=38.3p as=38.3p pd=264.6u ps=264.6u
XMS6   SUMN  NREF  VSSA VSSA sg13_lv_nmos w=132u l=1u    ng=12 ad=38.3p as=38.3p pd=264.6u ps=264.6u

* controlled sinks, 250 uA, up to 500 uA when SUM is high
* L 1u at the W/L of L 0.5u, because this pair sets most of the output offset.
XMS7   SUMP  SCTL  VSSA VSSA sg13_lv_nmos w=100u l=1u    ng=10 ad=29p   as=29p   pd=200.6u ps=200.6u
XMS8   SUMN  SCTL  VSSA VSSA sg13_lv_nmos w=100u l=1u    ng=10 ad=29p   as=29p   pd=200.6u ps=200.6u

.ends fultap_tia
