FULTAP drawn tap, full-scale transconductance at trims 8, 15 and 0
* ---------------------------------------------------------------------------
* tapcell.sp    Trim range of the drawn delay cell and DAC
* ---------------------------------------------------------------------------

* The hold nodes have no DC path before the first release, so a 1 Gohm shunt
* lets the operating point converge.
.option rshunt=1e9
.option method=gear reltol=1e-4

* ===========================================================================
* Settings
* ===========================================================================
* Windows of whole frames keep the path and hold images out of the tone fit.
* A release kdelay = 2 periods after the track period is delay code 1.

.param period  = 3.125n
.param tck     = 1n
.param edge    = 50p
.param opening = 150p
.param closing = 50p
.param late    = 80p
.param kdelay  = 2
.param ftone   = 5meg
.param vtxcm   = 0.15
.param vtxamp  = 0.05

.param window   = 62.5n
.param tstart   = 40n
.param settle   = 20n
.param tswitch1 = {tstart + window}
.param tswitch2 = {tswitch1 + settle + window}
.param tstop    = {tswitch2 + settle + window}
.param trima=8  trimb=15  trimc=0

.param width = {period/2 + closing - opening - edge}
.param frame = {5*period}

.tran 20p {tstop} 0 50p

* for the fit below
.csparam ftone    = {ftone}
.csparam window   = {window}
.csparam tstart   = {tstart}
.csparam settle   = {settle}
.csparam tswitch1 = {tswitch1}
.csparam tswitch2 = {tswitch2}

* ===========================================================================
* Supplies and references
* ===========================================================================

VDDA   vdda   0  {vdd}
VDDD   vddd   0  {vddd}

* VCM from the bias divider, VDDA/8 behind 3.3 kohm and 15 pF
VCMS   vcmsrc 0  {vdd/8}
RCM    vcmsrc vcm  3.3k
CCM    vcm    0    15p

* tail reference, one 10 uA sink of the bias block
IREF   ibias  0  10u

* summing nodes at the mixer CM, their currents the output
VSUMP  sump  0  {0.25*vdd/1.2}
VSUMN  sumn  0  {0.25*vdd/1.2}

* ===========================================================================
* Transmit replica
* ===========================================================================

VGENP  genp  0  SIN({vtxcm} {vtxamp} {ftone})
VGENN  genn  0  SIN({vtxcm} {-vtxamp} {ftone})
RSRCP  genp  txp  25
RSRCN  genn  txn  25

* ===========================================================================
* Switch windows
* ===========================================================================
* ideal windows timed as the drivers', 50 ohm each

VB0  wb0  0  PULSE(0 {vddd} {tck + 0*period + period/2 + opening} {edge} {edge} {width} {frame})
VB1  wb1  0  PULSE(0 {vddd} {tck + 1*period + period/2 + opening} {edge} {edge} {width} {frame})
VB2  wb2  0  PULSE(0 {vddd} {tck + 2*period + period/2 + opening} {edge} {edge} {width} {frame})
VB3  wb3  0  PULSE(0 {vddd} {tck + 3*period + period/2 + opening} {edge} {edge} {width} {frame})
VB4  wb4  0  PULSE(0 {vddd} {tck + 4*period + period/2 + opening} {edge} {edge} {width} {frame})

VT0  wt0  0  PULSE(0 {vddd} {tck + 0*period + period/2 + opening + late} {edge} {edge} {width} {frame})
VT1  wt1  0  PULSE(0 {vddd} {tck + 1*period + period/2 + opening + late} {edge} {edge} {width} {frame})
VT2  wt2  0  PULSE(0 {vddd} {tck + 2*period + period/2 + opening + late} {edge} {edge} {width} {frame})
VT3  wt3  0  PULSE(0 {vddd} {tck + 3*period + period/2 + opening + late} {edge} {edge} {width} {frame})
VT4  wt4  0  PULSE(0 {vddd} {tck + 4*period + period/2 + opening + late} {edge} {edge} {width} {frame})

VR0  wr0  0  PULSE(0 {vddd} {tck + (0 + kdelay)*period + opening} {edge} {edge} {width} {frame})
VR1  wr1  0  PULSE(0 {vddd} {tck + (1 + kdelay)*period + opening} {edge} {edge} {width} {frame})
VR2  wr2  0  PULSE(0 {vddd} {tck + (2 + kdelay)*period + opening} {edge} {edge} {width} {frame})
VR3  wr3  0  PULSE(0 {vddd} {tck + (3 + kdelay)*period + opening} {edge} {edge} {width} {frame})
VR4  wr4  0  PULSE(0 {vddd} {tck + (4 + kdelay)*period + opening} {edge} {edge} {width} {frame})

* reset array windows
VRST wrst 0  PULSE(0 {vddd} {tck + period/2 + opening} {edge} {edge} {width} {period})
VCON wcon 0  PULSE(0 {vddd} {tck + opening} {edge} {edge} {width} {period})

RB0  wb0  b0  50
RB1  wb1  b1  50
RB2  wb2  b2  50
RB3  wb3  b3  50
RB4  wb4  b4  50
RT0  wt0  t0  50
RT1  wt1  t1  50
RT2  wt2  t2  50
RT3  wt3  t3  50
RT4  wt4  t4  50
RR0  wr0  r0  50
RR1  wr1  r1  50
RR2  wr2  r2  50
RR3  wr3  r3  50
RR4  wr4  r4  50
RRST wrst rst 50
RCON wcon con 50

* ===========================================================================
* Trim and code levels
* ===========================================================================

VTR0  tr0  0  PWL(0 {vddd*(floor(trima/1)-2*floor(trima/2))} {tswitch1} {vddd*(floor(trima/1)-2*floor(trima/2))} {tswitch1+100p} {vddd*(floor(trimb/1)-2*floor(trimb/2))} {tswitch2} {vddd*(floor(trimb/1)-2*floor(trimb/2))} {tswitch2+100p} {vddd*(floor(trimc/1)-2*floor(trimc/2))})
VTR1  tr1  0  PWL(0 {vddd*(floor(trima/2)-2*floor(trima/4))} {tswitch1} {vddd*(floor(trima/2)-2*floor(trima/4))} {tswitch1+100p} {vddd*(floor(trimb/2)-2*floor(trimb/4))} {tswitch2} {vddd*(floor(trimb/2)-2*floor(trimb/4))} {tswitch2+100p} {vddd*(floor(trimc/2)-2*floor(trimc/4))})
VTR2  tr2  0  PWL(0 {vddd*(floor(trima/4)-2*floor(trima/8))} {tswitch1} {vddd*(floor(trima/4)-2*floor(trima/8))} {tswitch1+100p} {vddd*(floor(trimb/4)-2*floor(trimb/8))} {tswitch2} {vddd*(floor(trimb/4)-2*floor(trimb/8))} {tswitch2+100p} {vddd*(floor(trimc/4)-2*floor(trimc/8))})
VTR3  tr3  0  PWL(0 {vddd*floor(trima/8)} {tswitch1} {vddd*floor(trima/8)} {tswitch1+100p} {vddd*floor(trimb/8)} {tswitch2} {vddd*floor(trimb/8)} {tswitch2+100p} {vddd*floor(trimc/8)})

* complements for the reset array
ETRB0  trb0  0  vddd tr0  1
ETRB1  trb1  0  vddd tr1  1
ETRB2  trb2  0  vddd tr2  1
ETRB3  trb3  0  vddd tr3  1

* DAC at +31, magnitude bits high and sign bit low
VCODE  code  0  {vddd}

* ===========================================================================
* Cells
* ===========================================================================

XDEL  vdda 0 txp txn holdp holdn vcm t0 t1 t2 t3 t4 b0 b1 b2 b3 b4
+     r0 r1 r2 r3 r4 rst con tr0 tr1 tr2 tr3 trb0 trb1 trb2 trb3
+     fultap_delay

XDAC  vdda 0 vddd 0 holdp holdn sump sumn vcm ibias code code code code code 0
+     fultap_dac

* hold bus from the delay cell across the DAC array, 100 um at 0.2 fF/um
CHOLDP  holdp  0  20f
CHOLDN  holdn  0  20f

* ===========================================================================
* Run
* ===========================================================================
* least-squares fit of a 5 MHz sine and offset per window

.control
set num_threads=1
save v(genp) v(genn) i(vsump) i(vsumn)
run

linearize
let txd  = v(genp) - v(genn)
let isum = i(vsump) - i(vsumn)
let phase = 2*pi*ftone*time
let cw = cos(phase)
let sw = sin(phase)

let starts = vector(3)
let starts[0] = tstart
let starts[1] = tswitch1 + settle
let starts[2] = tswitch2 + settle
let gains = vector(3)
let stage = 0
repeat 3
  let from = starts[$&stage]
  let inside = (time ge from) * (time lt from + window)
  let n = mean(inside)
  let scc = mean(inside*cw*cw)/n
  let sss = mean(inside*sw*sw)/n
  let scs = mean(inside*cw*sw)/n
  let sc  = mean(inside*cw)/n
  let ss  = mean(inside*sw)/n
  let det = scc*(sss - ss*ss) - scs*(scs - ss*sc) + sc*(scs*ss - sss*sc)

  let sy  = mean(inside*txd)/n
  let syc = mean(inside*txd*cw)/n
  let sys = mean(inside*txd*sw)/n
  let xa = (syc*(sss - ss*ss) - scs*(sys - ss*sy) + sc*(sys*ss - sss*sy))/det
  let xb = (scc*(sys - ss*sy) - syc*(scs - ss*sc) + sc*(scs*sy - sys*sc))/det

  let sy  = mean(inside*isum)/n
  let syc = mean(inside*isum*cw)/n
  let sys = mean(inside*isum*sw)/n
  let ya = (syc*(sss - ss*ss) - scs*(sys - ss*sy) + sc*(sys*ss - sss*sy))/det
  let yb = (scc*(sys - ss*sy) - syc*(scs - ss*sc) + sc*(scs*sy - sys*sc))/det

  * magnitude, negative where the output is reversed
  let sign = 2*((ya*xa + yb*xb) ge 0) - 1
  let gains[$&stage] = sign*sqrt((ya*ya + yb*yb)/(xa*xa + xb*xb))
  let stage = stage + 1
end

let gm_trim8_us  = 1e6*gains[0]
let gm_trim15_us = 1e6*gains[1]
let gm_trim0_us  = 1e6*gains[2]
let up_pct   = 100*(gains[1]/gains[0] - 1)
let down_pct = 100*(1 - gains[2]/gains[0])
let trim_range_min_pct = (up_pct lt down_pct)*up_pct + (up_pct ge down_pct)*down_pct
print gm_trim8_us
print gm_trim15_us
print gm_trim0_us
print up_pct
print down_pct
print trim_range_min_pct
.endc

.end
